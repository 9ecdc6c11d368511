loop_cm: felspar_mod at 5.12 MHz, MODE 1, DC +0.4 of full scale, input pins at common mode {incm}
.param period = {1 / 5.12e6}
.param t0 = 10n
.param u = 0.4
.csparam period = {period}

vdda_src vdda 0 {vdd}
.include benches/references.inc

* input about incm, 1 kOhm a pin with 20 ns edges
vinp inp_s 0 pwl(0 {incm} 20n {incm + u / 2})
vinn inn_s 0 pwl(0 {incm} 20n {incm - u / 2})
rinp inp_s inp 1k
rinn inn_s inn 1k

* clock, mode and reset; reset is released in the hold phase of clock 8
vclk clk_s 0 pulse(0 {vdd} {t0} 1n 1n {period / 2 - 1n} {period})
rclk clk_s clk 100
vmode mode_s 0 {vdd}
rmode mode_s mode 100
vrst rst_s 0 pwl(0 {vdd} {t0 + 8.25 * period} {vdd} {t0 + 8.25 * period + 1n} 0)
rrst rst_s rst 100

* decimator flip-flop input and its wire
cdout dout 0 10f

xdut vdda 0 inp inn vrefp vrefn vcm iref clk mode rst dout felspar_mod

* as in loop_fast, the comparator's fast regeneration needs the tighter reltol
* KLU in place of Sparse 1.3 takes a fifth off the CPU time of the extracted modulator
* bypass, charge floor and step cap as in loop_fast
.options reltol=1e-4 klu bypass=1 chgtol=1e-13

* the first integrator is simulated as its flat extracted parent, so the ota's tail is xota_tail
* reset to clock 8, settling to clock 24, then the bits read at rising edges 25 to 184; the count
* of 160 is a multiple of ten, so an ideal +0.4 stream gives exactly 0.7 (post: --skip 25 --count 160)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(dout) v(vdda) v(xdut.x1p) v(xdut.x1n) v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.xint1.xota_tail)
let t0 = 10n
let t1 = t0 + 24 * period
let t2 = t0 + 184 * period
let tstop = t0 + 185.5 * period
let tstep = period / 100
let tmax = period / 25
tran $&tstep $&tstop 0 $&tmax

* x1 peak, summing-node common mode and tail headroom over the counted clocks
let window = (time ge t1) * (time le t2)
let x1_peak_v = vecmax(abs(v(xdut.x1p) - v(xdut.x1n)) * window)
let sum_cm = (v(xdut.xint1.sump) + v(xdut.xint1.sumn)) / 2
let tail_sd = v(vdda) - v(xdut.xint1.xota_tail)
meas tran sum_cm_v avg sum_cm from=$&t1 to=$&t2
meas tran tail_vsd_v avg tail_sd from=$&t1 to=$&t2
print x1_peak_v sum_cm_v tail_vsd_v
wrdata loop.dat v(clk) v(dout)
.endc
.end
