.. ----------------------------------------------------------------------------
.. template.rst   the unitmab template and its boundary study
.. ----------------------------------------------------------------------------

====================
The unitmab template
====================

1. Row and site
===============

Every cell of the library sits in a row 5.44 um tall, which holds 16 horizontal tracks of 0.34 um. The site ``unitmab`` is 0.46 um wide, so every cell width is a whole number of vertical tracks. All numbers below are read from ``tech/template.toml`` by ``mabrik.base.template``, and every program of the project takes them from there.

The tracks and rails are given in the following table.

================================  ==========================================
Item                              Value
================================  ==========================================
Horizontal tracks (li1, met1)     y = 0.17 + 0.34 k, k = 0 to 15
Vertical tracks (li1, met2)       x = 0.23 + 0.46 j
VGND and VPWR                     met1, 0.96 um, centred on the lower and upper edge
li1 under each rail               0.17 um, with an mcon on every vertical track
Tracks free of the rails          k = 2 to 13
Pins                              li1 centred on a vertical track, over at least two free crossings
Manufacturing grid                0.005 um
================================  ==========================================

2. Wells, implants and devices
==============================

The nfets lie in the lower part of the row and the pfets in the upper part. Between them a gate band of 0.60 um holds the poly contacts, with npc across the full width of any cell that has gates. The gate contact sits 0.19 um above ndiff (licon.14), and the implant boundary lies 0.11 um above that contact (licon.9), so psdm still encloses pdiff by 0.13 um.

The heights of the template are listed below, from the lower edge.

==========================  ========  ==========================================
Edge                        y (um)    Set by
==========================  ========  ==========================================
nsdm lower edge             -0.19     half the implant spacing, as in the kit
ndiff lower edge            0.235     poly end cap and poly spacing to the next row
lvtn upper edge             1.420     0.18 um over the nfet gates
ndiff upper edge            1.240     nwell edge, less the gate band
gate contact centre         1.515     licon.14
nwell lower edge            1.660     boundary study, section 3
implant boundary            1.710     licon.9 from the gate contact
pdiff lower edge            1.840     0.18 um of nwell enclosure
pdiff upper edge            5.205     poly end cap and poly spacing to the next row
psdm and nwell upper edge   5.63      0.19 um beyond the upper edge
==========================  ========  ==========================================

A finger of full height is therefore 1.005 um of ``sky130_fd_pr__nfet_01v8_lvt`` under 3.365 um of ``sky130_fd_pr__pfet_01v8``, both of length 0.15 um. The nwell also extends 0.19 um beyond both side edges, because a one-site tap cannot enclose its ntap by 0.18 um within 0.46 um.

Keepers use the same device types, with L up to 1 um or a stack of two. Each cell that has a keeper states its devices in a section of its own in the rule file.

3. Boundary study
=================

The nwell lower edge fixes the split of the row between nfet and pfet width, because the gate band moves with it. It was chosen by an ngspice study of mab_inv_4 (two fingers) with both devices filling their regions, at tt, 1.80 V and 25 C, into 100 fF with an input ramp of 100 ps from 20 to 80 percent. The delays are taken at 50 percent, on a netlist without wiring parasitics, with diffusion areas from the contacted pitch. The study was run with this command.

.. code-block:: sh

   make study        # python3 -m mabrik study --out build/study

It printed the following delays.

============  ========  ========  =========  =========  =========
nwell (um)    Wn (um)   Wp (um)   rise (ps)  fall (ps)  rise/fall
============  ========  ========  =========  =========  =========
1.500         0.845     3.525     123.3      146.4      0.842
1.550         0.895     3.475     124.5      139.8      0.891
1.600         0.945     3.425     125.8      134.0      0.939
1.650         0.995     3.375     127.2      128.7      0.988
1.675         1.020     3.350     127.8      126.2      1.013
1.700         1.045     3.325     128.5      123.7      1.039
1.750         1.095     3.275     130.0      119.1      1.091
1.800         1.145     3.225     131.4      114.9      1.144
============  ========  ========  =========  =========  =========

Rise and fall cross at 1.660 um, found by linear interpolation and rounded down to the grid. That edge is frozen in the rule file.

The study's stimulus and measurement were compared with two other simulations by ``study.cross_check``, which the unit tests run in CI. Both cells were extracted by ``signoff extract`` and driven exactly as in the study. The results are listed below.

===========================================  =========  =========  ==========================
Netlist                                      rise (ps)  fall (ps)  Second source
===========================================  =========  =========  ==========================
study inverter at the 1.660 um edge          127.4      127.7
mab_inv_4, extracted                         127.7      128.0      the study, within 10 %
sky130_fd_sc_hd__inv_4, extracted            245.8      126.2      kit Liberty: 243.3, 130.9
===========================================  =========  =========  ==========================

The kit cell's unequal edges land on the right sides of its Liberty table within 4 percent, so a swapped edge or a factor of 2 in the bench would be caught. The delay ratio of the specification is judged by the bench ``drive100``, which is not built yet.

Note that the full-height fingers give mab_inv_4 8.74 um of gate width, against 6.6 um in sky130_fd_sc_hd__inv_4. Its input capacitance is 1.17 times the kit cell's at tt and 1.18 at ss, inside the specification's limit of 1.25 (Cell sizing, section 2). A cell that needs less can trim both devices by the same share, which keeps the ratio of their widths.

4. Taps
=======

Cells carry no body ties. The tap cell mab_tap_1 is one site wide, with a ptap near VGND and an ntap near VPWR, each one licon wide and 0.42 um tall to meet the tap area rule (nsd.10b and psd.10b). Its swapped implant patches stay 0.19 um clear of both edges, so that every cell shows nsdm along VGND and psdm along VPWR to the row that shares its rail.

The latch-up rules LU.2 and LU.3 allow 15 um from a tap contact to any diffusion of the same well. Between two taps the farthest diffusion lies midway between their contacts, so the largest tap pitch P in sites meets (0.46 P - 0.17) / 2 <= 15. The loader derives P = 65 sites (29.9 um), which the QA kit and the row cases use.

OpenROAD's ``tapcell -distance D`` starts edge rows at D and taps inner rows every 2 D. The flow therefore uses a separate tap distance of 14 um, which keeps the first diffusion of a row and the midpoint between taps within 15 um of a contact.
