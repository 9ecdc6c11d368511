felspar_ota phase margin, integrating and hold phases, cmfb held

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

* clock pins held in one phase: hold = 0 is p2 (integrating), hold = 1 is p1 (hold)
.param hold=0
vp1 p1 0 {hold*vdd}
vp1b p1b 0 {(1-hold)*vdd}
vp2 p2 0 {(1-hold)*vdd}
vp2b p2b 0 {hold*vdd}

* the ota, its outputs broken for the loop gain
xota sumn sump outp outn cmc vcmo ib p1 p1b p2 p2b vdda vssa felspar_ota
vinjp x1p outp dc 0 ac 0
vinjn x1n outn dc 0 ac 0
iinjp 0 x1p dc 0 ac 0
iinjn 0 x1n dc 0 ac 0

* first integrator, p side: ci1 of 40 units, cs1 of 10 units
xcip1 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip2 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip3 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip4 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip5 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip6 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip7 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip8 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip9 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip10 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip11 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip12 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip13 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip14 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip15 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip16 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip17 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip18 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip19 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip20 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip21 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip22 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip23 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip24 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip25 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip26 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip27 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip28 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip29 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip30 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip31 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip32 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip33 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip34 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip35 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip36 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip37 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip38 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip39 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip40 sump x1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsp1 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsp2 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsp3 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsp4 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsp5 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsp6 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsp7 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsp8 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsp9 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsp10 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xst2pn cstp p2 sump vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xst2pp cstp p2b sump vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xst1pn cstp p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xst1pp cstp p1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsinpn csbp p1 inp vssa sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xsinpp csbp p1b inp vdda sky130_fd_pr__pfet_01v8_lvt w=10.5 l=0.35 ad=3.045 as=3.045 pd=21.58 ps=21.58
xsrp csbp p2 vrefn vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* summing-node wiring, g1 output plate and reset switch junctions
cw_sump sump vssa 30f
* next stage: cs2 of 5 units samples x1p in p1
xclp1 c2tp c2bp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xclp2 c2tp c2bp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xclp3 c2tp c2bp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xclp4 c2tp c2bp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xclp5 c2tp c2bp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsl1pn x1p p1 c2bp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsl1pp x1p p1b c2bp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl2pn c2tp p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsl2pp c2tp p1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* in p2 the top plate sits at the second summing node, near vcm
xsl3pn c2tp p2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsl3pp c2tp p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wiring and the metal3 bottom plates of ci1
cw_x1p x1p vssa 150f

* first integrator, n side: ci1 of 40 units, cs1 of 10 units
xcin1 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin2 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin3 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin4 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin5 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin6 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin7 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin8 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin9 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin10 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin11 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin12 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin13 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin14 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin15 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin16 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin17 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin18 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin19 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin20 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin21 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin22 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin23 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin24 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin25 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin26 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin27 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin28 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin29 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin30 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin31 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin32 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin33 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin34 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin35 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin36 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin37 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin38 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin39 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin40 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn1 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn2 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn3 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn4 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn5 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn6 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn7 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn8 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn9 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn10 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xst2nn cstn p2 sumn vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xst2np cstn p2b sumn vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xst1nn cstn p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xst1np cstn p1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsinnn csbn p1 inn vssa sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xsinnp csbn p1b inn vdda sky130_fd_pr__pfet_01v8_lvt w=10.5 l=0.35 ad=3.045 as=3.045 pd=21.58 ps=21.58
xsrn csbn p2b vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=35 l=0.35 ad=10.15 as=10.15 pd=70.58 ps=70.58
* summing-node wiring, g1 output plate and reset switch junctions
cw_sumn sumn vssa 30f
* next stage: cs2 of 5 units samples x1n in p1
xcln1 c2tn c2bn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcln2 c2tn c2bn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcln3 c2tn c2bn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcln4 c2tn c2bn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcln5 c2tn c2bn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsl1nn x1n p1 c2bn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsl1np x1n p1b c2bn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl2nn c2tn p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsl2np c2tn p1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* in p2 the top plate sits at the second summing node, near vcm
xsl3nn c2tn p2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsl3np c2tn p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wiring and the metal3 bottom plates of ci1
cw_x1n x1n vssa 150f

xsl4n c2bp p2 c2bn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsl4p c2bp p2b c2bn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sump, sumn and cmc touch only capacitors, gates and switches in the held states, so
* each is held through 1 GOhm at the level the switched circuit keeps it at: the summing
* nodes at vcm with x1 near zero, cmc where the reference capacitors leave vcmo - cmref
* across the sense capacitors. The holders are six decades below the crossover.
.param rhold=1e9
ehp hp 0 vol='v(vcm) + 0.5*(v(x1p) - v(x1n))'
ehn hn 0 vol='v(vcm) - 0.5*(v(x1p) - v(x1n))'
rhp hp sump {rhold}
rhn hn sumn {rhold}
ehc hc 0 vol='0.5*(v(x1p) + v(x1n)) - v(vcmo) + v(xota.cmref)'
rhc hc cmc {rhold}
.option gmin=1e-15

.control
set num_threads=1
save all

* integrating phase
op
let cm_in_int = 1000*abs(0.5*(v(sump) + v(sumn)) - v(vcm))
let cm_out_int = 1000*abs(0.5*(v(x1p) + v(x1n)) - v(vcmo))
let cm_in_error_mv = cm_in_int
let cm_out_error_mv = cm_out_int
print cm_in_error_mv cm_out_error_mv
set held = 0
if (cm_in_int < 20) & (cm_out_int < 20)
  set held = 1
end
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
* loop gain by the method of Tian, positive at low frequency
let tl = -1/(1 - 1/(2*(ii1*vx2 - vx1*ii2) + vx1 + ii2))
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let ugf = -1
meas ac ugf when tdb=0 fall=1
let phu = 0
if ugf > 0
  meas ac phu find tph at=ugf
end
let loop_int_lf_db = tdb[0]
print loop_int_lf_db
if ($held = 1) & (ugf > 0)
  let pm_deg = 180 + phu
  let ugf_int_mhz = ugf/1e6
  print pm_deg ugf_int_mhz
else
  echo "integrating phase: operating point off its held common modes or no crossover, no margin printed"
end

* hold phase
alterparam hold=1
reset
op
let cm_in_hold = 1000*abs(0.5*(v(sump) + v(sumn)) - v(vcm))
let cm_out_hold = 1000*abs(0.5*(v(x1p) + v(x1n)) - v(vcmo))
let cm_in_error_mv = cm_in_hold
let cm_out_error_mv = cm_out_hold
print cm_in_error_mv cm_out_error_mv
set held = 0
if (cm_in_hold < 20) & (cm_out_hold < 20)
  set held = 1
end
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
* loop gain by the method of Tian, positive at low frequency
let tl = -1/(1 - 1/(2*(ii1*vx2 - vx1*ii2) + vx1 + ii2))
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let ugf = -1
meas ac ugf when tdb=0 fall=1
let phu = 0
if ugf > 0
  meas ac phu find tph at=ugf
end
let loop_hold_lf_db = tdb[0]
print loop_hold_lf_db
if ($held = 1) & (ugf > 0)
  let pm_hold_deg = 180 + phu
  let ugf_hold_mhz = ugf/1e6
  print pm_hold_deg ugf_hold_mhz
else
  echo "hold phase: operating point off its held common modes or no crossover, no margin printed"
end
.endc

.end
