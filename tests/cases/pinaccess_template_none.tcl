# pinaccess_template_none.tcl : row template that sets no template
set rows {CoreSite 0.48 3.78}
