# dr_pcdrv layout

from esdualrail.layouts import static

# one gate column, the first inverter, and the output inverter beside it, all below the VDD rail
HALF = static.Half(output="X", inverted="X_B", nmos=("VSS", "X_B"), pmos=("VDD", "X_B"))


def draw(d, s, cell):
    static.draw(d, s, cell, ("A",), (HALF,))
