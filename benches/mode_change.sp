mode_change: felspar_mod from fast to slow mode under reset, DC -0.4 of full scale
.param tfast = {1 / 5.12e6}
.param tslow = {1 / 1.28e6}
.param t0 = 10n
.param fastclocks = 24
.param u = -0.4
.param tchange = {t0 + fastclocks * tfast}
.param ts0 = {tchange + tslow / 2}
.csparam tslowv = {tslow}
.csparam ts0v = {ts0}

vdda_src vdda 0 {vdd}
.include benches/references.inc

* input, 1 kOhm a pin with 20 ns edges
vinp inp_s 0 pwl(0 0.5 20n {0.5 + u / 2})
vinn inn_s 0 pwl(0 0.5 20n {0.5 - u / 2})
rinp inp_s inp 1k
rinn inn_s inn 1k

* fast clocks, then slow ones from ts0; the two sources in series are never high together
vclkf clk_f 0 pulse(0 {vdd} {t0} 1n 1n {tfast / 2 - 1n} {tfast} {fastclocks})
vclks clk_s clk_f pulse(0 {vdd} {ts0} 1n 1n {tslow / 2 - 1n} {tslow})
rclk clk_s clk 100

* reset released in p1 of fast clock 8, asserted again in p1 of the last fast clock,
* mode falls in p2 of the first slow clock and reset is released in p1 of slow clock 8
vrst rst_s 0 pwl(0 {vdd} {t0 + 8.25 * tfast} {vdd} {t0 + 8.25 * tfast + 1n} 0
+ {t0 + (fastclocks - 0.75) * tfast} 0 {t0 + (fastclocks - 0.75) * tfast + 1n} {vdd}
+ {ts0 + 8.25 * tslow} {vdd} {ts0 + 8.25 * tslow + 1n} 0)
rrst rst_s rst 100
vmode mode_s 0 pwl(0 {vdd} {ts0 + 0.75 * tslow} {vdd} {ts0 + 0.75 * tslow + 1n} 0)
rmode mode_s mode 100

* decimator flip-flop input and its wire
cdout dout 0 10f

xdut vdda 0 inp inn vrefp vrefn vcm iref clk mode rst dout felspar_mod

* the comparator's latch regenerates in tens of ps, so the tolerance of the loop decks is kept
* KLU in place of Sparse 1.3 takes a fifth off the CPU time of the extracted modulator
* bypass, charge floor and step cap as in loop_fast
.options reltol=1e-4 klu bypass=1 chgtol=1e-13

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
let t1 = ts0v + 24 * tslowv
let t2 = ts0v + 280 * tslowv
let tstop = ts0v + 281.5 * tslowv
let tstep = tslowv / 100
let tmax = tslowv / 25
tran $&tstep $&tstop 0 $&tmax
let window = (time ge t1) * (time le t2)
let x1_peak_v = vecmax(abs(v(xdut.x1p) - v(xdut.x1n)) * window)
let x2_peak_v = vecmax(abs(v(xdut.x2p) - v(xdut.x2n)) * window)
print x1_peak_v x2_peak_v
wrdata loop.dat v(clk) v(dout)
.endc
.end
