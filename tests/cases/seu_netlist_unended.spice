* dr_and2 without its .ends
.subckt dr_and2 PC A_T A_F B_T B_F X_T X_F VDD VSS
X0 VDD PC dyn_t VDD sg13_lv_pmos w=0.5u l=0.13u
X1 dyn_t A_T foot VSS sg13_lv_nmos w=0.4u l=0.13u
