# ----------------------------------------------------------------------------
# output_driven.toml   an arc that names the output as its input
# ----------------------------------------------------------------------------

[[cell]]
name      = "mab_inv_4"
reference = "sky130_fd_sc_hd__inv_4"
output    = "Y"
arcs      = [{input = "Y", sense = "negative"}]
