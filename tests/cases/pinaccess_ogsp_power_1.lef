# pinaccess_ogsp_power_1.lef : abstract with supply pins only
MACRO ogsp_power_1
  SIZE 2.880 BY 3.780 ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
  END VSS
END ogsp_power_1
