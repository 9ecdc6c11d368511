switches: on-resistance of the first integrator's input gate and VREFP switch
.csparam supply = {vdd}

vdda_src vdda 0 {vdd}
vin inp 0 0.5
vinn inn 0 0.5
vrefp vrefp 0 1.0
vrefn vrefn 0 0
vcm vcm 0 0.5
vsump sump 0 0.5
vsumn sumn 0 0.5
vx1p x1p 0 {vdd / 2}
vx1n x1n 0 {vdd / 2}
vx2p x2p 0 {vdd / 2}
vx2n x2n 0 {vdd / 2}
vrsi rsi 0 0
vrsib rsib 0 {vdd}

* sampling phase: p1, p1d high
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp1d p1d 0 {vdd}
vp1db p1db 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vp2d p2d 0 0
vp2db p2db 0 {vdd}
vdp dp 0 0
vdpb dpb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

xdut inp inn vrefp vrefn vcm sump sumn x1p x1n x2p x2n rsi rsib p1 p1b p2 p2b p1d p1db p2d p2db dp dpb dn dnb vdda 0 felspar_int1_sc

* a test current into each bottom plate; the plate carries no other dc current, so the
* difference of the drops for +1 and -1 uA is twice the switch resistance, wires included
iplate 0 xdut.csbot_p dc 0

.control
set num_threads=1
alter iplate dc = 1u
dc vin 0 1.0 0.01
let drop_up = v(xdut.csbot_p) - v(inp)
set plot_up = $curplot
alter iplate dc = -1u
dc vin 0 1.0 0.01
let drop_down = v(xdut.csbot_p) - v(inp)
let ron_input = ({$plot_up}.drop_up - drop_down) / 2e-6
let ron_input_kohm = vecmax(ron_input) / 1e3
print ron_input_kohm

* integrating phase with d = 1: the p-side bottom plate on vrefp
alter vp1 dc = 0
alter vp1b dc = $&supply
alter vp1d dc = 0
alter vp1db dc = $&supply
alter vp2 dc = $&supply
alter vp2b dc = 0
alter vp2d dc = $&supply
alter vp2db dc = 0
alter vdp dc = $&supply
alter vdpb dc = 0
alter iplate dc = 1u
dc vrefp 0.95 1.05 0.01
let drop_up = v(xdut.csbot_p) - v(vrefp)
set plot_up = $curplot
alter iplate dc = -1u
dc vrefp 0.95 1.05 0.01
let drop_down = v(xdut.csbot_p) - v(vrefp)
let ron_ref = ({$plot_up}.drop_up - drop_down) / 2e-6
let ron_ref_kohm = vecmax(ron_ref) / 1e3
print ron_ref_kohm
.endc
.end
