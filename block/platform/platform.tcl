# ----------------------------------------------------------------------------
# platform.tcl   site, kit files and cells of the unitmab platform
# ----------------------------------------------------------------------------

set platform(site)           @site@
set platform(row_height)     @row_height@
set platform(site_width)     @site_width@
set platform(tech_lef)       @tech_lef@
set platform(tap_cell)       @tap_cell@
set platform(tap_distance)   @tap_distance@
set platform(fill_cells)     {@fill_cells@}
set platform(signal_layers)  @bottom_layer@-@top_layer@
set platform(pin_vertical)   @pin_vertical@
set platform(pin_horizontal) @pin_horizontal@
