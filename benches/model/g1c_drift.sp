model fit: felspar_int1 resonator coefficient g1c from the drift of x1 against a held x2

@CELLS@
.include @ROOT@/circuits/felspar_int1.spice

@PARAMS@
.param tswap1 = {(resets + clocks - 0.25) * tclk}
.param tswap2 = {(resets + 2 * clocks - 0.25) * tclk}
.csparam tclkv = {tclk}
.csparam stopv = {(resets + 3 * clocks + 1) * tclk}

* supplies and references
vdda vdda 0 {vdd}
vssa vssa 0 0
vvrefp vrefpsrc 0 1.0
rvrefp vrefpsrc vrefp 10
cvrefp vrefp 0 100n
vvrefn vrefn 0 0
vvcm vcmsrc 0 0.5
rvcm vcmsrc vcm 10
cvcm vcm 0 100n
iref vdda iref 5u
vmode mode 0 {mode*vdd}

* u = -1 with d held at 0 (v = -1), so cs1 moves no charge and only the t network moves x1
vinp inpsrc 0 0
rinp inpsrc inp 1k
vinn innsrc 0 1.0
rinn innsrc inn 1k

* clock, reset released in p1
vclk clksrc 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
rclk clksrc clk 100
vrst rst 0 pwl(0 {vdd} {(resets + 0.25)*tclk} {vdd} {(resets + 0.25)*tclk + 1n} 0)

xbias iref mode ib1 ib2 vcmo vdda vssa felspar_bias
xclk clk rst vssa vdda p1 p1b p2 p2b p1d p1db p2d p2db ck dp dpb dn dnb rsi rsib vdda vssa felspar_clkgen
.include @ROOT@/benches/clock_lines.inc
xint1 inp inn vrefp vrefn vcm vcmo ib1 x1p x1n x2p x2n rsi rsib p1 p1b p2 p2b p1d p1db p2d p2db dp dpb dn dnb vdda vssa felspar_int1

* x2 at +0.5, 0 and -0.5 V differential, stepped in the middle of p2 while the t network's
* input plates are shorted, so every clock of a segment integrates one value
vx2p x2psrc 0 pwl(0 {vdd/2 + 0.25} {tswap1} {vdd/2 + 0.25} {tswap1 + 5n} {vdd/2} {tswap2} {vdd/2} {tswap2 + 5n} {vdd/2 - 0.25})
rx2p x2psrc x2p 100
vx2n x2nsrc 0 pwl(0 {vdd/2 - 0.25} {tswap1} {vdd/2 - 0.25} {tswap1 + 5n} {vdd/2} {tswap2} {vdd/2} {tswap2 + 5n} {vdd/2 + 0.25})
rx2n x2nsrc x2n 100

* second-integrator sampling network as the load
xload x1p x1n vrefp vrefn vcm sump2 sumn2 x2p x2n rsi rsib p1 p1b p2 p2b p1d p1db p2d p2db dp dpb dn dnb vdda vssa felspar_int2_sc
vsump2 sump2 vcm 0
vsumn2 sumn2 vcm 0

* ib2 into a stand-in for the second ota's diode
xib2 ib2 ib2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98

* the drift is under 1 mV a clock on outputs near 0.9 V
* KLU in place of Sparse 1.3 takes an eighth off the CPU time, same fit at tt
* charge floor as in the g1c bench
.options reltol=1e-4 klu chgtol=1e-13

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x1p) v(x1n) v(x2p) v(x2n) v(xint1.sump) v(xint1.sumn)
* a hundredth of a clock, as in the clocked run; a fixed 2 ns gave slow mode 390 steps a clock
let t_step = tclkv/100
tran $&t_step $&stopv
wrdata g1c_drift.dat v(x1p) v(x1n) v(x2p) v(x2n) v(xint1.sump) v(xint1.sumn)
.endc

.end
