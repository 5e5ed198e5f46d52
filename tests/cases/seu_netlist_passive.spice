* dr_and2 that holds wiring capacitance and no transistor
.subckt dr_and2 PC A_T A_F B_T B_F X_T X_F VDD VSS
Cw0 dyn_t VSS 1e-16
Cw1 X_T VDD 2e-16
.ends
