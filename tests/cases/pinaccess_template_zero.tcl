# pinaccess_template_zero.tcl : row template with a site width of zero
set template {
    site_name          {CoreSite}
    site_width         {0}
    row_height         {3.78}
    track_x_pitch      {0.48}
    track_y_pitch      {0.42}
    double_site_name   {DoubleCoreSite}
    double_row_height  {7.56}
}
