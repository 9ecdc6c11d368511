Felspar-Loop bias: mirror currents, VCMO error and supply current

.param period = {1/(1.28e6*(1+3*mode))}

* supplies, reference current and held mirror outputs
vdda vdda 0 {vdd}
vssa vssa 0 0
iref vdda iref 5u
vmode mode 0 {vdd*mode}
vib1 ib1 0 1.0
vib2 ib2 0 1.0
vper per 0 {period}

xbias iref mode ib1 ib2 vcmo vdda vssa felspar_bias

.control
set num_threads=1
let t = @vper[dc]
let vh = @vdda[dc] / 2
let tstop = 4 * t
let ta = 2 * t
save vcmo i(vdda) i(vib1) i(vib2)
tran 1n $&tstop

meas tran i1 avg i(vib1) from=$&ta to=$&tstop
meas tran i2 avg i(vib2) from=$&ta to=$&tstop
meas tran idd avg i(vdda) from=$&ta to=$&tstop
meas tran vc avg v(vcmo) from=$&ta to=$&tstop

let ib1_ua = abs(i1) * 1e6
let ib2_ua = abs(i2) * 1e6
let vcmo_error_mv = abs(vc - vh) * 1e3
let idd_ua = abs(idd) * 1e6
print ib1_ua ib2_ua vcmo_error_mv idd_ua
.endc
.end
