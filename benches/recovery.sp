recovery: felspar_mod at 5.12 MHz overdriven to 1.1 of full scale for 64 clocks, then a -6 dBFS tone
.param period = {1 / 5.12e6}
.param t0 = 10n
.param overload = 1.1
.param tone = {103 * 5.12e6 / 65536}
.param tstart = {t0 + 8.25 * period}
.param tend = {tstart + 64 * period}
.csparam period = {period}
.csparam t0 = {t0}

vdda_src vdda 0 {vdd}
.include benches/references.inc

* overload step and the tone in series, 1 kOhm a pin with 20 ns edges
vinp_step inp_s inp_t pwl(0 0.5 {tstart} 0.5 {tstart + 20n} {0.5 + overload / 2} {tend} {0.5 + overload / 2} {tend + 20n} 0.5)
vinp_tone inp_t 0 sin(0 0.25 {tone} {tend})
vinn_step inn_s inn_t pwl(0 0.5 {tstart} 0.5 {tstart + 20n} {0.5 - overload / 2} {tend} {0.5 - overload / 2} {tend + 20n} 0.5)
vinn_tone inn_t 0 sin(0 -0.25 {tone} {tend})
rinp inp_s inp 1k
rinn inn_s inn 1k

* clock, fast mode, reset released in the hold phase of clock 8
vclk clk_s 0 pulse(0 {vdd} {t0} 1n 1n {period / 2 - 1n} {period})
rclk clk_s clk 100
vmode mode_s 0 {vdd}
rmode mode_s mode 100
vrst rst_s 0 pwl(0 {vdd} {t0 + 8.25 * period} {vdd} {t0 + 8.25 * period + 1n} 0)
rrst rst_s rst 100

cdout dout 0 10f

xdut vdda 0 inp inn vrefp vrefn vcm iref clk mode rst dout felspar_mod

.options reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
let tstop = t0 + 200.5 * period
let tstep = period / 100
tran $&tstep $&tstop
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
wrdata recovery.dat v(clk) x1 x2
.endc
.end
