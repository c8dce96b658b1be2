# pinaccess_ogsp_wide_1.lef : abstract a little past whole sites for the array generator
VERSION 5.7 ;
MACRO ogsp_wide_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.890 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.320 0.550 2.480 3.230 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 3.550 1.360 3.810 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.890 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.890 0.220 ;
    END
  END VSS
END ogsp_wide_1
END LIBRARY
