# pinaccess_ogsp_short_1.lef : abstract between one and two rows high
MACRO ogsp_short_1
  SIZE 2.880 BY 5.040 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
END ogsp_short_1
