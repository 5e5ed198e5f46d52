* sg13g2_and2_1 as ideal switches and known capacitors
* An inverter of A (B is held high in the chain) with 10 kohm switches that
* turn at 0.6 V, 1.5 fF on each input and 3 fF on X. It inverts, so the kit
* chain's measures must not assume a following cell.
.subckt sg13g2_and2_1 X A B VDD VSS
CA A VSS 1.5f
CB B VSS 1.5f
SUP VDD X A VSS below
SDOWN X VSS A VSS above
CX X VSS 3f

* Turn on above 0.6 V, or below it
.model above sw vt=0.6 vh=0 ron=10k roff=1e12
.model below sw vt=0.6 vh=0 ron=1e12 roff=10k
.ends sg13g2_and2_1
