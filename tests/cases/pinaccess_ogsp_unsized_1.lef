# pinaccess_ogsp_unsized_1.lef : abstract without a SIZE
MACRO ogsp_unsized_1
  SITE CoreSite ;
END ogsp_unsized_1
