# pinaccess_template_broken.tcl : row template cut off inside its dictionary
set template {
    site_name          {CoreSite}
