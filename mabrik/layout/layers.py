# ----------------------------------------------------------------------------
# layers.py   sky130 layer numbers used by the library
# ----------------------------------------------------------------------------

from mabrik.layout.geometry import Layer

NWELL       = Layer("nwell",       64, 20)
NWELL_LABEL = Layer("nwell.label", 64,  5, "label")
NWELL_PIN   = Layer("nwell.pin",   64, 16, "pin")
PWELL_LABEL = Layer("pwell.label", 64, 59, "label")
PWELL_PIN   = Layer("pwell.pin",  122, 16, "pin")
DIFF        = Layer("diff",        65, 20)
TAP         = Layer("tap",         65, 44)
POLY        = Layer("poly",        66, 20)
LICON       = Layer("licon1",      66, 44)
NPC         = Layer("npc",         95, 20)
NSDM        = Layer("nsdm",        93, 44)
PSDM        = Layer("psdm",        94, 20)
LVTN        = Layer("lvtn",       125, 44)
LI1         = Layer("li1",         67, 20)
LI1_PIN     = Layer("li1.pin",     67, 16, "pin")
LI1_LABEL   = Layer("li1.label",   67,  5, "label")
MCON        = Layer("mcon",        67, 44)
MET1        = Layer("met1",        68, 20)
MET1_PIN    = Layer("met1.pin",    68, 16, "pin")
MET1_LABEL  = Layer("met1.label",  68,  5, "label")
STDCELL     = Layer("areaid.standardc", 81, 4)
BOUNDARY    = Layer("prBoundary", 235,  4)

ALL = (NWELL, NWELL_LABEL, NWELL_PIN, PWELL_LABEL, PWELL_PIN, DIFF, TAP, POLY, LICON,
       NPC, NSDM, PSDM, LVTN, LI1, LI1_PIN, LI1_LABEL, MCON, MET1, MET1_PIN,
       MET1_LABEL, STDCELL, BOUNDARY)

BY_NAME = {layer.name: layer for layer in ALL}
BY_KEY = {layer.key: layer for layer in ALL}

# drawn layers: those that reach the mask or a marker, not pins or labels
DRAWN = tuple(layer for layer in ALL if layer.purpose == "drawing")
