* dr_chk2 A_T to DONE delay at a 174 ps slew and 64.8 fF, typical corner, in each side state
.include models.spice
.include dr_chk2.spice

* supply, and A_F low in every copy
Vvdd vdd 0 1.2
Va_f a_f 0 0

* A_T rises at 1 ns and falls at 5 ns, each a straight 0.29 ns ramp
Va_t a_t 0 PWL(0 0 1n 0 1.29n 1.2 5n 1.2 5.29n 0)

* pair B as (B_T, B_F) = (0, 1), (1, 0) and (1, 1), one copy each
Xb01 a_t a_f 0 vdd done_b01 err_b01 vdd 0 dr_chk2
Xb10 a_t a_f vdd 0 done_b10 err_b10 vdd 0 dr_chk2
Xb11 a_t a_f vdd vdd done_b11 err_b11 vdd 0 dr_chk2
Cdone_b01 done_b01 0 64.8f
Cdone_b10 done_b10 0 64.8f
Cdone_b11 done_b11 0 64.8f
Cerr_b01 err_b01 0 64.8f
Cerr_b10 err_b10 0 64.8f
Cerr_b11 err_b11 0 64.8f

.tran 1p 9n 0 10p
.meas tran rise_b01 TRIG v(a_t) VAL=0.6 RISE=1 TARG v(done_b01) VAL=0.6 RISE=1
.meas tran rise_b10 TRIG v(a_t) VAL=0.6 RISE=1 TARG v(done_b10) VAL=0.6 RISE=1
.meas tran rise_b11 TRIG v(a_t) VAL=0.6 RISE=1 TARG v(done_b11) VAL=0.6 RISE=1
.meas tran fall_b01 TRIG v(a_t) VAL=0.6 FALL=1 TARG v(done_b01) VAL=0.6 FALL=1
.meas tran fall_b10 TRIG v(a_t) VAL=0.6 FALL=1 TARG v(done_b10) VAL=0.6 FALL=1
.meas tran fall_b11 TRIG v(a_t) VAL=0.6 FALL=1 TARG v(done_b11) VAL=0.6 FALL=1
.end
