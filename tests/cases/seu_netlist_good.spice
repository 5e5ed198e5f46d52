* dr_and2 whose inputs and supplies all touch a diffusion, for tests/test_upsets.py
.subckt dr_and2 PC A_T A_F B_T B_F
+ X_T X_F VDD VSS
X0 VDD PC dyn_t VDD sg13_lv_pmos w=0.5u l=0.13u
X1 dyn_t A_T mid_t VSS sg13_lv_nmos w=0.4u l=0.13u
X2 mid_t B_T foot VSS sg13_lv_nmos w=0.4u l=0.13u
X3 foot PC VSS VSS sg13_lv_nmos w=0.7u l=0.13u
X4 X_T dyn_t VSS VSS sg13_lv_nmos w=0.4u
+ l=0.13u
X5 X_T dyn_t VDD VDD sg13_lv_pmos w=1.24u l=0.13u
* pass devices that put every input on a diffusion
X6 A_T PC A_F VSS sg13_lv_nmos w=0.4u l=0.13u
X7 B_T PC B_F VDD sg13_lv_pmos w=0.4u l=0.13u
X8 PC VDD X_F VSS sg13_lv_nmos w=0.4u l=0.13u
Cw0 dyn_t VSS 1e-16
.ends dr_and2

.subckt dr_xor2 PC A_T A_F B_T B_F X_T X_F VDD VSS
X0 VDD PC other VDD sg13_lv_pmos w=0.5u l=0.13u
.ends
