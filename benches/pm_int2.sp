pm_int2 felspar_ota2 loop gain in the integrating and hold phases

.param fs = {1.28e6*(1+3*mode)}
.param ibias = {1.25u+3.75u*mode}

* supplies and references
vdd vdda 0 {vdd}
vref_cm vcm_src 0 0.5
rcm vcm_src vcm 10
ccm vcm 0 100n
* vcmo behind an estimate of the bias divider output resistance
vref_cmo vcmo_src 0 {vdd/2}
rcmo vcmo_src vcmo 20k
vperiod period 0 {1/fs}

* one side of the second integrator around the ota, kit copies of its switches and capacitors
* out also carries the comparator gate, the g1 input plate, ci2 bottom plates and 40 fF of wiring
.subckt int2_side out sum vcm p1 p1b p2 rst vdda vssa
xci1 sum out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2 sum out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci3 sum out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci4 sum out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci5 sum out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci6 sum out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci7 sum out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci8 sum out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs1 top vcm sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs2 top vcm sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs3 top vcm sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs4 top vcm sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs5 top vcm sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs6 top vcm sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xtop_sum sum p2 top vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop_cm top p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst_sum sum rst vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtin_n out p1 tin vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtin_p out p1b tin vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xca tmid tin sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xtmid tmid p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcomp_gate vssa out vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_out out vssa 48f
cw_sum sum vssa 10f
cw_tin tin vssa 1f
.ends int2_side

* clocked loop, run first to find the held voltages
vp1 tp1 0 pulse(0 {vdd} 1n 0.5n 0.5n {0.5/fs-4n} {1/fs})
vp1b tp1b 0 pulse({vdd} 0 1n 0.5n 0.5n {0.5/fs-4n} {1/fs})
vp2 tp2 0 pulse(0 {vdd} {0.5/fs+1n} 0.5n 0.5n {0.5/fs-4n} {1/fs})
vp2b tp2b 0 pulse({vdd} 0 {0.5/fs+1n} 0.5n 0.5n {0.5/fs-4n} {1/fs})
vrst trst 0 pwl(0 {vdd} {4/fs} {vdd} {4/fs+1n} 0)
vrstb trstb 0 pwl(0 0 {4/fs} 0 {4/fs+1n} {vdd})
itib tib 0 {ibias}
xtr tsn tsp toutp toutn tcmc vcmo tib tp1 tp1b tp2 tp2b vdda 0 felspar_ota2
xtside_p toutp tsp vcm tp1 tp1b tp2 trst vdda 0 int2_side
xtside_n toutn tsn vcm tp1 tp1b tp2 trst vdda 0 int2_side
xtrst_n toutp trst toutn 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrst_p toutp trstb toutn vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
* cmc starts from 0.8 V, and the 1 TOhm path is negligible over the run
rtcmc tcmc tcmc_start 1T
vtcmc tcmc_start 0 0.8

* integrating phase (p2 on)
* the loop is broken at the ota inputs, which the injection sources hold at the summing-node voltage
* the replica ota gives the summing nodes their true input load
iaib aib 0 {ibias}
xa agp agn aoutp aoutn acmc vcmo aib 0 vdda vdda 0 vdda 0 felspar_ota2
xaside_p aoutp asp vcm 0 vdda vdda 0 vdda 0 int2_side
xaside_n aoutn asn vcm 0 vdda vdda 0 vdda 0 int2_side
xarst_n aoutp 0 aoutn 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xarst_p aoutp vdda aoutn vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
iarib arib 0 {ibias}
xar asn asp arp arn arcmc vcmo arib 0 vdda vdda 0 vdda 0 felspar_ota2
vainjp agp 0 dc 0.5 ac 0.5
vainjn agn 0 dc 0.5 ac 0.5 180

* hold phase (p1 on)
ihib hib 0 {ibias}
xh hgp hgn houtp houtn hcmc vcmo hib vdda 0 0 vdda vdda 0 felspar_ota2
xhside_p houtp hsp vcm vdda 0 0 0 vdda 0 int2_side
xhside_n houtn hsn vcm vdda 0 0 0 vdda 0 int2_side
xhrst_n houtp 0 houtn 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhrst_p houtp vdda houtn vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
ihrib hrib 0 {ibias}
xhr hsn hsp hrp hrn hrcmc vcmo hrib vdda 0 0 vdda vdda 0 felspar_ota2
vhinjp hgp 0 dc 0.5 ac 0.5
vhinjn hgn 0 dc 0.5 ac 0.5 180

* summing nodes and cmc touch only capacitors and off switches here, so the operating point
* holds them at the voltages that the clocked run leaves
* the holds are 1 GOhm, not 1 TOhm, because at ff and 85 C the off switches and junctions pass a few pA
rasp asp asum 1G
rasn asn asum 1G
vasum asum 0 0.5
racmc acmc acmc_hold 1G
rarcmc arcmc acmc_hold 1G
vacmc acmc_hold 0 0.8
rhsp hsp hsum 1G
rhsn hsn hsum 1G
vhsum hsum 0 0.5
rhcmc hcmc hcmc_hold 1G
rhrcmc hrcmc hcmc_hold 1G
vhcmc hcmc_hold 0 0.8

