* dr_and2 whose device lines name the ports in lower case
.subckt dr_and2 PC A_T A_F B_T B_F X_T X_F VDD VSS
X0 vdd pc dyn_t vdd sg13_lv_pmos w=0.5u l=0.13u
X1 dyn_t a_t foot vss sg13_lv_nmos w=0.4u l=0.13u
X2 foot pc vss vss sg13_lv_nmos w=0.7u l=0.13u
X3 a_f pc b_f vss sg13_lv_nmos w=0.4u l=0.13u
X4 x_t dyn_t vss vss sg13_lv_nmos w=0.4u l=0.13u
.ends
