felspar_int1 settling of a 0.5 V step of x1

.include circuits/felspar_int1.spice

.param tclk = {mode > 0.5 ? 195.3125n : 781.25n}
.csparam tclkv = {tclk}
.csparam vddv = {vdd}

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

* full-scale input, inp - inn = +1.0 V
vinp inpsrc 0 pwl(0 0.5 20n 1.0)
rinp inpsrc inp 1k
vinn innsrc 0 pwl(0 0.5 20n 0)
rinn innsrc inn 1k

* clock, and reset held for eight clocks and released in p1
vclk clksrc 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
rclk clksrc clk 100
vrst rst 0 pwl(0 {vdd} {8.25*tclk} {vdd} {8.25*tclk + 1n} 0)

* d held at 0 (v = -1), so the first integrating phase after reset moves x1 by +0.5 V
xbias iref mode ib1 ib2 vcmo vdda vssa felspar_bias
xclk clk rst vssa vdda p1 p1b p2 p2b p1d p1db p2d p2db ck dp dpb dn dnb rsi rsib vdda vssa felspar_clkgen
xint1 inp inn vrefp vrefn vcm vcmo ib1 x1p x1n x2p x2n rsi rsib p1 p1b p2 p2b p1d p1db p2d p2db dp dpb dn dnb vdda vssa felspar_int1

* x2 held at zero by its bench sources, second-integrator sampling capacitors as the load
vx2p x2p 0 {vdd/2}
vx2n x2n 0 {vdd/2}
xload x1p x1n vrefp vrefn vcm sump2 sumn2 x2p x2n rsi rsib p1 p1b p2 p2b p1d p1db p2d p2db dp dpb dn dnb vdda vssa felspar_int2_sc
vsump2 sump2 vcm 0
vsumn2 sumn2 vcm 0

* ib2 into a stand-in for the second ota's diode
xib2 ib2 ib2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98

.control
set num_threads=1
save v(x1p) v(x1n) v(p2)
let t_stop = 10*tclkv
tran 0.1n $&t_stop 0 0.2n
let t_release = 8.25*tclkv
let x1 = v(x1p) - v(x1n)
let half = vddv/2
meas tran t_rise when v(p2)=$&half rise=1 from=$&t_release
meas tran t_fall when v(p2)=$&half fall=1 from=$&t_release
let t_end = t_fall - 2e-9
meas tran x1_end find x1 at=$&t_end
let t_start = t_rise - 1.5e-9
meas tran x1_start find x1 at=$&t_start
let step_v = x1_end - x1_start
print step_v
let err = abs(x1 - x1_end)
let t_last = -1
meas tran t_last when err=0.25m cross=last from=$&t_rise to=$&t_end
if (t_last > 0) & (abs(step_v - 0.5) < 0.1)
  let settle_ns = (t_last - t_rise)*1e9
  print settle_ns
else
  echo "no settling edge found or step far from 0.5 V, no settle_ns printed"
end
.endc

.end
