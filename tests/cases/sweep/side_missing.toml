# ----------------------------------------------------------------------------
# side_missing.toml   an arc that leaves the other input of the cell undriven
# ----------------------------------------------------------------------------

[[cell]]
name      = "mab_xor2_2"
reference = "sky130_fd_sc_hd__xor2_2"
output    = "X"
arcs      = [{input = "A", sense = "positive"}]