.control
set num_threads=1

* clocked run, 4 periods in reset and 36 free
op
let tper = v(period)
let tstop = 40*tper
* a 100th of a clock gave the margins of a 400th within 0.001 deg at tt in half the CPU time
let tmax = tper/100
tran $&tmax $&tstop 0 $&tmax
let tper = v(period)[0]
let t_p2 = 40*tper - 4e-9
let t_p1 = 39.5*tper - 4e-9
let sum_p2 = -1
let cmc_p2 = -1
let sum_p1 = -1
let cmc_p1 = -1
meas tran sum_p2 find v(tsp) at=$&t_p2
meas tran sum_p2n find v(tsn) at=$&t_p2
meas tran cmc_p2 find v(tcmc) at=$&t_p2
meas tran sum_p1 find v(tsp) at=$&t_p1
meas tran sum_p1n find v(tsn) at=$&t_p1
meas tran cmc_p1 find v(tcmc) at=$&t_p1
meas tran outp_p2 find v(toutp) at=$&t_p2
meas tran outn_p2 find v(toutn) at=$&t_p2
meas tran outp_p1 find v(toutp) at=$&t_p1
meas tran outn_p1 find v(toutn) at=$&t_p1
let sum_p2 = (sum_p2 + sum_p2n)/2
let sum_p1 = (sum_p1 + sum_p1n)/2
let out_p2_mv = 500*(outp_p2 + outn_p2)
let out_p1_mv = 500*(outp_p1 + outn_p1)
let cmc_p2_mv = 1000*cmc_p2
let cmc_p1_mv = 1000*cmc_p1
set out_a = "$&out_p2_mv"
set out_h = "$&out_p1_mv"
set cmc_a = "$&cmc_p2_mv"
set cmc_h = "$&cmc_p1_mv"

* held state
alter vasum dc = sum_p2
alter vainjp dc = sum_p2
alter vainjn dc = sum_p2
alter vhsum dc = sum_p1
alter vhinjp dc = sum_p1
alter vhinjn dc = sum_p1

* cmc sets the output common mode with a gain near 1000, so the held value is found by bisection
* within 30 mV of the clocked one, aiming at the output common mode of the clocked run
set lo_a = -30
set hi_a = 30
set lo_h = -30
set hi_h = 30
repeat 24
  let mid_a = ($lo_a + $hi_a)/2
  let mid_h = ($lo_h + $hi_h)/2
  set m_a = "$&mid_a"
  set m_h = "$&mid_h"
  alter vacmc dc = ($cmc_a + mid_a)/1000
  alter vhcmc dc = ($cmc_h + mid_h)/1000
  op
  if 500*(v(aoutp) + v(aoutn)) > $out_a
    set lo_a = $m_a
  else
    set hi_a = $m_a
  end
  if 500*(v(houtp) + v(houtn)) > $out_h
    set lo_h = $m_h
  else
    set hi_h = $m_h
  end
end
let cm_in_a = abs((v(asp)+v(asn))/2 - v(vcm))
let cm_in_h = abs((v(hsp)+v(hsn))/2 - v(vcm))
let cm_out_a = abs((v(aoutp)+v(aoutn))/2 - v(vcmo))
let cm_out_h = abs((v(houtp)+v(houtn))/2 - v(vcmo))
let cm_in_error_mv = 1000*max(cm_in_a, cm_in_h)
let cm_out_error_mv = 1000*max(cm_out_a, cm_out_h)
print cm_in_error_mv cm_out_error_mv
let cmc_held = v(acmc)
let cmc_hold_held = v(hcmc)
print cmc_held cmc_hold_held
set cm_in = "$&cm_in_error_mv"
set cm_out = "$&cm_out_error_mv"

* loop gain
ac dec 40 1k 10G
let ta = (v(asp)-v(asn))/(v(agp)-v(agn))
let th = (v(hsp)-v(hsn))/(v(hgp)-v(hgn))
let ta_db = db(ta)
let th_db = db(th)
let ta_ph = 180/pi*cph(ta)
let th_ph = 180/pi*cph(th)
let fu = -1
let fu_hold = -1
meas ac fu when ta_db=0 fall=1
meas ac fu_hold when th_db=0 fall=1
let ph_u = 0
let ph_u_hold = 0
if fu > 0
  meas ac ph_u find ta_ph at=$&fu
end
if fu_hold > 0
  meas ac ph_u_hold find th_ph at=$&fu_hold
end
let cm_in_error_mv = $cm_in
let cm_out_error_mv = $cm_out
let gain_db = ta_db[0]
let gain_hold_db = th_db[0]

if cm_in_error_mv < 20 & cm_out_error_mv < 20 & fu > 0 & fu_hold > 0
  let pm_deg = 180 + ph_u
  let pm_hold_deg = 180 + ph_u_hold
  let ugf_mhz = fu/1e6
  let ugf_hold_mhz = fu_hold/1e6
  print pm_deg pm_hold_deg ugf_mhz ugf_hold_mhz gain_db gain_hold_db
else
  echo "no phase margin: held common mode off by more than 20 mV, or no unity crossing"
end
.endc
.end
