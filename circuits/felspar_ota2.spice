.subckt felspar_ota2 inp inn outp outn cmc vcmo ib p1 p1b p2 p2b vdda vssa

* bias mirror
* diode for the sunk ib, unit of the pmos mirrors
xmb ib ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3.2 l=1 nf=2 ad=0.464 as=0.928 pd=3.78 ps=7.56
* 5 uA into the sink replica, same density as the fold sinks
xmbn vbn ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3.2 l=1 nf=2 ad=0.464 as=0.928 pd=3.78 ps=7.56
xmbnd vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
* 2.5 uA into a long diode, sets the nmos cascode gates about 0.3 V above their vgs
xmbc vbnc ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
xmbcd vbnc vbnc vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 2.5 uA from a long pmos diode, leaves the pmos sources 0.24 V at ss -40 C
xmbpd vbpc vbpc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbps vbpc vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78

* tail, 25 uA, five diode units
xtail tail ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=10 ad=2.32 as=2.784 pd=18.9 ps=22.68

* input pair
* gm/ID about 15 at tt, 28 um2 a device, offset is shaped by the loop
xinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=56 l=0.5 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74
xinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=56 l=0.5 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74

* fold sinks, 25 uA
* gm/ID about 8, L of 2 for gain
xsinkp foldp cmc vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=2 nf=5 ad=1.044 as=1.044 pd=8.94 ps=8.94
xsinkn foldn cmc vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=2 nf=5 ad=1.044 as=1.044 pd=8.94 ps=8.94

* nmos cascodes, 12.5 uA
* gm/ID about 12, L of 1 for gain, still 80 degrees of hold-phase margin
xcasnp outp vbnc foldp vssa sky130_fd_pr__nfet_01v8 w=10 l=1 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
xcasnn outn vbnc foldn vssa sky130_fd_pr__nfet_01v8 w=10 l=1 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74

* pmos cascodes and sources, 12.5 uA
* sources at gm/ID about 8 on the diode finger, cascodes at L of 1 for gain
xcaspp outp vbpc srcp vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xcaspn outn vbpc srcn vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsrcp srcp ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=5 ad=1.392 as=1.392 pd=11.34 ps=11.34
xsrcn srcn ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=5 ad=1.392 as=1.392 pd=11.34 ps=11.34

* cmfb sense capacitors, one unit each to keep the hold-phase load light
xccp outp cmc sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xccn outn cmc sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* cmfb reference capacitors, charged to vcmo - vbn in p2 and placed across the sense capacitors in p1
xcrp crtp crbp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcrn crtn crbn sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* cmfb switches at minimum size, because their charge injection into cmc moves the output common
* mode by q/Cc. The bottom plates sit near 0.87 V, where an nmos alone conducts poorly at ss -40 C
* on 1.62 V: a plate pushed up by the top plate's step was not pulled back, so the reference took
* up part of the last output and x2's common mode rose by some 45 mV at 0.47 V of differential swing.
* Every switch is therefore a transmission gate.
xs2tpn crtp p2 vcmo vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2tpp crtp p2b vcmo vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2bpn crbp p2 vbn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2bpp crbp p2b vbn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2tnn crtn p2 vcmo vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2tnp crtn p2b vcmo vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2bnn crbn p2 vbn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2bnp crbn p2b vbn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1tpn crtp p1 outp vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1tpp crtp p1b outp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1bpn crbp p1 cmc vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1bpp crbp p1b cmc vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1tnn crtn p1 outn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1tnp crtn p1b outn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1bnn crbn p1 cmc vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1bnp crbn p1b cmc vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends felspar_ota2
