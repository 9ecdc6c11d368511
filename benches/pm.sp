felspar_ota phase margin around felspar_int1_sc, integrating and hold phases, cmfb held

* supplies, references and bias
vdda vdda 0 {vdd}
vssa vssa 0 0
vvcm vcmsrc 0 0.5
rvcm vcmsrc vcm 10
cvcm vcm 0 100n
vvrefp vrefpsrc 0 1.0
rvrefp vrefpsrc vrefp 10
cvrefp vrefp 0 100n
vvrefn vrefn 0 0
* vcmo from the divider of the bias block, 51 kOhm with its 3.3 pF bypass
vvcmo vcmosrc 0 {vdd/2}
rvcmo vcmosrc vcmo 51k
cvcmo vcmo 0 3.3p
iref vdda ibref {mode > 0.5 ? 10u : 2.5u}
xmref ibref ibref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib ib ibref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vinp inpsrc 0 0.5
rinp inpsrc inp 1k
vinn innsrc 0 0.5
rinn innsrc inn 1k
vx2p x2p 0 {vdd/2}
vx2n x2n 0 {vdd/2}

* clock pins held in one phase: hold = 0 is p2 (integrating, d = 1), hold = 1 is p1 (hold)
.param hold=0
vp1 p1 0 {hold*vdd}
vp1b p1b 0 {(1-hold)*vdd}
vp1d p1d 0 {hold*vdd}
vp1db p1db 0 {(1-hold)*vdd}
vp2 p2 0 {(1-hold)*vdd}
vp2b p2b 0 {hold*vdd}
vp2d p2d 0 {(1-hold)*vdd}
vp2db p2db 0 {hold*vdd}
vdp dp 0 {(1-hold)*vdd}
vdpb dpb 0 {hold*vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vrsi rsi 0 0
vrsib rsib 0 {vdd}

* the two leaf cells of felspar_int1, the loop broken at the ota's outputs
xota sumn sump outp outn cmc vcmo ib p1 p1b p2 p2b vdda vssa felspar_ota
xsc inp inn vrefp vrefn vcm sump sumn x1p x1n x2p x2n rsi rsib p1 p1b p2 p2b p1d p1db p2d p2db dp dpb dn dnb vdda vssa felspar_int1_sc
vinjp x1p outp dc 0 ac 0
vinjn x1n outn dc 0 ac 0
iinjp 0 x1p dc 0 ac 0
iinjn 0 x1n dc 0 ac 0

* wires between the two cells, the capacitance that the drawn felspar_int1 adds to its leaves' own
cw_sump sump vssa 10f
cw_sumn sumn vssa 10f
cw_x1p x1p vssa 14f
cw_x1n x1n vssa 17f

* next stage: the second integrator's sampling network in the same phase
xload x1p x1n vrefp vrefn vcm sump2 sumn2 x2p x2n rsi rsib p1 p1b p2 p2b p1d p1db p2d p2db dp dpb dn dnb vdda vssa felspar_int2_sc
vsump2 sump2 vcm 0
vsumn2 sumn2 vcm 0

* sump, sumn, cmc and the t network's middle and input nodes touch only capacitors, gates and
* off switches in a held phase, so each is held through 1 GOhm at the level the switched circuit
* keeps it at: the summing nodes at vcm with x1 near zero, cmc where the reference capacitors leave
* vcmo - cmref across the sense capacitors, the middle nodes at vcm and the shorted input plates at
* the x2 common mode. The holders are six decades below the crossover.
.param rhold=1e9
ehp hp 0 vol='v(vcm) + 0.5*(v(x1p) - v(x1n))'
ehn hn 0 vol='v(vcm) - 0.5*(v(x1p) - v(x1n))'
rhp hp sump {rhold}
rhn hn sumn {rhold}
ehc hc 0 vol='0.5*(v(x1p) + v(x1n)) - v(vcmo) + v(xota.cmref)'
rhc hc cmc {rhold}
rhmp vcm xsc.tmid_p {rhold}
rhmn vcm xsc.tmid_n {rhold}
rhip x2p xsc.tin_p {rhold}
rhin x2n xsc.tin_n {rhold}
.option gmin=1e-15

.control
set num_threads=1
foreach phase 0 1
  alterparam hold=$phase
  reset
  op
  let cm_in = 1000*abs(0.5*(v(sump) + v(sumn)) - v(vcm))
  let cm_out = 1000*abs(0.5*(v(x1p) + v(x1n)) - v(vcmo))
  let cm_in_error_mv = cm_in
  let cm_out_error_mv = cm_out
  print cm_in_error_mv cm_out_error_mv
  set held = 0
  if (cm_in < 20) & (cm_out < 20)
    set held = 1
  end

  * loop gain by the method of Tian, positive at low frequency
  alter @vinjp[acmag] = 1
  alter @vinjn[acmag] = -1
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0
  ac dec 40 1k 10g
  let vx1 = 0.5*(v(x1p) - v(x1n))
  let ii1 = 0.5*(i(vinjp) - i(vinjn))
  set plot1 = $curplot
  alter @vinjp[acmag] = 0
  alter @vinjn[acmag] = 0
  alter @iinjp[acmag] = 1
  alter @iinjn[acmag] = -1
  ac dec 40 1k 10g
  let vx2 = 0.5*(v(x1p) - v(x1n))
  let ii2 = 0.5*(i(vinjp) - i(vinjn))
  let vx1 = {$plot1}.vx1
  let ii1 = {$plot1}.ii1
  let tl = -1/(1 - 1/(2*(ii1*vx2 - vx1*ii2) + vx1 + ii2))
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  let ugf = -1
  meas ac ugf when tdb=0 fall=1
  let phu = 0
  if ugf > 0
    meas ac phu find tph at=ugf
  end
  let loop_lf_db = tdb[0]
  print loop_lf_db
  if ($held = 1) & (ugf > 0)
    if $phase = 0
      let pm_deg = 180 + phu
      let ugf_int_mhz = ugf/1e6
      print pm_deg ugf_int_mhz
    else
      let pm_hold_deg = 180 + phu
      let ugf_hold_mhz = ugf/1e6
      print pm_hold_deg ugf_hold_mhz
    end
  else
    echo "phase $phase: operating point off its held common modes or no crossover, no margin printed"
  end
end
.endc

.end
