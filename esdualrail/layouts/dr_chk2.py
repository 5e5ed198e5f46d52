# dr_chk2 layout

from esdualrail.layouts import static

# gate columns from left to right, shared by both halves
COLUMNS = ("A_F", "A_T", "B_T", "B_F")

# each half: the diffusion nets beside and between the columns, from left to right
DONE_HALF = static.Half(output="DONE", inverted="DONE_B",
                        nmos=("DONE_N", "VSS", "DONE_N", "DONE_B", "DONE_N"),
                        pmos=("VDD", "DONE_P1", "DONE_B", "DONE_P2", "VDD"))
ERR_HALF = static.Half(output="ERR", inverted="ERR_B",
                       nmos=("ERR_B", "ERR_N1", "VSS", "ERR_N2", "ERR_B"),
                       pmos=("ERR_P", "VDD", "ERR_P", "ERR_B", "ERR_P"))


def draw(d, s, cell):
    # DONE below the VDD rail, ERR mirrored above it
    static.draw(d, s, cell, COLUMNS, (DONE_HALF, ERR_HALF))
