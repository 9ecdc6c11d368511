loop_slow: felspar_mod at 1.28 MHz, MODE 0, DC -0.4 of full scale
.param period = {1 / 1.28e6}
.param t0 = 10n
.param modepin = 0
.param u = -0.4
vdda_src vdda 0 {vdd}
.csparam period = {period}
.include benches/loop.inc
.end
