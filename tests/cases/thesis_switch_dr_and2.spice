* dr_and2 as ideal switches and known capacitors
* Every switch has 10 kohm when on and turns at 0.6 V, so the chain's delays,
* slews and supply energies follow from the capacitors at VDD = 1.2 V.
.subckt dr_and2 PC A_T A_F B_T B_F X_T X_F VDD VSS

* Input capacitance, 2 fF a rail
CAT A_T VSS 2f
CAF A_F VSS 2f
CBT B_T VSS 2f
CBF B_F VSS 2f

* Precharge, foot and trees onto 4 fF dynamic nodes
SPT VDD dyn_t PC VSS below
SPF VDD dyn_f PC VSS below
SFOOT foot VSS PC VSS above
STA dyn_t mid_t A_T VSS above
STB mid_t foot B_T VSS above
SFA dyn_f foot A_F VSS above
SFB dyn_f foot B_F VSS above
CDT dyn_t VSS 4f
CDF dyn_f VSS 4f

* Output inverters onto 2 fF of their own
SOTP VDD X_T dyn_t VSS below
SOTN X_T VSS dyn_t VSS above
SOFP VDD X_F dyn_f VSS below
SOFN X_F VSS dyn_f VSS above
COT X_T VSS 2f
COF X_F VSS 2f

* Turn on above 0.6 V, or below it
.model above sw vt=0.6 vh=0 ron=10k roff=1e12
.model below sw vt=0.6 vh=0 ron=1e12 roff=10k
.ends dr_and2
