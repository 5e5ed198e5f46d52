# dr_chk2

from esdualrail.cells import Device, Stack

NAME = "dr_chk2"
SITES = 9
PORTS = ("A_T", "A_F", "B_T", "B_F", "DONE", "ERR", "VDD", "VSS")
DIRECTIONS = {
    "A_T": "input", "A_F": "input", "B_T": "input", "B_F": "input",
    "DONE": "output", "ERR": "output", "VDD": "inout", "VSS": "inout",
}
FUNCTION = {"DONE": "(A_F | A_T) & (B_F | B_T)", "ERR": "A_F & A_T | B_F & B_T"}
CLOCK = None
PAIRS = (("A_T", "A_F"), ("B_T", "B_F"))

# Static CMOS: DONE is an OAI22 and an inverter, ERR an AOI22 and an inverter.
# Series devices are listed from the gate's output down to the rail, in the layout's order.
STACKS = (
    Stack("done_na", "n", "DONE_N", "VSS", (Device("A_F", 0.42),)),
    Stack("done_nb", "n", "DONE_N", "VSS", (Device("A_T", 0.42),)),
    Stack("done_nc", "n", "DONE_B", "DONE_N", (Device("B_T", 0.42),)),
    Stack("done_nd", "n", "DONE_B", "DONE_N", (Device("B_F", 0.42),)),
    Stack("done_pa", "p", "DONE_B", "VDD", (Device("A_T", 0.70), Device("A_F", 0.70)), ("DONE_P1",)),
    Stack("done_pb", "p", "DONE_B", "VDD", (Device("B_T", 0.70), Device("B_F", 0.70)), ("DONE_P2",)),
    Stack("done_in", "n", "DONE", "VSS", (Device("DONE_B", 0.42),)),
    Stack("done_ip", "p", "DONE", "VDD", (Device("DONE_B", 0.84),)),
    Stack("err_na", "n", "ERR_B", "VSS", (Device("A_F", 0.42), Device("A_T", 0.42)), ("ERR_N1",)),
    Stack("err_nb", "n", "ERR_B", "VSS", (Device("B_F", 0.42), Device("B_T", 0.42)), ("ERR_N2",)),
    Stack("err_pa", "p", "ERR_P", "VDD", (Device("A_F", 0.70),)),
    Stack("err_pb", "p", "ERR_P", "VDD", (Device("A_T", 0.70),)),
    Stack("err_pc", "p", "ERR_B", "ERR_P", (Device("B_T", 0.70),)),
    Stack("err_pd", "p", "ERR_B", "ERR_P", (Device("B_F", 0.70),)),
    Stack("err_in", "n", "ERR", "VSS", (Device("ERR_B", 0.42),)),
    Stack("err_ip", "p", "ERR", "VDD", (Device("ERR_B", 0.84),)),
)
