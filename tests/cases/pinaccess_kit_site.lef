# pinaccess_kit_site.lef : kit abstracts of the array's neighbours, sg13g2_and2_1 on another site
MACRO sg13g2_inv_1
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
END sg13g2_inv_1
MACRO sg13g2_nand2_1
  SIZE 1.92 BY 3.78 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
END sg13g2_nand2_1
MACRO sg13g2_and2_1
  SIZE 2.4 BY 3.78 ;
  SITE DoubleCoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
END sg13g2_and2_1
