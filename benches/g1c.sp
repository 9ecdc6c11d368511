felspar_int1 resonator coefficient g1c from the drift of x1 against a held x2

.include circuits/felspar_int1.spice

.param tclk = {mode > 0.5 ? 195.3125n : 781.25n}
.param clocks = 5
.param tswap1 = {(8 + clocks - 0.25) * tclk}
.param tswap2 = {(8 + 2 * clocks - 0.25) * tclk}
.csparam tclkv = {tclk}
.csparam clocksv = {clocks}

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

* clock, and reset held for eight clocks and released in p1
vclk clksrc 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
rclk clksrc clk 100
vrst rst 0 pwl(0 {vdd} {8.25*tclk} {vdd} {8.25*tclk + 1n} 0)

xbias iref mode ib1 ib2 vcmo vdda vssa felspar_bias
xclk clk rst vssa vdda p1 p1b p2 p2b p1d p1db p2d p2db ck dp dpb dn dnb rsi rsib vdda vssa felspar_clkgen
.include benches/clock_lines.inc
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

* c1 as simulated: two copies of the second array held in phase 1, each read from the currents into
* its held nodes, cs2 from x1 to the top plates' vcm and ci2 from x2 to the summing node. In a
* mismatch sample the copies draw their own capacitors, as a second array on the die would
vc1_cma c1_cma 0 0.5
vc1_suma c1_suma 0 0.5
vc1_x1pa c1_x1pa 0 dc {vdd/2} ac 1
vc1_x2na c1_x2na 0 dc {vdd/2} ac 1
xc1a c1_x1pa c1_x1na vrefp vrefn c1_cma c1_sumpa c1_suma c1_x2pa c1_x2na vssa vdda vdda vssa vssa vdda vdda vssa vssa vdda vssa vdda vssa vdda vdda vssa felspar_int2_sc
vc1_x1na c1_x1na 0 {vdd/2}
vc1_x2pa c1_x2pa 0 {vdd/2}
vc1_sumpa c1_sumpa 0 0.5
vc1_cmb c1_cmb 0 0.5
vc1_sumb c1_sumb 0 0.5
vc1_x1nb c1_x1nb 0 dc {vdd/2} ac 1
vc1_x2pb c1_x2pb 0 dc {vdd/2} ac 1
xc1b c1_x1pb c1_x1nb vrefp vrefn c1_cmb c1_sumb c1_sumnb c1_x2pb c1_x2nb vssa vdda vdda vssa vssa vdda vdda vssa vssa vdda vssa vdda vssa vdda vdda vssa felspar_int2_sc
vc1_x1pb c1_x1pb 0 {vdd/2}
vc1_x2nb c1_x2nb 0 {vdd/2}
vc1_sumnb c1_sumnb 0 0.5

* ib2 into a stand-in for the second ota's diode
xib2 ib2 ib2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98

* the drift is under 1 mV a clock on outputs near 0.9 V, so the tolerance is tightened;
* 1e-5 moved g1c by less than 0.1% and took six times as long
* KLU in place of Sparse 1.3 takes a fifth off the CPU time of the extracted modulator
* a charge floor (chgtol) of 1e-13 C relaxes the step control only for a capacitance holding less
* charge than that; at tt it moved g1 by 0.003% and the common-mode error by 4 uV in two thirds of
* the time
.options reltol=1e-4 klu chgtol=1e-13

.control
set num_threads=1
save v(x1p) v(x1n) v(vcmo) i(vc1_cma) i(vc1_cmb) i(vc1_suma) i(vc1_sumb)
let last = 8 + 3*clocksv
let t_stop = (last + 0.5)*tclkv
tran 2n $&t_stop

* x1 late in each hold phase, from the first clock after reset
let x1 = v(x1p) - v(x1n)
let count = last - 8
let x1_held = vector(count)
let k = 0
while k < count
  let t_read = (9 + k + 0.45)*tclkv
  let x1_k = 0
  meas tran x1_k find x1 at=$&t_read
  let x1_held[k] = x1_k
  let k = k + 1
end

* least-squares slope of each segment, the first one a clock shorter for the reset release
let slope = vector(3)
let segment = 0
while segment < 3
  let first = segment*clocksv - (segment gt 0)
  let points = clocksv + (segment gt 0)
  let sum_k = 0
  let sum_x = 0
  let k = 0
  while k < points
    let sum_k = sum_k + k
    let sum_x = sum_x + x1_held[first + k]
    let k = k + 1
  end
  let mean_k = sum_k/points
  let mean_x = sum_x/points
  let num = 0
  let den = 0
  let k = 0
  while k < points
    let num = num + (k - mean_k)*(x1_held[first + k] - mean_x)
    let den = den + (k - mean_k)^2
    let k = k + 1
  end
  let slope[segment] = num/den
  let segment = segment + 1
end
let drift_plus_mv = slope[0]*1e3
let drift_zero_mv = slope[1]*1e3
let drift_minus_mv = slope[2]*1e3
print drift_plus_mv drift_zero_mv drift_minus_mv

* x2 of +0.5, 0 and -0.5 V is symmetric, so the regression slope is the outer difference
let g1c = -(slope[0] - slope[2])/1.0
print g1c

* output common mode over the last clock
let t_from = (last - 0.5)*tclkv
let t_to = (last + 0.5)*tclkv
let cm1 = (v(x1p) + v(x1n))/2
meas tran cm_x1 avg cm1 from=$&t_from to=$&t_to
meas tran cm_ref avg v(vcmo) from=$&t_from to=$&t_to
let cm_error_mv = abs(cm_x1 - cm_ref)*1e3
print cm_error_mv

* c1 from the held copies, both sides, at 1 MHz
ac lin 1 1meg 1meg
let cs2 = abs(imag(i(vc1_cma))) + abs(imag(i(vc1_cmb)))
let ci2 = abs(imag(i(vc1_suma))) + abs(imag(i(vc1_sumb)))
let c1 = cs2/ci2
let g1 = tran1.g1c*c1
print c1 g1
.endc

.end
