* Deliberate test case, not a library cell: a single-rail dr_and2 that breaks the dual-rail rule,
* because one dynamic node drives both X_F and X_T
.subckt dr_and2 PC A_T A_F B_T B_F X_T X_F VDD VSS
* precharge, and the false rails in parallel to the foot
X0 VDD PC dyn VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X1 dyn A_F foot VSS sg13_lv_nmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0
X2 dyn B_F foot VSS sg13_lv_nmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0
X3 VSS PC foot VSS sg13_lv_nmos ad=0.238p pd=2.08u as=0.238p ps=2.08u w=0.7u l=0.13u pre_layout=0
X4 VSS PC foot VSS sg13_lv_nmos ad=0.238p pd=2.08u as=0.238p ps=2.08u w=0.7u l=0.13u pre_layout=0

* X_F from the dynamic node
X5 VDD dyn X_F VDD sg13_lv_pmos ad=0.4216p pd=3.16u as=0.4216p ps=3.16u w=1.24u l=0.13u pre_layout=0
X6 VSS dyn X_F VSS sg13_lv_nmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0

* spacer of each input pair
X7 VDD A_T pair_a VDD sg13_lv_pmos ad=0.272p pd=2.28u as=72f ps=1.16u w=0.8u l=0.13u pre_layout=0
X8 pair_a A_F spacer_a VDD sg13_lv_pmos ad=72f pd=1.16u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
X9 VSS A_T spacer_a VSS sg13_lv_nmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0
X10 VSS A_F spacer_a VSS sg13_lv_nmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0
X11 VDD B_T pair_b VDD sg13_lv_pmos ad=0.272p pd=2.28u as=72f ps=1.16u w=0.8u l=0.13u pre_layout=0
X12 pair_b B_F spacer_b VDD sg13_lv_pmos ad=72f pd=1.16u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
X13 VSS B_T spacer_b VSS sg13_lv_nmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0
X14 VSS B_F spacer_b VSS sg13_lv_nmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0

* X_T, the inverse of X_F once both pairs have left the spacer
X15 VDD X_F up_f VDD sg13_lv_pmos ad=0.272p pd=2.28u as=72f ps=1.16u w=0.8u l=0.13u pre_layout=0
X16 up_f spacer_a up_a VDD sg13_lv_pmos ad=72f pd=1.16u as=72f ps=1.16u w=0.8u l=0.13u pre_layout=0
X17 up_a spacer_b X_T VDD sg13_lv_pmos ad=72f pd=1.16u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
X18 VSS X_F X_T VSS sg13_lv_nmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0
X19 VSS spacer_a X_T VSS sg13_lv_nmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0
X20 VSS spacer_b X_T VSS sg13_lv_nmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0
.ends dr_and2
