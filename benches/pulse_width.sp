Domino cell precharge pulse width on PC
* Two stages of one domino cell in a row evaluate one word, precharge for a PC
* low pulse of the given width, then evaluate the other word. The stages here
* are dr_and2's; benches/pulse_width.py sets the cell, the stage lines, the
* includes, width and slew, and judges the measures.
.include header.spice
.include dr_and2.spice
.param width=1n
.param slew=0.0186n

* Edges last slew/0.6, the slew being their 20 to 80 percent time. Data
* edges have a slew of 50 ps and are placed by their 50 percent points.
.param ramp={slew/0.6}
.param quick={50p/0.6}
.param rise_start=1n
.param rise_mid={rise_start+ramp/2}
.param fall_mid={rise_mid+10n}
.param fall_start={fall_mid-ramp/2}
.param spacer={fall_mid-0.5n}
.param back_mid={fall_mid+width}
.param back_end={back_mid+ramp/2}
.param word={back_end+0.2n}
.param stop={word+10n}

* Sum the falling and rising ramps, so a pulse shorter than the ramp bottoms
* out at low instead of reaching 0 V.
.param dip={min(width, ramp)}
.param low={vdd*(1-dip/ramp)}

* Both stages of one word order, with their own sources
.subckt pair vdd params: first=1
VPC pc 0 PWL(0 0 {rise_start} 0 {rise_start+ramp} {vdd} {fall_start} {vdd}
+ {fall_start+dip} {low} {fall_start+ramp+width-dip} {low} {back_end} {vdd} {stop} {vdd})
VT t 0 PWL(0 {vdd*first} {spacer-quick/2} {vdd*first} {spacer+quick/2} 0 {word-quick/2} 0
+ {word+quick/2} {vdd*(1-first)} {stop} {vdd*(1-first)})
VF f 0 PWL(0 {vdd*(1-first)} {spacer-quick/2} {vdd*(1-first)} {spacer+quick/2} 0 {word-quick/2} 0
+ {word+quick/2} {vdd*first} {stop} {vdd*first})
X1 pc t f t f x_t x_f vdd 0 dr_and2
C1T x_t 0 0.3p
C1F x_f 0 0.3p
X2 pc x_t x_f vdd 0 y_t y_f vdd 0 dr_and2
C2T y_t 0 10f
C2F y_f 0 10f
.ends

VDD vdd 0 {vdd}
X10 vdd pair first=1
X01 vdd pair first=0

* Run a little past stop, so the measures at stop fall inside the run
.tran 50p {stop+10p}

* Take PC's rising crossing from the timeline, because a short pulse on a
* slow ramp never takes PC below half VDD.
.meas tran node_t_10 FIND v(x10.x1.dyn_t) AT={back_mid}
.meas tran node_f_10 FIND v(x10.x1.dyn_f) AT={back_mid}
.meas tran output_t_10 FIND v(x10.x_t) AT={back_mid}
.meas tran output_f_10 FIND v(x10.x_f) AT={back_mid}
.meas tran node_t_01 FIND v(x01.x1.dyn_t) AT={back_mid}
.meas tran node_f_01 FIND v(x01.x1.dyn_f) AT={back_mid}
.meas tran output_t_01 FIND v(x01.x_t) AT={back_mid}
.meas tran output_f_01 FIND v(x01.x_f) AT={back_mid}

* Word 0 follows word 1 in X10, so X_F is right there
.meas tran right1_10 FIND v(x10.x_f) AT={stop}
.meas tran wrong1_10 FIND v(x10.x_t) AT={stop}
.meas tran right2_10 FIND v(x10.y_f) AT={stop}
.meas tran wrong2_10 FIND v(x10.y_t) AT={stop}
.meas tran peak1_10 MAX v(x10.x_t) FROM={back_mid} TO={stop}
.meas tran peak2_10 MAX v(x10.y_t) FROM={back_mid} TO={stop}
.meas tran right1_01 FIND v(x01.x_t) AT={stop}
.meas tran wrong1_01 FIND v(x01.x_f) AT={stop}
.meas tran right2_01 FIND v(x01.y_t) AT={stop}
.meas tran wrong2_01 FIND v(x01.y_f) AT={stop}
.meas tran peak1_01 MAX v(x01.x_f) FROM={back_mid} TO={stop}
.meas tran peak2_01 MAX v(x01.y_f) FROM={back_mid} TO={stop}
.end
