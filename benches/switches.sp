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

.control
set num_threads=1
* the bottom plate carries no dc current, so each switch sits at vds = 0 and gds is its conductance
dc vin 0 1.0 0.01
let ron_input = 1 / (@m.xdut.xin_p_n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xin_p_p.msky130_fd_pr__pfet_01v8_lvt[gds])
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
dc vrefp 0.95 1.05 0.01
let ron_ref = 1 / @m.xdut.xrefp_p.msky130_fd_pr__pfet_01v8_lvt[gds]
let ron_ref_kohm = vecmax(ron_ref) / 1e3
print ron_ref_kohm
.endc
.end
