Domino cell retention with PC held high
* Precharge for 2 ns, then hold evaluation for 400 us with every input at the
* spacer but A_T, which rises alone. Each true node of dr_and2 and dr_xor2 then
* shares its charge with the series device under A_T, which is the leakiest
* state of these trees. dr_ao21 gets A1_T and B1_F, which leave two off devices
* under each of its nodes.
VDD VDD 0 {vdd}
VSS VSS 0 0
VPC PC 0 PWL(0 0 2n 0 2.05n {vdd})
VAT A_T 0 PWL(0 0 2.1n 0 2.15n {vdd})
VAF A_F 0 0
VBT B_T 0 0
VBF B_F 0 0
VB1F B1_F 0 PWL(0 0 2.1n 0 2.15n {vdd})
X1 PC A_T A_F B_T B_F X_T X_F VDD VSS dr_and2
X2 PC A_T A_F B_T B_F Y_T Y_F VDD VSS dr_xor2
X3 PC A_T 0 0 0 0 B1_F Z_T Z_F VDD VSS dr_ao21
CLT X_T 0 5f
CLF X_F 0 5f
CYT Y_T 0 5f
CYF Y_F 0 5f
CZT Z_T 0 5f
CZF Z_F 0 5f
.tran 20n 400u
.meas tran x_t_max MAX v(X_T) FROM=3n TO=400u
.meas tran x_f_max MAX v(X_F) FROM=3n TO=400u
.meas tran y_t_max MAX v(Y_T) FROM=3n TO=400u
.meas tran y_f_max MAX v(Y_F) FROM=3n TO=400u
.meas tran z_t_max MAX v(Z_T) FROM=3n TO=400u
.meas tran z_f_max MAX v(Z_F) FROM=3n TO=400u
.meas tran dyn_t_end_v FIND v(x1.DYN_T) AT=400u
.meas tran dyn_f_end_v FIND v(x1.DYN_F) AT=400u
.meas tran xor2_dyn_t_end_v FIND v(x2.DYN_T) AT=400u
.meas tran xor2_dyn_f_end_v FIND v(x2.DYN_F) AT=400u
.meas tran ao21_dyn_t_end_v FIND v(x3.DYN_T) AT=400u
.meas tran ao21_dyn_f_end_v FIND v(x3.DYN_F) AT=400u
.meas tran x_leak_pct PARAM='100*max(x_t_max,x_f_max)/vdd'
.meas tran xor2_leak_pct PARAM='100*max(y_t_max,y_f_max)/vdd'
.meas tran ao21_leak_pct PARAM='100*max(z_t_max,z_f_max)/vdd'
.end
