# ----------------------------------------------------------------------------
# output_missing.toml   a cell entry without its output
# ----------------------------------------------------------------------------

[[cell]]
name      = "mab_inv_4"
reference = "sky130_fd_sc_hd__inv_4"
arcs      = [{input = "A", sense = "negative"}]
