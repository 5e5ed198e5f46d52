dr_and2 precharge restore against output fall
* Precharge, evaluate (1,1) into 300 fF on each rail, then precharge again.
* The dynamic node is back at 90 percent of VDD long before X_T falls to
* 10 percent, so a width taken from the nodes alone leaves X_T high.
VDD VDD 0 {vdd}
VSS VSS 0 0
VPC PC 0 PWL(0 0 0.5n 0 0.55n {vdd} 3n {vdd} 3.1n 0)
VAT A_T 0 PWL(0 0 1n 0 1.05n {vdd} 3.2n {vdd} 3.25n 0)
VBT B_T 0 PWL(0 0 1n 0 1.05n {vdd} 3.2n {vdd} 3.25n 0)
VAF A_F 0 0
VBF B_F 0 0
X1 PC A_T A_F B_T B_F X_T X_F VDD VSS dr_and2
CLT X_T 0 300f
CLF X_F 0 300f
.tran 2p 8n
.meas tran t_pc WHEN v(PC)='0.5*vdd' FALL=1 TD=3n
.meas tran t_node WHEN v(x1.DYN_T)='0.9*vdd' RISE=1 TD=3n
.meas tran t_out WHEN v(X_T)='0.1*vdd' FALL=1 TD=3n
.meas tran node_restore_ps PARAM='(t_node-t_pc)*1e12'
.meas tran output_low_ps PARAM='(t_out-t_pc)*1e12'
.end
