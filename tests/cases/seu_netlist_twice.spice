* dr_and2 given twice
.subckt dr_and2 PC A_T A_F B_T B_F X_T X_F VDD VSS
X0 VDD PC dyn_t VDD sg13_lv_pmos w=0.5u l=0.13u
.ends
.SUBCKT dr_and2 PC A_T A_F B_T B_F X_T X_F VDD VSS
X0 VDD PC dyn_f VDD sg13_lv_pmos w=0.5u l=0.13u
.ENDS
