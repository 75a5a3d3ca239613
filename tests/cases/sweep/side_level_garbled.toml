# ----------------------------------------------------------------------------
# side_level_garbled.toml   a side input held at a level that is not 0 or 1
# ----------------------------------------------------------------------------

[[cell]]
name      = "mab_xor2_2"
reference = "sky130_fd_sc_hd__xor2_2"
output    = "X"
arcs      = [{input = "A", sense = "positive", side = {B = 2}}]
