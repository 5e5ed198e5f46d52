* dr_chk2: written by esdualrail.netlist from esdualrail/cells/dr_chk2.py; do not edit.
.subckt dr_chk2 A_T A_F B_T B_F DONE ERR VDD VSS
XN1 DONE_N A_F VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN2 DONE_N A_T VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN3 DONE_B B_T DONE_N VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN4 DONE_B B_F DONE_N VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP5 DONE_B A_T DONE_P1 VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XP6 DONE_P1 A_F VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XP7 DONE_B B_T DONE_P2 VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XP8 DONE_P2 B_F VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XN9 DONE DONE_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP10 DONE DONE_B VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN11 ERR_B A_F ERR_N1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN12 ERR_N1 A_T VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN13 ERR_B B_F ERR_N2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN14 ERR_N2 B_T VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP15 ERR_P A_F VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XP16 ERR_P A_T VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XP17 ERR_B B_T ERR_P VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XP18 ERR_B B_F ERR_P VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XN19 ERR ERR_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP20 ERR ERR_B VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
.ends
