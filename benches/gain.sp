gain: first OTA's DC gain at rest and at the swing ends
.param ibias = {mode > 0.5 ? 10u : 2.5u}
.csparam supply = {vdd}

vdda_src vdda 0 {vdd}
vcmo vcmo 0 {vdd / 2}
iib ib 0 {ibias}

* hold phase, switches static
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}

vid vid 0 0
einp inp 0 vid 0 0.5
einn inn 0 vid 0 -0.5
vcm_in cm_in 0 0.5
xdut inp_c inn_c outp outn cmc vcmo ib p1 p1b p2 p2b vdda 0 felspar_ota
einp_c inp_c cm_in inp 0 1
einn_c inn_c cm_in inn 0 1

* bench servo on the sink gates for the output common mode, which the switched cmfb cannot hold at dc
bservo cmc 0 v = 0.6 + 100 * ((v(outp) + v(outn)) / 2 - v(vcmo))

* next stage, second integrator's sampling capacitor
cloadp outp 0 0.25p
cloadn outn 0 0.25p

.control
set num_threads=1
dc vid -20m 20m 2u
let vod = v(outp) - v(outn)
let gain = deriv(vod)
let swing = 0.68
meas dc gain_mid find gain when vod=0
meas dc gain_top find gain when vod=swing
meas dc gain_bottom find gain when vod=-swing
let gain_db = db(abs(gain_mid))
let gain_swing_db = min(db(abs(gain_top)), db(abs(gain_bottom)))
print gain_db gain_swing_db
.endc
.end
