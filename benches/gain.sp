gain: first OTA's DC gain at rest and at the swing ends
.param ibias = {mode > 0.5 ? 10u : 2.5u}

vdda_src vdda 0 {vdd}
vcmo vcmo 0 {vdd / 2}
iib ib 0 {ibias}

* hold phase, switches static
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}

xdut inp inn outp outn cmc vcmo ib p1 p1b p2 p2b vdda 0 felspar_ota

* bench loop of gain 50 holds the differential output at the target, so vid = vod / A
vtarget target 0 0
bvid vid 0 v = min(max(-50 * (v(outp) - v(outn) - v(target)), -0.1), 0.1)
binp inp 0 v = 0.5 + v(vid) / 2
binn inn 0 v = 0.5 - v(vid) / 2

* bench servo on the sink gates for the output common mode, which the switched cmfb cannot hold at dc;
* both bench loops are clamped, since unclamped the solver finds false roots with cmc near 90 V
bservo cmc 0 v = min(max(0.6 + 100 * ((v(outp) + v(outn)) / 2 - v(vcmo)), 0.2), 1.2)

* next stage, second integrator's sampling capacitor
cloadp outp 0 0.35p
cloadn outn 0 0.35p

.control
set num_threads=1
dc vtarget -0.6 0.6 0.01
* slopes over 40 mV chords, because a lone sweep point near zero output can come out of the solver unsettled
meas dc vid_mid_low find v(vid) at=-0.02
meas dc vid_mid_high find v(vid) at=0.02
meas dc vid_top_low find v(vid) at=0.48
meas dc vid_top_high find v(vid) at=0.52
meas dc vid_bottom_low find v(vid) at=-0.52
meas dc vid_bottom_high find v(vid) at=-0.48
let gain_db = db(0.04 / abs(vid_mid_high - vid_mid_low))
let gain_swing_db = min(db(0.04 / abs(vid_top_high - vid_top_low)), db(0.04 / abs(vid_bottom_high - vid_bottom_low)))
print gain_db gain_swing_db
.endc
.end
