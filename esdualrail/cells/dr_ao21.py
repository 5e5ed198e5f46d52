# dr_ao21

from esdualrail.cells import Device, Stack

NAME = "dr_ao21"
SITES = 16
PORTS = ("PC", "A1_T", "A1_F", "A2_T", "A2_F", "B1_T", "B1_F", "X_T", "X_F", "VDD", "VSS")
DIRECTIONS = {
    "PC": "input", "A1_T": "input", "A1_F": "input", "A2_T": "input", "A2_F": "input",
    "B1_T": "input", "B1_F": "input", "X_T": "output", "X_F": "output", "VDD": "inout", "VSS": "inout",
}
FUNCTION = {"X_T": "PC & (A1_T & A2_T | B1_T)", "X_F": "PC & (A1_F | A2_F) & B1_F"}
CLOCK = "PC"
PAIRS = (("A1_T", "A1_F"), ("A2_T", "A2_F"), ("B1_T", "B1_F"))

# Tree devices inside a guard ring are single fingers of at most 0.40 um.
# A2 (the carry of a lookahead tree) arrives last, so A2_T sits at the node and B1_F at the foot.
STACKS = (
    Stack("tree_ta", "n", "DYN_T", "FOOT", (Device("A2_T", 0.40), Device("A1_T", 0.40)), ("MID_T",)),
    Stack("tree_tb", "n", "DYN_T", "FOOT", (Device("B1_T", 0.40),)),
    Stack("tree_fa1", "n", "DYN_F", "MID_F", (Device("A1_F", 0.40),)),
    Stack("tree_fa2", "n", "DYN_F", "MID_F", (Device("A2_F", 0.40),)),
    Stack("tree_fb", "n", "MID_F", "FOOT", (Device("B1_F", 0.40),)),
    Stack("foot", "n", "FOOT", "VSS", (Device("PC", 1.40, 2),)),
    Stack("pre_t", "p", "DYN_T", "VDD", (Device("PC", 0.50),)),
    Stack("pre_f", "p", "DYN_F", "VDD", (Device("PC", 0.50),)),
    Stack("out_tn", "n", "X_T", "VSS", (Device("DYN_T", 0.40),)),
    Stack("out_tp", "p", "X_T", "VDD", (Device("DYN_T", 1.24),)),
    Stack("out_fn", "n", "X_F", "VSS", (Device("DYN_F", 0.40),)),
    Stack("out_fp", "p", "X_F", "VDD", (Device("DYN_F", 1.24),)),
)
