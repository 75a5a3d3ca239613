* ----------------------------------------------------------------------------
* parameters.spice   oxide thickness of the corners
* ----------------------------------------------------------------------------

.param mc_switch = 0
.param tox_nominal = 4E-9
.param tox_corner = {4E-9+corner_factor*1E-9} + mc_switch*AGAUSS(0,1E-10,1)
.param
+ tox_ratio = {tox_corner/tox_nominal} ; thicker oxide, smaller overlaps
