# pinaccess_template.tcl : row template without double_row_height
set template {
    site_name          {CoreSite}
    site_width         {0.48}
    row_height         {3.78}
    track_x_pitch      {0.48}
    track_y_pitch      {0.42}
    double_site_name   {DoubleCoreSite}
}
