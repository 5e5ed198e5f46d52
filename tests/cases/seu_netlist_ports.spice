* dr_and2 whose ports name Y_T and Y_F for X_T and X_F
.subckt dr_and2 PC A_T A_F B_T B_F Y_T Y_F VDD VSS
X0 VDD PC dyn_t VDD sg13_lv_pmos w=0.5u l=0.13u
X1 Y_T dyn_t VSS VSS sg13_lv_nmos w=0.4u l=0.13u
.ends
