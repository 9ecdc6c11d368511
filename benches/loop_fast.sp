loop_fast: felspar_mod at 5.12 MHz, MODE 1, DC +0.4 of full scale
.param period = {1 / 5.12e6}
.param t0 = 10n
.param modepin = 1
.param u = 0.4
vdda_src vdda 0 {vdd}
.csparam period = {period}
.include benches/loop.inc
.end
