Felspar-Loop bias: mirror currents into the OTA diodes, VCMO error and supply current

.param period = {1/(1.28e6*(1+3*mode))}

* supplies and reference current
vdda vdda 0 {vdd}
vssa vssa 0 0
iref vdda iref 5u
vmode mode 0 {vdd*mode}
vper per 0 {period}

* diode loads, copies of xmb in felspar_ota and felspar_ota2 that must follow them
* each load has its own supply at vdd, so i(vdda) stays the bias block's own current
* and each load supply carries exactly the current that its output sinks
vload1 load1 0 {vdd}
vload2 load2 0 {vdd}
xmb1 ib1 ib1 load1 load1 sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb2 ib2 ib2 load2 load2 sky130_fd_pr__pfet_01v8_lvt w=3.2 l=1 nf=2 ad=0.464 as=0.928 pd=3.78 ps=7.56

xbias iref mode ib1 ib2 vcmo vdda vssa felspar_bias

.control
set num_threads=1
let t = @vper[dc]
let vh = @vdda[dc] / 2
let tstop = 4 * t
let ta = 2 * t
save vcmo ib1 ib2 i(vdda) i(vload1) i(vload2)
tran 1n $&tstop

meas tran i1 avg i(vload1) from=$&ta to=$&tstop
meas tran i2 avg i(vload2) from=$&ta to=$&tstop
meas tran idd avg i(vdda) from=$&ta to=$&tstop
meas tran vc avg v(vcmo) from=$&ta to=$&tstop
meas tran ib1_v avg v(ib1) from=$&ta to=$&tstop
meas tran ib2_v avg v(ib2) from=$&ta to=$&tstop

let ib1_ua = abs(i1) * 1e6
let ib2_ua = abs(i2) * 1e6
let vcmo_error_mv = abs(vc - vh) * 1e3
let idd_ua = abs(idd) * 1e6
print ib1_ua ib2_ua ib1_v ib2_v vcmo_error_mv idd_ua
.endc
.end
