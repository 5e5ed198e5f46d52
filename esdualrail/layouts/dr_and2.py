# dr_and2 layout

from esdualrail import frame
from esdualrail.layouts import domino

# True half, below the VDD rail: tree from DYN_T down to FOOT
TRUE_TREE = [("sd", "DYN_T", True), ("g", "A_T"), ("sd", "MID_T", False),
             ("g", "B_T"), ("sd", "FOOT", True)]

# False half, above it: A_F and B_F in parallel, FOOT at both ends
FALSE_TREE = [("sd", "FOOT", True), ("g", "A_F"), ("sd", "DYN_F", True),
              ("g", "B_F"), ("sd", "FOOT", True)]


def draw(d, s, cell):
    frame.draw(d, s)
    plan = domino.Plan(d, s, cell)
    plan.stage(TRUE_TREE, FALSE_TREE)
