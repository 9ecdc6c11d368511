model fit: felspar_int1 clocked against input levels and held x2, first-order loop on x1

@CELLS@
.include @ROOT@/circuits/felspar_int1.spice

@PARAMS@
.csparam tclkv = {tclk}
.csparam clocksv = {clocks}

* supplies and references
vdda vdda 0 {vdd}
vssa vssa 0 0
vvrefp vrefpsrc 0 1.0
rvrefp vrefpsrc vrefp 10
cvrefp vrefp 0 100n
vvrefn vrefnsrc 0 0
rvrefn vrefnsrc vrefn 10
cvrefn vrefn 0 100n
vvcm vcmsrc 0 0.5
rvcm vcmsrc vcm 10
cvcm vcm 0 100n
iref vdda iref 5u
vmode mode 0 {mode*vdd}

* clock, reset released in p1
vclk clksrc 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
rclk clksrc clk 100
vrst rst 0 pwl(0 {vdd} {(resets + 0.25)*tclk} {vdd} {(resets + 0.25)*tclk + 1n} 0)

* input levels and x2 levels, each stepped in the middle of p2 so that every clock samples one value
@SOURCES@
rinp inpsrc inp 1k
rinn innsrc inn 1k
rx2p x2psrc x2p 100
rx2n x2nsrc x2n 100

xbias iref mode ib1 ib2 vcmo vdda vssa felspar_bias
xclk clk rst d db p1 p1b p2 p2b p1d p1db p2d p2db ck dp dpb dn dnb rsi rsib vdda vssa felspar_clkgen
.include @ROOT@/benches/clock_lines.inc
xint1 inp inn vrefp vrefn vcm vcmo ib1 x1p x1n x2p x2n rsi rsib p1 p1b p2 p2b p1d p1db p2d p2db dp dpb dn dnb vdda vssa felspar_int1

* the comparator decides on x1, which closes a first-order loop and keeps x1 inside its swing
xcomp x1p x1n ck d db dout vdda vssa felspar_comp
cdout dout 0 10f

* second-integrator sampling network as the load
xload x1p x1n vrefp vrefn vcm sump2 sumn2 x2p x2n rsi rsib p1 p1b p2 p2b p1d p1db p2d p2db dp dpb dn dnb vdda vssa felspar_int2_sc
vsump2 sump2 vcm 0
vsumn2 sumn2 vcm 0

* ib2 into a stand-in for the second ota's diode
xib2 ib2 ib2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98

* steps of a few hundred microvolts a clock are measured on 0.9 V nodes. cshunt puts 0.01 fF from
* every node to ground: with the T network's output on the wrong summing nodes the run stopped on
* "timestep too small" at tt in slow mode, and with it every corner converges; at tt in slow mode
* the fault-free fit moved by 0.003% in g1c and 0.24% in its leak (design failures)
* KLU in place of Sparse 1.3 takes an eighth off the CPU time, same fit at tt
* the g1c bench's charge floor moved this fit's leak by 11% and its third-order term by 15% at tt,
* so it is not used here
.options reltol=1e-4 cshunt=1e-17 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x1p) v(x1n) v(x2p) v(x2n) v(inp) v(inn) v(d) v(p1) v(p2) v(p1d) v(xint1.xsc.csbot_p) v(xint1.xsc.csbot_n) v(xint1.xsc.cstop_p) v(xint1.xsc.cstop_n) v(xint1.sump) v(xint1.sumn)
let t_stop = (clocksv + 0.5)*tclkv
let t_step = tclkv/100
tran $&t_step $&t_stop
wrdata int1_clocked.dat v(x1p) v(x1n) v(x2p) v(x2n) v(inp) v(inn) v(d) v(p1) v(p2) v(p1d) v(xint1.xsc.csbot_p) v(xint1.xsc.csbot_n) v(xint1.xsc.cstop_p) v(xint1.xsc.cstop_n) v(xint1.sump) v(xint1.sumn)
.endc

.end
