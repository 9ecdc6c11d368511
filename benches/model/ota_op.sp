model fit: both OTAs at rest in a bench loop, their sink gate voltage, input-referred noise, and one capacitor unit of each size

@CELLS@

@PARAMS@
.csparam fstartv = {fstart}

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

* each OTA held at zero output by a bench loop of gain 50 and a servo on its sink gates;
* vin adds at the input for the noise analysis
vin1 in1 0 dc 0 ac 1
vin2 in2 0 dc 0 ac 1

xota1 inp1 inn1 outp1 outn1 cmc1 vcmo ib1 p1 p1b p2 p2b vdda 0 felspar_ota
bvid1 vid1 0 v = min(max(-50 * (v(outp1) - v(outn1)), -0.1), 0.1)
binp1 inp1 0 v = 0.5 + (v(vid1) + v(in1)) / 2
binn1 inn1 0 v = 0.5 - (v(vid1) + v(in1)) / 2
bservo1 cmc1 0 v = min(max(0.6 + 100 * ((v(outp1) + v(outn1)) / 2 - v(vcmo)), 0.2), 1.2)
cloadp1 outp1 0 0.25p
cloadn1 outn1 0 0.25p

xota2 inp2 inn2 outp2 outn2 cmc2 vcmo ib2 p1 p1b p2 p2b vdda 0 felspar_ota2
bvid2 vid2 0 v = min(max(-50 * (v(outp2) - v(outn2)), -0.1), 0.1)
binp2 inp2 0 v = 0.5 + (v(vid2) + v(in2)) / 2
binn2 inn2 0 v = 0.5 - (v(vid2) + v(in2)) / 2
bservo2 cmc2 0 v = min(max(0.6 + 100 * ((v(outp2) + v(outn2)) / 2 - v(vcmo)), 0.2), 1.2)
cloadp2 outp2 0 0.1p
cloadn2 outn2 0 0.1p

* one capacitor unit of each size, read from its current at 1 MHz
vunit10 unit10 0 dc 0 ac 1
xunit10 unit10 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vunit5 unit5 0 dc 0 ac 1
xunit5 unit5 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* KLU breaks .noise
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let cmc1 = v(cmc1)
let cmc2 = v(cmc2)
let vid1 = v(vid1)
let vid2 = v(vid2)
print cmc1 cmc2 vid1 vid2

ac lin 1 1meg 1meg
let c_unit10 = abs(imag(i(vunit10))) / (2 * pi * 1e6)
let c_unit5 = abs(imag(i(vunit5))) / (2 * pi * 1e6)
print c_unit10 c_unit5

noise v(outp1, outn1) vin1 dec 20 $&fstartv 20meg
setplot noise1
wrdata ota1_noise.dat inoise_spectrum
noise v(outp2, outn2) vin2 dec 20 $&fstartv 20meg
setplot noise3
wrdata ota2_noise.dat inoise_spectrum
.endc

.end
