* shared body of loop_fast and loop_slow: sources, modulator and measurement
.include benches/references.inc

* input, 1 kOhm a pin with 20 ns edges
vinp inp_s 0 pwl(0 0.5 20n {0.5 + u / 2})
vinn inn_s 0 pwl(0 0.5 20n {0.5 - u / 2})
rinp inp_s inp 1k
rinn inn_s inn 1k

* clock, mode and reset; reset is released in the hold phase of clock 8
vclk clk_s 0 pulse(0 {vdd} {t0} 1n 1n {period / 2 - 1n} {period})
rclk clk_s clk 100
vmode mode_s 0 {modepin * vdd}
rmode mode_s mode 100
vrst rst_s 0 pwl(0 {vdd} {t0 + 8.25 * period} {vdd} {t0 + 8.25 * period + 1n} 0)
rrst rst_s rst 100

* decimator flip-flop input and its wire
cdout dout 0 10f

xdut vdda 0 inp inn vrefp vrefn vcm iref clk mode rst dout felspar_mod

* the comparator's latch regenerates in tens of ps; at the default reltol the step control
* lets it resolve large inputs the wrong way, so tighten it
* KLU in place of Sparse 1.3 takes a fifth off the CPU time of the extracted modulator
* bypass=1 lets a device keep its last evaluation while its voltages move less than the
* tolerance within a time point, and a charge floor (chgtol) of 1e-13 C relaxes the step control
* only for a capacitance holding less charge than that, on the clock lines and switches. With the
* step cap at a 25th of a clock, 40 fast clocks at tt took 8,259 time points in place of 17,414,
* with the same decisions
.options reltol=1e-4 klu bypass=1 chgtol=1e-13

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) vdda_src#branch
let t0 = 10n
let t1 = t0 + 24 * period
let t2 = t0 + 280 * period
let tstop = t0 + 281.5 * period
* the step control, not the cap, sets the steps through each phase's edges and settling
let tstep = period / 100
let tmax = period / 25
tran $&tstep $&tstop 0 $&tmax
meas tran idd_avg avg vdda_src#branch from=$&t1 to=$&t2
let idd_ma = abs(idd_avg) * 1e3
let window = (time ge t1) * (time le t2)
let x1_peak_v = vecmax(abs(v(xdut.x1p) - v(xdut.x1n)) * window)
let x2_peak_v = vecmax(abs(v(xdut.x2p) - v(xdut.x2n)) * window)
print idd_ma x1_peak_v x2_peak_v
wrdata loop.dat v(clk) v(dout)
.endc
