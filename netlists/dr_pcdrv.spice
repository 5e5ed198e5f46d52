* dr_pcdrv: written by esdualrail.netlist from esdualrail/cells/dr_pcdrv.py; do not edit.
.subckt dr_pcdrv A X VDD VSS
XN1 X_B A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP2 X_B A VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XN3 X X_B VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
XP4 X X_B VDD VDD sg13_lv_pmos w=1.18u l=0.13u ng=1 m=1
.ends
