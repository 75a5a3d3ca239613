* ----------------------------------------------------------------------------
* garbled.lib   a garbled overlap and an absent include
* ----------------------------------------------------------------------------

.lib tt
.param corner_factor = 0
.include "parameters.spice"
.option scale=1.0u
.subckt hand_nfet d g s b
Mhand_nfet d g s b hand_model l = {l} w = {w}
.model hand_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7 wmax = 5E-6
+ epsrox = 3.9 toxe = 4E-9 cgso = {2.5E-10/tox_ratio} cgdo = {3E-10/} cf = 1E-11
.ends hand_nfet
.endl tt

.lib ss
.include "absent.spice"
.endl ss
