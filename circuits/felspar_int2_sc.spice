.subckt felspar_int2_sc x1p x1n vrefp vrefn vcm sump sumn x2p x2n rsi rsib p1 p1b p2 p2b p1d p1db p2d p2db dp dpb dn dnb vdda vssa

* ci2, 8 units a side (0.42 pF), top plates on the summing nodes
* the unit counts set c1 = 6/8 and a2 = 2/8
xci_p1 sump x2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci_p2 sump x2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci_p3 sump x2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci_p4 sump x2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci_p5 sump x2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci_p6 sump x2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci_p7 sump x2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci_p8 sump x2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci_n1 sumn x2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci_n2 sumn x2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci_n3 sumn x2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci_n4 sumn x2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci_n5 sumn x2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci_n6 sumn x2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci_n7 sumn x2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci_n8 sumn x2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* cs2, 6 units a side
xcs_p1 cstop_p csbot_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_p2 cstop_p csbot_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_p3 cstop_p csbot_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_p4 cstop_p csbot_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_p5 cstop_p csbot_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_p6 cstop_p csbot_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_n1 cstop_n csbot_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_n2 cstop_n csbot_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_n3 cstop_n csbot_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_n4 cstop_n csbot_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_n5 cstop_n csbot_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_n6 cstop_n csbot_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* cd2, 2 units a side
xcd_p1 cdtop_p cdbot_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcd_p2 cdtop_p cdbot_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcd_n1 cdtop_n cdbot_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcd_n2 cdtop_n cdbot_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* x1 sampling gates, x1 spans vcmo +/- 0.23 V
* 6.7 kOhm at worst at ss -40 C, 2.1 ns against cs2
xin_p_n csbot_p p1d x1p vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_p_p csbot_p p1db x1p vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xin_n_n csbot_n p1d x1n vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_n_p csbot_n p1db x1n vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

* cs2 bottom plates shorted in p2, near vcmo
xsh_n csbot_p p2d csbot_n vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsh_p csbot_p p2db csbot_n vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

* top plates, all near vcm
* 1.7 kOhm at ss -40 C with body effect, enough for 0.2 pF
xcstop_cm_p cstop_p p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcstop_sum_p cstop_p p2 sump vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcdtop_cm_p cdtop_p p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcdtop_sum_p cdtop_p p2 sump vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcstop_cm_n cstop_n p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcstop_sum_n cstop_n p2 sumn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcdtop_cm_n cdtop_n p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcdtop_sum_n cdtop_n p2 sumn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cd2 bottom plates to vcm in p1
xcdbot_cm_p cdbot_p p1d vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcdbot_cm_n cdbot_n p1d vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* references, d = 1 puts vrefp on the p side
* pmos at vrefp 1.8 kOhm at ss -40 C with body effect, 0.2 ns against cd2
xrefp_p cdbot_p dpb vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrefn_n cdbot_n dp vrefn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefp_n cdbot_n dnb vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrefn_p cdbot_p dn vrefn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset, outputs shorted and summing nodes at vcm so that ci2 keeps its common-mode charge
xrst_sum_p sump rsi vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst_sum_n sumn rsi vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst_out_n x2p rsi x2n vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst_out_p x2p rsib x2n vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

.ends felspar_int2_sc
