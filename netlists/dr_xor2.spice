* dr_xor2: written by esdualrail.netlist from esdualrail/cells/dr_xor2.py; do not edit.
.subckt dr_xor2 PC A_T A_F B_T B_F X_T X_F VDD VSS
XN1 DYN_T A_T MID_T1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XN2 MID_T1 B_F FOOT VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XN3 DYN_T A_F MID_T2 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XN4 MID_T2 B_T FOOT VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XN5 DYN_F A_T MID_F1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XN6 MID_F1 B_T FOOT VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XN7 DYN_F A_F MID_F2 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XN8 MID_F2 B_F FOOT VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XN9 FOOT PC VSS VSS sg13_lv_nmos w=1.40u l=0.13u ng=2 m=1
XP10 DYN_T PC VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XP11 DYN_F PC VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN12 X_T DYN_T VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XP13 X_T DYN_T VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
XN14 X_F DYN_F VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XP15 X_F DYN_F VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
.ends
