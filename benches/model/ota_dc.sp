model fit: both OTAs against differential output, outputs forced and the input stepped

@CELLS@

@PARAMS@

vdda_src vdda 0 {vdd}

* ib1, ib2 and vcmo from the bias block, as in the modulator
iref vdda iref 5u
vmode mode 0 {mode*vdd}
xbias iref mode ib1 ib2 vcmo vdda 0 felspar_bias

* hold phase, switches static
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}

* outputs forced to vcmo +/- target/2, sink gates at their value at rest; the input that brings
* the differential output current to zero is the one that holds that output. A bench loop
* around the OTA instead needs gmin stepping at every point of a sweep
vtarget target 0 0
vdiff diff 0 dc 0 ac 1

xota1 inp1 inn1 outp1 outn1 cmc1 vcmo ib1 p1 p1b p2 p2b vdda 0 felspar_ota
binp1 inp1x 0 v = 0.5 + v(diff) / 2
vsense1 inp1x inp1 0
binn1 inn1 0 v = 0.5 - v(diff) / 2
vcmc1 cmc1 0 {cmc1}
bop1 op1 0 v = v(vcmo) + v(target) / 2
bon1 on1 0 v = v(vcmo) - v(target) / 2
vop1 op1 outp1 0
von1 on1 outn1 0

xota2 inp2 inn2 outp2 outn2 cmc2 vcmo ib2 p1 p1b p2 p2b vdda 0 felspar_ota2
binp2 inp2x 0 v = 0.5 + v(diff) / 2
vsense2 inp2x inp2 0
binn2 inn2 0 v = 0.5 - v(diff) / 2
vcmc2 cmc2 0 {cmc2}
bop2 op2 0 v = v(vcmo) + v(target) / 2
bon2 on2 0 v = v(vcmo) - v(target) / 2
vop2 op2 outp2 0
von2 on2 outn2 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdiff -2m 2m 4m vtarget -1.6 1.6 0.08
let iout1 = i(vop1) - i(von1)
let iout2 = i(vop2) - i(von2)
wrdata ota_dc.dat iout1 iout2

* input capacitance a side at rest, outputs held
ac lin 1 1meg 1meg
let c_in1 = abs(imag(i(vsense1))) / (2 * pi * 1e6 * 0.5)
let c_in2 = abs(imag(i(vsense2))) / (2 * pi * 1e6 * 0.5)
print c_in1 c_in2
.endc

.end
