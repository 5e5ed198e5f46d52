Domino chain at a fan-out of 4
* Six stages of one domino cell share PC, and each stage drives the next and
* three more copies of the cell. benches/thesis.py sets the includes and the
* cell line of the stage, which puts the rails that rise through the chain on
* up and the other rails on down. Stage 6 has its own supply.
.include header.spice
.include cell.spice

* One cycle of PC, high for the first half. The side pairs go valid and the
* first stage's input rises after PC, and all of them return to the spacer
* during precharge. Ramps run from 0 to 100 percent.
.param period=6n
.param ramp=80p
.param pc_rise=0.2n
.param valid_rise=0.4n
.param start_rise=0.6n
.param pc_fall={pc_rise+period/2}
.param back={pc_fall+0.1n}
.param begin={pc_rise-0.1n}
.param stop={begin+period}

* Stage: one cell, its side pairs taken from valid
.subckt stage pc up_in down_in up_out down_out vdd valid
X1 cell
.ends

* Three more inputs on a stage's output, their own outputs left open
.subckt extra pc up down vdd valid
X1 pc up down up1 down1 vdd valid stage
X2 pc up down up2 down2 vdd valid stage
X3 pc up down up3 down3 vdd valid stage
.ends

* Supplies and sources
VDD vdd 0 {vdd}
VCELL vcell 0 {vdd}
VPC pc 0 PWL(0 0 {pc_rise} 0 {pc_rise+ramp} {vdd} {pc_fall} {vdd} {pc_fall+ramp} 0)
VVALID valid 0 PWL(0 0 {valid_rise} 0 {valid_rise+ramp} {vdd} {back} {vdd} {back+ramp} 0)
VSTART start 0 PWL(0 0 {start_rise} 0 {start_rise+ramp} {vdd} {back} {vdd} {back+ramp} 0)

* Chain, each stage loaded by four inputs
X1 pc start 0 n1_up n1_down vdd valid stage
XE1 pc n1_up n1_down vdd valid extra
X2 pc n1_up n1_down n2_up n2_down vdd valid stage
XE2 pc n2_up n2_down vdd valid extra
X3 pc n2_up n2_down n3_up n3_down vdd valid stage
XE3 pc n3_up n3_down vdd valid extra
X4 pc n3_up n3_down n4_up n4_down vdd valid stage
XE4 pc n4_up n4_down vdd valid extra
X5 pc n4_up n4_down n5_up n5_down vdd valid stage
XE5 pc n5_up n5_down vdd valid extra
X6 pc n5_up n5_down n6_up n6_down vcell valid stage
XE6 pc n6_up n6_down vdd valid extra
X7 pc n6_up n6_down n7_up n7_down vdd valid stage

.tran 1p {stop+10p} 0 10p

* Input slew at stage 5, by the thesis's thresholds and by Liberty's
.meas tran slew TRIG v(n5_up) VAL={0.1*vdd} RISE=1 TARG v(n5_up) VAL={0.9*vdd} RISE=1
.meas tran liberty_slew TRIG v(n5_up) VAL={0.2*vdd} RISE=1 TARG v(n5_up) VAL={0.8*vdd} RISE=1

* Stage 6: delay, and the charge of one whole cycle from its own supply
.meas tran delay TRIG v(n5_up) VAL={0.5*vdd} RISE=1 TARG v(n6_up) VAL={0.5*vdd} RISE=1
.meas tran charge INTEG i(vcell) FROM={begin} TO={stop}

* Stage 6 evaluated, kept the other rail low, and was precharged again by the end
.meas tran evaluated FIND v(n6_up) AT={pc_fall}
.meas tran stray MAX v(n6_down) FROM={begin} TO={stop}
.meas tran output_end FIND v(n6_up) AT={stop}
.meas tran node_t_end FIND v(x6.x1.dyn_t) AT={stop}
.meas tran node_f_end FIND v(x6.x1.dyn_f) AT={stop}
.end
