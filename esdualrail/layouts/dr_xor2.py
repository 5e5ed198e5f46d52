# dr_xor2 layout

from esdualrail.layouts import domino


def draw(d, s, cell):
    domino.draw(d, s, cell)
