model agreement: felspar_mod transistors in fast mode, sine input, x1 a clock

@CELLS@
.include @ROOT@/circuits/felspar_int1.spice
.include @ROOT@/circuits/felspar_int2.spice
.include @ROOT@/circuits/felspar_mod.spice

@PARAMS@
.csparam periodv = {period}
.csparam t0v = {t0}
.csparam clocksv = {clocks}

vdda_src vdda 0 {vdd}

* references, each behind its bench impedance
vrefp_src vrefp_s 0 1.0
rrefp vrefp_s vrefp 10
crefp vrefp 0 100n
vrefn_src vrefn_s 0 0
rrefn vrefn_s vrefn 10
crefn vrefn 0 100n
vcm_src vcm_s 0 0.5
rcm vcm_s vcm 10
ccm vcm 0 100n
iiref vdda iref 5u

* sine of amplitude 0.5 of full scale from the release of reset, 1 kOhm a pin
vinp inp_s 0 sin(0.5 {amplitude / 2} {1 / (cycle * period)} {t0 + resets * period})
vinn inn_s 0 sin(0.5 {-amplitude / 2} {1 / (cycle * period)} {t0 + resets * period})
rinp inp_s inp 1k
rinn inn_s inn 1k

* clock, mode and reset; reset is released in the hold phase of its last clock
vclk clk_s 0 pulse(0 {vdd} {t0} 1n 1n {period / 2 - 1n} {period})
rclk clk_s clk 100
vmode mode_s 0 {vdd}
rmode mode_s mode 100
vrst rst_s 0 pwl(0 {vdd} {t0 + (resets + 0.25) * period} {vdd} {t0 + (resets + 0.25) * period + 1n} 0)
rrst rst_s rst 100

* decimator flip-flop input and its wire
cdout dout 0 10f

xdut vdda 0 inp inn vrefp vrefn vcm iref clk mode rst dout felspar_mod

* the comparator's latch regenerates in tens of ps; at the default reltol the step control
* lets it resolve large inputs the wrong way
* KLU in place of Sparse 1.3 takes a fifth off the CPU time of the extracted modulator
* bypass, charge floor and step cap as in loop_fast, as x1 is compared in percent, not microvolts
.options reltol=1e-4 klu bypass=1 chgtol=1e-13

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.x1p) v(xdut.x1n)
let t_stop = t0v + (clocksv + 0.5) * periodv
let t_step = periodv / 100
let t_max = periodv / 25
tran $&t_step $&t_stop 0 $&t_max
wrdata agreement.dat v(xdut.x1p) v(xdut.x1n)
.endc

.end
