Kit cell chain at a fan-out of 4
* Six stages of one static cell, and each stage drives the next and three
* more copies of the cell. benches/thesis.py sets the includes and the cell
* line of the stage, which ties the held inputs to high or ground. Stage 6 has
* its own supply, and six stages make its output follow the first input
* whether or not the cell inverts.
.include header.spice
.include cell.spice

* One cycle with the same timing as the domino chain. The first input rises
* and falls once. Ramps run from 0 to 100 percent.
.param period=6n
.param ramp=80p
.param pc_rise=0.2n
.param start_rise=0.6n
.param start_fall={start_rise+period/2}
.param begin={pc_rise-0.1n}
.param stop={begin+period}

* Stage: one cell, its held inputs taken from high
.subckt stage in out vdd high
X1 cell
.ends

* Three more inputs on a stage's output, their own outputs left open
.subckt extra in vdd high
X1 in out1 vdd high stage
X2 in out2 vdd high stage
X3 in out3 vdd high stage
.ends

* Supplies and sources
VDD vdd 0 {vdd}
VCELL vcell 0 {vdd}
VHIGH high 0 {vdd}
VSTART start 0 PWL(0 0 {start_rise} 0 {start_rise+ramp} {vdd} {start_fall} {vdd} {start_fall+ramp} 0)

* Chain, each stage loaded by four inputs
X1 start n1 vdd high stage
XE1 n1 vdd high extra
X2 n1 n2 vdd high stage
XE2 n2 vdd high extra
X3 n2 n3 vdd high stage
XE3 n3 vdd high extra
X4 n3 n4 vdd high stage
XE4 n4 vdd high extra
X5 n4 n5 vdd high stage
XE5 n5 vdd high extra
X6 n5 n6 vcell high stage
XE6 n6 vdd high extra
X7 n6 n7 vdd high stage

.tran 1p {stop+10p} 0 10p

* Input slews at stage 5, by the thesis's thresholds and by Liberty's
.meas tran rise_slew TRIG v(n5) VAL={0.1*vdd} RISE=1 TARG v(n5) VAL={0.9*vdd} RISE=1
.meas tran fall_slew TRIG v(n5) VAL={0.9*vdd} FALL=1 TARG v(n5) VAL={0.1*vdd} FALL=1
.meas tran rise_liberty_slew TRIG v(n5) VAL={0.2*vdd} RISE=1 TARG v(n5) VAL={0.8*vdd} RISE=1
.meas tran fall_liberty_slew TRIG v(n5) VAL={0.8*vdd} FALL=1 TARG v(n5) VAL={0.2*vdd} FALL=1

* Stage 6 delays, named by its output's edge, from the stage 5 edge before each
.meas tran rise_delay TRIG v(n5) VAL={0.5*vdd} CROSS=1 TARG v(n6) VAL={0.5*vdd} RISE=1
.meas tran fall_delay TRIG v(n5) VAL={0.5*vdd} CROSS=2 TARG v(n6) VAL={0.5*vdd} FALL=1

* Stage 6: charge of one whole cycle from its own supply
.meas tran charge INTEG i(vcell) FROM={begin} TO={stop}

* Stage 6 rose, and fell again by the end
.meas tran high FIND v(n6) AT={start_fall}
.meas tran output_end FIND v(n6) AT={stop}
.end
