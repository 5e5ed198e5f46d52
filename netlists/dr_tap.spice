* dr_tap: written by esdualrail.netlist from esdualrail/cells/dr_tap.py; do not edit.
.subckt dr_tap VDD VSS
.ends
