.subckt felspar_bias iref mode ib1 ib2 vcmo vdda vssa

* reference, four units
* 1.25 ua units, bottom w/l 1/2 at gm/id 13 and 8 um2 for 1.5% each
* top device has 32x the w/l and l of 3 um, so the pair acts as a self-cascode
* that holds the outputs within 1% from 0.25 v up to the supply. the first ota's
* diode leaves ib1 at 0.27 v at ss, 1.62 v, -40 c, and the second's puts ib2 at
* 1.64 v at ff, 1.98 v, 85 c
xmbr0 srcr0 iref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtr0 iref iref srcr0 vssa sky130_fd_pr__nfet_01v8 w=48 l=3 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xmbr1 srcr1 iref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtr1 iref iref srcr1 vssa sky130_fd_pr__nfet_01v8 w=48 l=3 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xmbr2 srcr2 iref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtr2 iref iref srcr2 vssa sky130_fd_pr__nfet_01v8 w=48 l=3 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xmbr3 srcr3 iref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtr3 iref iref srcr3 vssa sky130_fd_pr__nfet_01v8 w=48 l=3 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* ib1, two fixed and six switched units
xmba0 srca0 iref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmta0 ib1 iref srca0 vssa sky130_fd_pr__nfet_01v8 w=48 l=3 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xmba1 srca1 iref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmta1 ib1 iref srca1 vssa sky130_fd_pr__nfet_01v8 w=48 l=3 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xmbb0 srcb0 iref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtb0 ib1sw iref srcb0 vssa sky130_fd_pr__nfet_01v8 w=48 l=3 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xmbb1 srcb1 iref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtb1 ib1sw iref srcb1 vssa sky130_fd_pr__nfet_01v8 w=48 l=3 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xmbb2 srcb2 iref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtb2 ib1sw iref srcb2 vssa sky130_fd_pr__nfet_01v8 w=48 l=3 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xmbb3 srcb3 iref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtb3 ib1sw iref srcb3 vssa sky130_fd_pr__nfet_01v8 w=48 l=3 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xmbb4 srcb4 iref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtb4 ib1sw iref srcb4 vssa sky130_fd_pr__nfet_01v8 w=48 l=3 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xmbb5 srcb5 iref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtb5 ib1sw iref srcb5 vssa sky130_fd_pr__nfet_01v8 w=48 l=3 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
* mode switch in the drain, a few mv drop at 7.5 ua
xsw1 ib1 mode ib1sw vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.8 as=0.8 pd=3.6 ps=3.6

* ib2, one fixed and three switched units
xmbc0 srcc0 iref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtc0 ib2 iref srcc0 vssa sky130_fd_pr__nfet_01v8 w=48 l=3 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xmbe0 srce0 iref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmte0 ib2sw iref srce0 vssa sky130_fd_pr__nfet_01v8 w=48 l=3 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xmbe1 srce1 iref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmte1 ib2sw iref srce1 vssa sky130_fd_pr__nfet_01v8 w=48 l=3 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xmbe2 srce2 iref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmte2 ib2sw iref srce2 vssa sky130_fd_pr__nfet_01v8 w=48 l=3 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xsw2 ib2 mode ib2sw vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.8 as=0.8 pd=3.6 ps=3.6

* vcmo divider
* four 51 kohm segments of high_po, 8.9 ua at tt
xrt0 vdda rtop vssa sky130_fd_pr__res_high_po_0p35 l=50
xrt1 rtop vcmo vssa sky130_fd_pr__res_high_po_0p35 l=50
xrb0 vcmo rbot vssa sky130_fd_pr__res_high_po_0p35 l=50
xrb1 rbot vssa vssa sky130_fd_pr__res_high_po_0p35 l=50

* vcmo bypass, 3.3 pf against the cmfb sampling kicks
xcb0 vcmo vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcb1 vcmo vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcb2 vcmo vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcb3 vcmo vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends felspar_bias
