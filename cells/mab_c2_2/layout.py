# ----------------------------------------------------------------------------
# layout.py   mab_c2_2, weak-feedback Muller C-element
# ----------------------------------------------------------------------------

from mabrik.layout.devices import sized
from mabrik.layout.muller import Core, inverter_output

NAME = "mab_c2_2"

# widths of the series devices of the input stacks in nm, and finger counts
# of the output inverter
SIZES = {"stack_nfet_width": 700, "stack_pfet_width": 1660,
         "output_nfet_fingers": 2, "output_pfet_fingers": 1}
SWEEP = [
    {"stack_nfet_width": 1005, "stack_pfet_width": 2000, "output_nfet_fingers": 1, "output_pfet_fingers": 1},
    {"stack_nfet_width": 1005, "stack_pfet_width": 1500, "output_nfet_fingers": 1, "output_pfet_fingers": 1},
    {"stack_nfet_width": 840,  "stack_pfet_width": 1660, "output_nfet_fingers": 1, "output_pfet_fingers": 1},
    {"stack_nfet_width": 840,  "stack_pfet_width": 1500, "output_nfet_fingers": 1, "output_pfet_fingers": 1},
    {"stack_nfet_width": 750,  "stack_pfet_width": 1750, "output_nfet_fingers": 1, "output_pfet_fingers": 1},
    {"stack_nfet_width": 750,  "stack_pfet_width": 1500, "output_nfet_fingers": 1, "output_pfet_fingers": 1},
    {"stack_nfet_width": 700,  "stack_pfet_width": 1400, "output_nfet_fingers": 1, "output_pfet_fingers": 1},
    {"stack_nfet_width": 750,  "stack_pfet_width": 1500, "output_nfet_fingers": 2, "output_pfet_fingers": 1},
    {"stack_nfet_width": 750,  "stack_pfet_width": 1500, "output_nfet_fingers": 2, "output_pfet_fingers": 2},
    {"stack_nfet_width": 750,  "stack_pfet_width": 1750, "output_nfet_fingers": 2, "output_pfet_fingers": 1},
    {"stack_nfet_width": 840,  "stack_pfet_width": 1660, "output_nfet_fingers": 2, "output_pfet_fingers": 1},
    {"stack_nfet_width": 840,  "stack_pfet_width": 1660, "output_nfet_fingers": 2, "output_pfet_fingers": 2},
    {"stack_nfet_width": 840,  "stack_pfet_width": 1500, "output_nfet_fingers": 2, "output_pfet_fingers": 1},
    {"stack_nfet_width": 750,  "stack_pfet_width": 1600, "output_nfet_fingers": 2, "output_pfet_fingers": 1},
]


def build(t, **sizes):
    size = sized(SIZES, sizes)
    core = Core(t, NAME, size["stack_nfet_width"], size["stack_pfet_width"])
    return inverter_output(core, size["output_nfet_fingers"], size["output_pfet_fingers"])
