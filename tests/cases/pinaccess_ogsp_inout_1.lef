# pinaccess_ogsp_inout_1.lef : abstract with an INOUT signal pin
MACRO ogsp_inout_1
  SIZE 2.880 BY 3.780 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
  END A
END ogsp_inout_1
