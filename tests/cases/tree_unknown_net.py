# Three-gate tree whose false stack names a net that is no pin

from esdualrail.cells import Device, Stack

NAME = "tree_unknown_net"
SITES = 24
PORTS = ("PC", "A_T", "A_F", "B_T", "B_F", "C_T", "C_F", "X_T", "X_F", "VDD", "VSS")
DIRECTIONS = {pin: "input" for pin in PORTS[:7]}
DIRECTIONS.update({"X_T": "output", "X_F": "output", "VDD": "inout", "VSS": "inout"})
FUNCTION = {"X_T": "PC & A_T & B_T & C_T", "X_F": "PC & (A_F | B_F | C_F)"}
CLOCK = "PC"
PAIRS = (("A_T", "A_F"), ("B_T", "B_F"), ("C_T", "C_F"))

STACKS = (
    Stack("tree_t", "n", "DYN_T", "FOOT",
          (Device("A_T", 0.40), Device("B_T", 0.40), Device("C_T", 0.40)), ("MID_T1", "MID_T2")),
    Stack("tree_fa", "n", "DYN_F", "FOOT", (Device("A_F", 0.40),)),
    Stack("tree_fb", "n", "DYN_F", "FOOT", (Device("B_F", 0.40),)),
    Stack("tree_fc", "n", "DYN_F", "FOOT", (Device("E_F", 0.40),)),
    Stack("foot", "n", "FOOT", "VSS", (Device("PC", 1.20, 2),)),
    Stack("pre_t", "p", "DYN_T", "VDD", (Device("PC", 0.50),)),
    Stack("pre_f", "p", "DYN_F", "VDD", (Device("PC", 0.50),)),
    Stack("out_tn", "n", "X_T", "VSS", (Device("DYN_T", 0.40),)),
    Stack("out_tp", "p", "X_T", "VDD", (Device("DYN_T", 1.12),)),
    Stack("out_fn", "n", "X_F", "VSS", (Device("DYN_F", 0.40),)),
    Stack("out_fp", "p", "X_F", "VDD", (Device("DYN_F", 1.12),)),
)
