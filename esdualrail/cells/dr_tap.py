# dr_tap

NAME = "dr_tap"
SITES = 3
PORTS = ("VDD", "VSS")
DIRECTIONS = {"VDD": "inout", "VSS": "inout"}
FUNCTION = {}
STACKS = ()
CLOCK = None
PAIRS = ()
