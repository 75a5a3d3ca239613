* ----------------------------------------------------------------------------
* models.lib   one binned nfet at two corners for the hand calculation
* ----------------------------------------------------------------------------

.lib tt
.param corner_factor = 0
.include "parameters.spice"
.include "nfet.spice"
.endl tt

.lib ss
.param corner_factor = 1
.lib "models.lib" common
.endl ss

.lib common
.include "parameters.spice"
.include "nfet.spice"
.endl common
