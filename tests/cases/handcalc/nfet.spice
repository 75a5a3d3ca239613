* ----------------------------------------------------------------------------
* nfet.spice   a binned nfet with round capacitance parameters
* ----------------------------------------------------------------------------

.option scale=1.0u

.subckt hand_nfet d g s b mult=1
.param l = 1 w = 1 nf = 1
Mhand_nfet d g s b hand_model l = {l} w = {w} nf = {nf}

* narrow bin, below 1 um
.model hand_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7 wmax = 1E-6
+ epsrox = 3.9 toxe = 4E-9
+ cgso = {2E-10/tox_ratio} cgdo = {2E-10/tox_ratio} cf = 1E-11

* wide bin, from 1 um
.model hand_model.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 1E-6 wmax = 5E-6
+ epsrox = 3.9 toxe = 4E-9
+ cgso = {2.5E-10/tox_ratio} cgdo = {3E-10/tox_ratio} cf = 1E-11
.ends hand_nfet
