.subckt felspar_ota inp inn outp outn cmc vcmo ib p1 p1b p2 p2b vdda vssa

* bias mirror
* diode for the sunk ib, 10 uA fast, unit of the pmos sources
xmb ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 10 uA into a cascode-density diode over a long device near triode
* sets the fold nodes about 0.15 V over the sink vdsat in fast mode and 0.05 V in slow mode
xmbn vcn ib vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbnd vcn vcn nbias vssa sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmbnb nbias vcn vssa vssa sky130_fd_pr__nfet_01v8 w=1.55 l=5 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
* 10 uA from a long lvt diode, leaves the pmos sources about 0.3 V
xmbpc vcp vcn pbias vssa sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmbpb pbias vcn vssa vssa sky130_fd_pr__nfet_01v8 w=1.55 l=5 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xmbpd vcp vcp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* replica of one folded branch at 1/16 of its width and current
* cmref is the sink gate voltage that balances the branch, the cmfb reference
xmrt frep ib vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrs prep ib vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrcp cmref vcp prep vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmrcn cmref vcn frep vssa sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmrn frep cmref vssa vssa sky130_fd_pr__nfet_01v8 w=16.8 l=5 ad=4.872 as=4.872 pd=34.18 ps=34.18

* tail, 320 uA fast
* twice the first cut's current, because slewing after the wrong-way jump set the settling time
* gm/ID about 8, 10 uA a finger as the bias diode
xtail tail ib vdda vdda sky130_fd_pr__pfet_01v8 w=320 l=2 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86

* input pair, 160 uA a side
* 200 um2 a device for offset, kept at that size to hold the summing-node load
xinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
xinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5

* fold sinks, 320 uA a side
* gm/id about 8 fast and 14 slow, 20 uA a finger
* w/l of 53.76 keeps vdsat near 0.23 V at ff 85 C, for the swing at 1.62 V
* 1344 um2 a device, because their flicker set the in-band input noise at 2.5 um
xsinkp foldp cmc vssa vssa sky130_fd_pr__nfet_01v8 w=268.8 l=5 nf=16 ad=38.98 as=43.85 pd=273.44 ps=307.62
xsinkn foldn cmc vssa vssa sky130_fd_pr__nfet_01v8 w=268.8 l=5 nf=16 ad=38.98 as=43.85 pd=273.44 ps=307.62

* nmos cascodes, 160 uA a side
* gm/ID about 15, short for a high fold-node pole
xcasnp outp vcn foldp vssa sky130_fd_pr__nfet_01v8 w=51.2 l=0.5 nf=4 ad=7.424 as=11.136 pd=52.36 ps=78.54
xcasnn outn vcn foldn vssa sky130_fd_pr__nfet_01v8 w=51.2 l=0.5 nf=4 ad=7.424 as=11.136 pd=52.36 ps=78.54

* pmos cascodes, lvt so that vcp stays above ground at ss
xcaspp outp vcp srcp vdda sky130_fd_pr__pfet_01v8_lvt w=192 l=0.5 nf=4 ad=27.84 as=41.76 pd=193.16 ps=289.74
xcaspn outn vcp srcn vdda sky130_fd_pr__pfet_01v8_lvt w=192 l=0.5 nf=4 ad=27.84 as=41.76 pd=193.16 ps=289.74

* pmos sources, 160 uA a side
* gm/ID about 8, 320 um2 a device for offset
xsrcp srcp ib vdda vdda sky130_fd_pr__pfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
xsrcn srcn ib vdda vdda sky130_fd_pr__pfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22

* cmfb sense capacitors, bottom plates on the outputs
* two units a side speed up the common-mode loop against about 15 pF of sink gate on cmc
xccp1 cmc outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccp2 cmc outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn1 cmc outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn2 cmc outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* cmfb reference capacitors
* pair a is charged to vcmo - cmref in p1 and placed across the sense capacitors in p2, pair b the other way round
* two pairs keep the same load on the outputs in both phases
xcrap crtap crbap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcran crtan crban sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcrbp crtbp crbbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcrbn crtbn crbbn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* pair a, charge in p1
xsa1 crbap p1 vcmo vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsa2 crbap p1b vcmo vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsa3 crtap p1 cmref vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsa4 crtap p1b cmref vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsa5 crban p1 vcmo vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsa6 crban p1b vcmo vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsa7 crtan p1 cmref vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsa8 crtan p1b cmref vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pair a, across the sense capacitors in p2
xsa9 crbap p2 outp vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsa10 crbap p2b outp vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsa11 crtap p2 cmc vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsa12 crtap p2b cmc vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsa13 crban p2 outn vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsa14 crban p2b outn vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsa15 crtan p2 cmc vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsa16 crtan p2b cmc vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pair b, charge in p2
xsb1 crbbp p2 vcmo vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsb2 crbbp p2b vcmo vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsb3 crtbp p2 cmref vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsb4 crtbp p2b cmref vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsb5 crbbn p2 vcmo vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsb6 crbbn p2b vcmo vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsb7 crtbn p2 cmref vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsb8 crtbn p2b cmref vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pair b, across the sense capacitors in p1
xsb9 crbbp p1 outp vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsb10 crbbp p1b outp vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsb11 crtbp p1 cmc vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsb12 crtbp p1b cmc vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsb13 crbbn p1 outn vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsb14 crbbn p1b outn vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsb15 crtbn p1 cmc vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsb16 crtbn p1b cmc vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends felspar_ota
