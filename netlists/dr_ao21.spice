* dr_ao21: written by esdualrail.netlist from esdualrail/cells/dr_ao21.py; do not edit.
.subckt dr_ao21 PC A1_T A1_F A2_T A2_F B1_T B1_F X_T X_F VDD VSS
XN1 DYN_T A2_T MID_T VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XN2 MID_T A1_T FOOT VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XN3 DYN_T B1_T FOOT VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XN4 DYN_F A1_F MID_F VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XN5 DYN_F A2_F MID_F VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XN6 MID_F B1_F FOOT VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XN7 FOOT PC VSS VSS sg13_lv_nmos w=1.40u l=0.13u ng=2 m=1
XP8 DYN_T PC VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XP9 DYN_F PC VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN10 X_T DYN_T VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XP11 X_T DYN_T VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
XN12 X_F DYN_F VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XP13 X_F DYN_F VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
.ends
