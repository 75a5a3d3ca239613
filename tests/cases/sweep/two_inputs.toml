# ----------------------------------------------------------------------------
# two_inputs.toml   a cell whose arcs hold the other input at each level
# ----------------------------------------------------------------------------

[[cell]]
name      = "mab_xor2_2"
reference = "sky130_fd_sc_hd__xor2_2"
output    = "X"
arcs      = [{input = "A", sense = "positive", side = {B = 0}},
             {input = "A", sense = "negative", side = {B = 1}},
             {input = "B", sense = "positive", side = {A = 0}},
             {input = "B", sense = "negative", side = {A = 1}}]
