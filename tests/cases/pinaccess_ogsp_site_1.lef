# pinaccess_ogsp_site_1.lef : double-height abstract on the single-height site
MACRO ogsp_site_1
  SIZE 2.880 BY 7.560 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
END ogsp_site_1
