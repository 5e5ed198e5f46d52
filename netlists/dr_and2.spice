* dr_and2: written by esdualrail.netlist from esdualrail/cells/dr_and2.py; do not edit.
.subckt dr_and2 PC A_T A_F B_T B_F X_T X_F VDD VSS
XN1 DYN_T A_T MID_T VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XN2 MID_T B_T FOOT VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XN3 DYN_F A_F FOOT VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XN4 DYN_F B_F FOOT VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XN5 FOOT PC VSS VSS sg13_lv_nmos w=1.40u l=0.13u ng=2 m=1
XP6 DYN_T PC VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XP7 DYN_F PC VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN8 X_T DYN_T VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XP9 X_T DYN_T VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
XN10 X_F DYN_F VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XP11 X_F DYN_F VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
.ends
