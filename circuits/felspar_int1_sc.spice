.subckt felspar_int1_sc inp inn vrefp vrefn vcm sump sumn x1p x1n x2p x2n rsi rsib p1 p1b p2 p2b p1d p1db p2d p2db dp dpb dn dnb vdda vssa

* ci1, 60 units a side, top plates on the summing nodes
* b1 = a1 = 1/6 keeps the x1 peak near 0.45 V, inside the first ota's swing at ff 85 C and 1.62 V
xci_p1 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p2 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p3 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p4 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p5 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p6 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p7 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p8 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p9 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p10 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p11 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p12 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p13 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p14 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p15 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p16 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p17 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p18 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p19 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p20 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p21 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p22 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p23 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p24 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p25 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p26 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p27 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p28 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p29 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p30 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p31 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p32 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p33 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p34 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p35 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p36 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p37 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p38 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p39 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p40 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p41 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p42 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p43 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p44 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p45 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p46 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p47 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p48 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p49 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p50 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p51 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p52 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p53 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p54 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p55 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p56 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p57 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p58 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p59 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_p60 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n1 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n2 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n3 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n4 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n5 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n6 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n7 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n8 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n9 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n10 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n11 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n12 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n13 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n14 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n15 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n16 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n17 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n18 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n19 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n20 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n21 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n22 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n23 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n24 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n25 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n26 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n27 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n28 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n29 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n30 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n31 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n32 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n33 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n34 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n35 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n36 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n37 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n38 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n39 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n40 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n41 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n42 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n43 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n44 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n45 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n46 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n47 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n48 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n49 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n50 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n51 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n52 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n53 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n54 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n55 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n56 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n57 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n58 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n59 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci_n60 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* cs1, 10 units a side, input and dac share it so that b1 = a1 exactly
xcs_p1 cstop_p csbot_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs_p2 cstop_p csbot_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs_p3 cstop_p csbot_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs_p4 cstop_p csbot_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs_p5 cstop_p csbot_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs_p6 cstop_p csbot_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs_p7 cstop_p csbot_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs_p8 cstop_p csbot_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs_p9 cstop_p csbot_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs_p10 cstop_p csbot_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs_n1 cstop_n csbot_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs_n2 cstop_n csbot_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs_n3 cstop_n csbot_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs_n4 cstop_n csbot_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs_n5 cstop_n csbot_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs_n6 cstop_n csbot_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs_n7 cstop_n csbot_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs_n8 cstop_n csbot_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs_n9 cstop_n csbot_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs_n10 cstop_n csbot_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* input gates, w/l 30 a device
* 2.6 kOhm at worst at ss -40 C 1.62 V, near 0.88 V with body effect
xin_p_n csbot_p p1d inp vssa sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xin_p_p csbot_p p1db inp vdda sky130_fd_pr__pfet_01v8_lvt w=10.5 l=0.35 ad=3.045 as=3.045 pd=21.58 ps=21.58
xin_n_n csbot_n p1d inn vssa sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xin_n_p csbot_n p1db inn vdda sky130_fd_pr__pfet_01v8_lvt w=10.5 l=0.35 ad=3.045 as=3.045 pd=21.58 ps=21.58

* top plates, near vcm
* 0.74 kOhm at ss -40 C with body effect
xtop_cm_p cstop_p p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop_sum_p cstop_p p2 sump vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop_cm_n cstop_n p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop_sum_n cstop_n p2 sumn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* references, d = 1 puts vrefp on the p side
* the vrefp pmos has its n-well on vrefp to avoid body effect, 0.74 kOhm at ss -40 C
* vrefn nmos 0.36 kOhm
xrefp_p csbot_p dpb vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xrefn_n csbot_n dp vrefn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefp_n csbot_n dnb vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xrefn_p csbot_p dn vrefn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* g1 t network, 5x5 um units, top plates on the middle node
* one unit each for ca and cb and two of shunt give g1c = 1.06e-3 against ci1, with 3 fF of wiring on the middle node
* x2p feeds the network that ends on sumn, and x2n the one on sump
xta_p tmid_p tin_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xtb_p tmid_p tout_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xtsh_p1 tmid_p vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xtsh_p2 tmid_p vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xta_n tmid_n tin_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xtb_n tmid_n tout_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xtsh_n1 tmid_n vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xtsh_n2 tmid_n vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* t network switches, small because each drives one 54 fF unit
xtin_p_n tin_p p1d x2p vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtin_p_p tin_p p1db x2p vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtmid_p tmid_p p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtout_cm_p tout_p p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtout_sum_p tout_p p2 sumn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtin_n_n tin_n p1d x2n vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtin_n_p tin_n p1db x2n vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtmid_n tmid_n p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtout_cm_n tout_n p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtout_sum_n tout_n p2 sump vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtin_sh_n tin_p p2d tin_n vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtin_sh_p tin_p p2db tin_n vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset, outputs shorted and summing nodes at vcm so that ci1 keeps its common-mode charge
xrst_sum_p sump rsi vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst_sum_n sumn rsi vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst_out_n x1p rsi x1n vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrst_out_p x1p rsib x1n vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends felspar_int1_sc
