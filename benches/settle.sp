felspar_int1 settling of 0.5 V steps of x1, judged against stretched integrating phases

.include circuits/felspar_int1.spice
* the blocks around the first integrator, for configurations that do not list them as cells
.include circuits/felspar_bias.spice
.include circuits/felspar_clkgen.spice
.include circuits/felspar_int2_sc.spice

.param tclk = {mode > 0.5 ? 195.3125n : 781.25n}
.param half = {tclk / 2}
* each measured integrating phase lasts four normal ones, so its end is the settled value
.param stretch = 4
.param tstep = {half * (1 + stretch)}
.param t8 = {8 * tclk}
.param t9 = {t8 + tstep}
.param t10 = {t8 + 2 * tstep}
.param t11 = {t8 + 3 * tstep}
.param t12 = {t8 + 4 * tstep}
.csparam tclkv = {tclk}
.csparam t8v = {t8}
.csparam tstepv = {tstep}
.csparam vddv = {vdd}

* supplies and references
vdda vdda 0 {vdd}
vssa vssa 0 0
* a 0.5 V step of x1 takes a 3 V change on cs1's bottom plates with b1 = a1 = 1/6, so the references and the input span
* 1.5 V here; the loop's own largest step is 0.33 V, so this step slews half as long again
vvrefp vrefpsrc 0 1.5
rvrefp vrefpsrc vrefp 10
cvrefp vrefp 0 100n
vvrefn vrefn 0 0
vvcm vcmsrc 0 0.5
rvcm vcmsrc vcm 10
cvcm vcm 0 100n
iref vdda iref 5u
vmode mode 0 {mode*vdd}

* clock: eight reset clocks, then four steps whose low (integrating) phases are stretched
vclk clksrc 0 pwl(0 0 1n {vdd} {half} {vdd} {half + 1n} 0
+ {tclk} 0 {tclk + 1n} {vdd} {tclk + half} {vdd} {tclk + half + 1n} 0
+ {2*tclk} 0 {2*tclk + 1n} {vdd} {2*tclk + half} {vdd} {2*tclk + half + 1n} 0
+ {3*tclk} 0 {3*tclk + 1n} {vdd} {3*tclk + half} {vdd} {3*tclk + half + 1n} 0
+ {4*tclk} 0 {4*tclk + 1n} {vdd} {4*tclk + half} {vdd} {4*tclk + half + 1n} 0
+ {5*tclk} 0 {5*tclk + 1n} {vdd} {5*tclk + half} {vdd} {5*tclk + half + 1n} 0
+ {6*tclk} 0 {6*tclk + 1n} {vdd} {6*tclk + half} {vdd} {6*tclk + half + 1n} 0
+ {7*tclk} 0 {7*tclk + 1n} {vdd} {7*tclk + half} {vdd} {7*tclk + half + 1n} 0
+ {t8} 0 {t8 + 1n} {vdd} {t8 + half} {vdd} {t8 + half + 1n} 0
+ {t9} 0 {t9 + 1n} {vdd} {t9 + half} {vdd} {t9 + half + 1n} 0
+ {t10} 0 {t10 + 1n} {vdd} {t10 + half} {vdd} {t10 + half + 1n} 0
+ {t11} 0 {t11 + 1n} {vdd} {t11 + half} {vdd} {t11 + half + 1n} 0
+ {t12} 0 {t12 + 1n} {vdd})
rclk clksrc clk 100
vrst rstsrc 0 pwl(0 {vdd} {8.25*tclk} {vdd} {8.25*tclk + 1n} 0)
rrst rstsrc rst 100

