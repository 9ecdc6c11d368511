.subckt felspar_clkgen clk rst d db p1 p1b p2 p2b p1d p1db p2d p2db ck dp dpb dn dnb rsi rsib vdda vssa

* clock input
* core devices throughout, sized at ss_cold, 1.62 v
xin1n clkn clk vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin1p clkn clk vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin2n clkbuf clkn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin2p clkbuf clkn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* non-overlap latch
* 4 um pmos stack against 1 um nmos for equal edges
xnor1na env1 clkn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor1nb env1 fb2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor1pa nor1mid clkn vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnor1pb env1 fb2 nor1mid vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnor2na env2 clkbuf vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor2nb env2 fb1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor2pa nor2mid clkbuf vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnor2pb env2 fb1 nor2mid vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phase 1 pre-drivers
* l=1.15 pair holds p1d 0.9 ns past p1 at ff_hot, 1.6 ns at ss_cold
xdl1an env1mid env1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=1.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdl1ap env1mid env1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdl1bn env1late env1mid vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=1.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdl1bp env1late env1mid vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre1n pre1 env1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre1p pre1 env1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre1dna pre1d env1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre1dnb pre1d env1late vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre1dpa pre1dmid env1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpre1dpb pre1d env1late pre1dmid vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phase 2 pre-drivers
xdl2an env2mid env2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=1.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdl2ap env2mid env2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdl2bn env2late env2mid vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=1.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdl2bp env2late env2mid vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre2n pre2 env2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre2p pre2 env2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre2dna pre2d env2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre2dnb pre2d env2late vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre2dpa pre2dmid env2 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpre2dpb pre2d env2late pre2dmid vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phase 1 drivers
* 3/6 um per 0.45 pF line, edges near 1 ns at ss_cold
xdrp1n p1 pre1 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrp1p p1 pre1 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=12.58
xdrp1bn p1b p1 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrp1bp p1b p1 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=12.58
xdrp1dn p1d pre1d vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrp1dp p1d pre1d vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrp1dbn p1db p1d vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrp1dbp p1db p1d vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=12.58
* comparator clock, about 10 ff
xdrckn ck pre1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrckp ck pre1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 2 drivers
xdrp2n p2 pre2 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrp2p p2 pre2 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=12.58
xdrp2bn p2b p2 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrp2bp p2b p2 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=12.58
xdrp2dn p2d pre2d vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrp2dp p2d pre2d vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrp2dbn p2db p2d vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrp2dbp p2db p2d vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=12.58

* dac gates
* d and db settle in phase 1, so dp and dn rise and fall with p2d and never glitch
* 1.5/6 um per stack, the same depth as p2d
xdrdpna dp pre2d vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrdpnb dp db vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrdppa dpmid pre2d vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=12.58
xdrdppb dp db dpmid vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=12.58
xdrdnna dn pre2d vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrdnnb dn d vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrdnpa dnmid pre2d vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=12.58
xdrdnpb dn d dnmid vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=12.58
xdrdpbn dpb dp vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrdpbp dpb dp vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=12.58
xdrdnbn dnb dn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrdnbp dnb dn vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=12.58

* non-overlap delay after phase 1
* taken from the complement, the last line of a phase to switch off
* l=1.8 chain gives 3.6 ns of gap at ff_hot, 2.9 ns at ff, 1.98 v, -40 c
xfb1an fb1a p1db vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=1.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb1ap fb1a p1db vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb1bn fb1b fb1a vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=1.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb1bp fb1b fb1a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb1cn fb1 fb1b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=1.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb1cp fb1 fb1b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1.8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* non-overlap delay after phase 2
xfb2an fb2a p2db vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=1.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb2ap fb2a p2db vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb2bn fb2b fb2a vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=1.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb2bp fb2b fb2a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb2cn fb2 fb2b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=1.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb2cp fb2 fb2b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1.8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset buffer, static lines
xrs1n rstn rst vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrs1p rstn rst vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs2n rstbuf rstn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrs2p rstbuf rstn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrrsin rsi rstn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrrsip rsi rstn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrrsibn rsib rstbuf vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrrsibp rsib rstbuf vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends felspar_clkgen
