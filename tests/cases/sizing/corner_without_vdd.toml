# ----------------------------------------------------------------------------
# corner_without_vdd.toml   a limits file whose slow corner has no supply
# ----------------------------------------------------------------------------

kind = "cells"
kit  = "sky130"

[[corner]]
name    = "ss"
process = "ss"
temp    = 100
