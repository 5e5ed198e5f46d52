# dr_pcdrv

from esdualrail.cells import Device, Stack

NAME = "dr_pcdrv"
SITES = 6
PORTS = ("A", "X", "VDD", "VSS")
DIRECTIONS = {"A": "input", "X": "output", "VDD": "inout", "VSS": "inout"}
FUNCTION = {"X": "A"}
CLOCK = None
PAIRS = ()

# A single-rail input, which no dual-rail pair holds
INPUTS = ("A",)

# Precharge driver: a non-inverting buffer that drives the PC pins of up to 16 domino cells and their wiring.
# The first inverter is small, so that A loads the block's clock input little; the second is as wide as one
# strip of the lower half allows.
STACKS = (
    Stack("in_n", "n", "X_B", "VSS", (Device("A", 0.42),)),
    Stack("in_p", "p", "X_B", "VDD", (Device("A", 0.70),)),
    Stack("out_n", "n", "X", "VSS", (Device("X_B", 0.68),)),
    Stack("out_p", "p", "X", "VDD", (Device("X_B", 1.18),)),
)
