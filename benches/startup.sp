startup: both integrators from outputs at a rail, RST held low
.param period = {mode > 0.5 ? 1 / 5.12e6 : 1 / 1.28e6}
.param t0 = 10n
.param railsel = 1
.param rail = {railsel * vdd}
.csparam period = {period}
.csparam supply = {vdd}

vdda_src vdda 0 {vdd}
.include benches/references.inc

* zero input
vin in_s 0 0.5
rinp in_s inp 1k
rinn in_s inn 1k

vclk clk_s 0 pulse(0 {vdd} {t0} 1n 1n {period / 2 - 1n} {period})
rclk clk_s clk 100
vmode mode_s 0 {mode * vdd}
rmode mode_s mode 100
vrst rst 0 0
cdout dout 0 10f

xdut vdda 0 inp inn vrefp vrefn vcm iref clk mode rst dout felspar_mod

* integrator outputs start at a rail; the operating point holds them there
.ic v(xdut.x1p)={rail} v(xdut.x1n)={rail} v(xdut.x2p)={rail} v(xdut.x2n)={rail}

* KLU in place of Sparse 1.3 takes a fifth off the CPU time of the extracted modulator
.options klu

.control
set num_threads=1
save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
let t1 = 10n + 31 * period
let t2 = 10n + 32 * period
let tstop = t2 + 1n
* a step of a hundredth of a clock; a fixed 0.5 ns made slow mode four times the work
let tstep = period / 100
let cm_error1_mv = 0
let cm_error2_mv = 0
foreach start 1 0
  alterparam railsel = $start
  reset
  tran $&tstep $&tstop
  let cm1 = (v(xdut.x1p) + v(xdut.x1n)) / 2
  let cm2 = (v(xdut.x2p) + v(xdut.x2n)) / 2
  * a failed measure would keep the last start's value, so preset a failing one
  let cm1_avg = -1
  let cm2_avg = -1
  meas tran cm1_avg avg cm1 from=$&t1 to=$&t2
  meas tran cm2_avg avg cm2 from=$&t1 to=$&t2
  let error1 = abs(cm1_avg - supply / 2) * 1e3
  let error2 = abs(cm2_avg - supply / 2) * 1e3
  echo "start at $start x vdd: errors $&error1 mV and $&error2 mV"
  if error1 > cm_error1_mv
    let cm_error1_mv = error1
  end
  if error2 > cm_error2_mv
    let cm_error2_mv = error2
  end
end
print cm_error1_mv cm_error2_mv
.endc
.end
