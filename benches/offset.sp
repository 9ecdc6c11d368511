felspar_ota input offset, cmfb held

* supplies, references and bias
vdda vdda 0 {vdd}
vssa vssa 0 0
vvcm vcmsrc 0 0.5
rvcm vcmsrc vcm 10
cvcm vcm 0 100n
* vcmo from the divider of the bias block, 51 kOhm with its 3.3 pF bypass
vvcmo vcmosrc 0 {vdd/2}
rvcmo vcmosrc vcmo 51k
cvcmo vcmo 0 3.3p
iref vdda ibref {mode > 0.5 ? 10u : 2.5u}
xmref ibref ibref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib ib ibref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.param mode=1

* clock pins held in p2
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

xota inp inn outp outn cmc vcmo ib p1 p1b p2 p2b vdda vssa felspar_ota
cw_outp outp vssa 2p
cw_outn outn vssa 2p

* a dc loop of gain 100 nulls the differential output around vcm, so inp - inn is the offset
einp inp 0 vol='v(vcm) - 50*(v(outp) - v(outn))'
einn inn 0 vol='v(vcm) + 50*(v(outp) - v(outn))'

* cmc touches only capacitors, gates and switches, so it is held through 1 GOhm where the
* reference capacitors leave vcmo - cmref across the sense capacitors
ehc hc 0 vol='0.5*(v(outp) + v(outn)) - v(vcmo) + v(xota.cmref)'
rhc hc cmc 1e9
.option gmin=1e-15

.control
set num_threads=1
op
let cm_in_error_mv = 1000*abs(0.5*(v(inp) + v(inn)) - v(vcm))
let cm_out_error_mv = 1000*abs(0.5*(v(outp) + v(outn)) - v(vcmo))
print cm_in_error_mv cm_out_error_mv
if (cm_in_error_mv < 20) & (cm_out_error_mv < 20)
  let offset_mv = 1000*(v(inp) - v(inn))
  print offset_mv
else
  echo "operating point off its held common modes, no offset printed"
end
.endc

.end
