# ----------------------------------------------------------------------------
# sense_garbled.toml   an arc whose sense is neither positive nor negative
# ----------------------------------------------------------------------------

[[cell]]
name      = "mab_inv_4"
reference = "sky130_fd_sc_hd__inv_4"
output    = "Y"
arcs      = [{input = "A", sense = "non_unate"}]