* steps 0 to +0.5, +0.5 to 0, 0 to -0.5 and -0.5 to 0 V: input against the opposite dac level,
* each changed early in the sampling phase of its step
vinp inpsrc 0 pwl(0 1.5 {t9 + 2n} 1.5 {t9 + 22n} 0 {t11 + 2n} 0 {t11 + 22n} 1.5)
rinp inpsrc inp 1k
vinn innsrc 0 pwl(0 0 {t9 + 2n} 0 {t9 + 22n} 1.5 {t11 + 2n} 1.5 {t11 + 22n} 0)
rinn innsrc inn 1k
vd dsrc 0 pwl(0 0 {t9 + 5n} 0 {t9 + 6n} {vdd} {t11 + 5n} {vdd} {t11 + 6n} 0)
rd dsrc d 100
vdb dbsrc 0 pwl(0 {vdd} {t9 + 5n} {vdd} {t9 + 6n} 0 {t11 + 5n} 0 {t11 + 6n} {vdd})
rdb dbsrc db 100

xbias iref mode ib1 ib2 vcmo vdda vssa felspar_bias
xclk clk rst d db p1 p1b p2 p2b p1d p1db p2d p2db ck dp dpb dn dnb rsi rsib vdda vssa felspar_clkgen
.include benches/clock_lines.inc
xint1 inp inn vrefp vrefn vcm vcmo ib1 x1p x1n x2p x2n rsi rsib p1 p1b p2 p2b p1d p1db p2d p2db dp dpb dn dnb vdda vssa felspar_int1

* x2 held at zero by its bench sources, second-integrator sampling capacitors as the load
vx2p x2p 0 {vdd/2}
vx2n x2n 0 {vdd/2}
xload x1p x1n vrefp vrefn vcm sump2 sumn2 x2p x2n rsi rsib p1 p1b p2 p2b p1d p1db p2d p2db dp dpb dn dnb vdda vssa felspar_int2_sc
vsump2 sump2 vcm 0
vsumn2 sumn2 vcm 0

* ib2 into a stand-in for the second ota's diode
xib2 ib2 ib2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98

* the 0.25 mV band is below the default tolerance on 0.8 V nodes
* KLU in place of Sparse 1.3 takes a fifth off the CPU time of the extracted modulator
* charge floor as in the g1c bench, which moved the settling time at ss_cold in fast mode by 0.02 ns
.options reltol=1e-4 klu chgtol=1e-13

.control
set num_threads=1
save v(x1p) v(x1n) v(p2)
let t_stop = t8v + 4*tstepv + 0.25*tclkv
* a 250th of a clock moved the settling times of a 1000th by 0.004 ns at ss_cold in fast mode
* and 0.3 ns at tt in slow mode, in half the CPU time
let t_max = tclkv/250
tran 0.1n $&t_stop 0 $&t_max
let x1 = v(x1p) - v(x1n)
let mid = vddv/2
let settle_ns = 0
let failed = 0
let k = 0
while k < 4
  let t_from = t8v + k*tstepv + 0.25*tclkv
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(p2)=$&mid rise=1 from=$&t_from
  meas tran t_fall when v(p2)=$&mid fall=1 from=$&t_from
  let t_end = t_fall - 2e-9
  let t_avg = t_fall - 12e-9
  let t_start = t_rise - 1.5e-9
  let x1_final = 0
  let x1_start = 0
  meas tran x1_final avg x1 from=$&t_avg to=$&t_end
  meas tran x1_start find x1 at=$&t_start
  let step_v = x1_final - x1_start
  let err = abs(x1 - x1_final)
  let t_last = -1
  meas tran t_last when err=0.25m cross=last from=$&t_rise to=$&t_end
  let step_ns = (t_last - t_rise)*1e9
  echo "step $&k: x1 from $&x1_start to $&x1_final V, settled after $&step_ns ns"
  if (t_rise < t_from) | (t_fall < t_rise) | (t_last < t_rise) | (abs(abs(step_v) - 0.5) > 0.1)
    let failed = 1
  end
  if step_ns > settle_ns
    let settle_ns = step_ns
  end
  let k = k + 1
end
if failed = 0
  print settle_ns
else
  echo "a step was not found, or was far from 0.5 V, so no settle_ns is printed"
end
.endc

.end
