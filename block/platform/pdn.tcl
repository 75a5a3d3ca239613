# ----------------------------------------------------------------------------
# pdn.tcl   power grid of the unitmab platform
# ----------------------------------------------------------------------------

# ---- global connections -----------------------------------------------------

add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

# ---- grid -------------------------------------------------------------------

set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins @strap_layer@
add_pdn_stripe -grid grid -layer @rail_layer@ -width @rail_width@ -followpins
add_pdn_stripe -grid grid -layer @strap_layer@ -width @strap_width@ -pitch @strap_pitch@ \
    -offset @strap_offset@
add_pdn_connect -grid grid -layers {@rail_layer@ @strap_layer@}
