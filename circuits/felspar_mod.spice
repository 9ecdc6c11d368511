* felspar-loop second-order delta-sigma modulator

.subckt felspar_mod vdda vssa inp inn vrefp vrefn vcm iref clk mode rst dout

* bias, clocks and comparator
xbias iref mode ib1 ib2 vcmo vdda vssa felspar_bias
xclk clk rst d db p1 p1b p2 p2b p1d p1db p2d p2db ck dp dpb dn dnb rsi rsib vdda vssa felspar_clkgen
xcomp x2p x2n ck d db dout vdda vssa felspar_comp

* integrators
xint1 inp inn vrefp vrefn vcm vcmo ib1 x1p x1n x2p x2n rsi rsib p1 p1b p2 p2b p1d p1db p2d p2db dp dpb dn dnb vdda vssa felspar_int1
xint2 x1p x1n vrefp vrefn vcm vcmo ib2 x2p x2n rsi rsib p1 p1b p2 p2b p1d p1db p2d p2db dp dpb dn dnb vdda vssa felspar_int2

* wire estimates between blocks, 0.2 fF/um of metal over 100 to 300 um
cw_x1p x1p vssa 20f
cw_x1n x1n vssa 20f
cw_x2p x2p vssa 30f
cw_x2n x2n vssa 30f
cw_d d vssa 10f
cw_db db vssa 10f
cw_ib1 ib1 vssa 20f
cw_ib2 ib2 vssa 30f
cw_vcmo vcmo vssa 40f
* the clock generator's lines add the loads that its schematic held before it was drawn,
* 50 fF across both integrators and 20 fF on ck, rsi and rsib
cw_ck ck vssa 30f
cw_p1 p1 vssa 90f
cw_p1b p1b vssa 90f
cw_p2 p2 vssa 90f
cw_p2b p2b vssa 90f
cw_p1d p1d vssa 90f
cw_p1db p1db vssa 90f
cw_p2d p2d vssa 90f
cw_p2db p2db vssa 90f
cw_dp dp vssa 90f
cw_dpb dpb vssa 90f
cw_dn dn vssa 90f
cw_dnb dnb vssa 90f
cw_rsi rsi vssa 60f
cw_rsib rsib vssa 60f
.ends felspar_mod
