# pinaccess_ogsp_tall_1.lef : double-height abstract for the array generator
VERSION 5.7 ;
MACRO ogsp_tall_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 7.560 ;
  SYMMETRY X Y ;
  SITE DoubleCoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.320 0.550 2.480 7.010 ;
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
        RECT 0.000 3.560 2.880 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.880 0.220 ;
        RECT 0.000 7.340 2.880 7.780 ;
    END
  END VSS
END ogsp_tall_1
END LIBRARY
