* dr_and2 with a device that is no transistor
.subckt dr_and2 PC A_T A_F B_T B_F X_T X_F VDD VSS
X0 VDD PC dyn_t VDD sg13_lv_pmos w=0.5u l=0.13u
X1 dyn_t X_T VSS VSS rppd w=0.5u l=2u
.ends
