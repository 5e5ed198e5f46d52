* dr_and2 PC to X_T delay at a 174 ps slew and 64.8 fF, typical corner
.include models.spice
.include dr_and2.spice

* supply and the word 11 (A_T and B_T high)
Vvdd vdd 0 1.2
Va_t a_t 0 1.2
Va_f a_f 0 0
Vb_t b_t 0 1.2
Vb_f b_f 0 0

* PC rises at 1 ns and falls at 4 ns, each a straight 0.29 ns ramp
Vpc pc 0 PWL(0 0 1n 0 1.29n 1.2 4n 1.2 4.29n 0)

X1 pc a_t a_f b_t b_f x_t x_f vdd 0 dr_and2
Cx_t x_t 0 64.8f
Cx_f x_f 0 64.8f

.tran 1p 7n 0 10p
.meas tran rise_delay TRIG v(pc) VAL=0.6 RISE=1 TARG v(x_t) VAL=0.6 RISE=1
.meas tran fall_delay TRIG v(pc) VAL=0.6 FALL=1 TARG v(x_t) VAL=0.6 FALL=1
.end
