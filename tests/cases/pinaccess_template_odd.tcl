# pinaccess_template_odd.tcl : row template whose dictionary lacks a value
set template {
    site_name          {CoreSite}
    site_width
}
