model fit: felspar_comp threshold at vcmo, bisection over single-decision runs

@CELLS@

@PARAMS@
.param vdiff = 0
.csparam periodv = {period}
.csparam halfv = {vdd/2}

* supplies and clock
vdda vdda 0 {vdd}
vssa vssa 0 0
vclk clks 0 pulse(0 {vdd} {period/4} 1n 1n {period/2-1n} {period})
rclk clks clk 100
vrst rst 0 0

* differential input around vcmo = vdd/2
vinp inps 0 {vdd/2 + vdiff/2}
vinn inns 0 {vdd/2 - vdiff/2}
rinp inps inp 1k
rinn inns inn 1k

xclkgen clk rst d db p1 p1b p2 p2b p1d p1db p2d p2db ck dp dpb dn dnb rsi rsib vdda vssa felspar_clkgen
xcomp inp inn ck d db dout vdda vssa felspar_comp

* integrator switch loads on the clock lines, decimator flip-flop and wiring on dout
cp1 p1 0 0.4p
cp1b p1b 0 0.2p
cp2 p2 0 0.4p
cp2b p2b 0 0.2p
cp1d p1d 0 0.2p
cp1db p1db 0 0.3p
cp2d p2d 0 0.2p
cp2db p2db 0 0.3p
cdp dp 0 0.15p
cdn dn 0 0.15p
cdpb dpb 0 0.3p
cdnb dnb 0 0.3p
crsi rsi 0 0.15p
crsib rsib 0 0.15p
cdout dout 0 50f

* inputs within a millivolt of the threshold
.options reltol=1e-5

.control
set num_threads=1
save d
let t_read = 0.7*periodv
let t_stop = 0.75*periodv
let low = -0.064
let high = 0.064
let step = 0
while step < 7
  let middle = (low + high)/2
  alterparam vdiff = $&middle
  reset
  tran 0.2n $&t_stop
  let d_read = -1
  meas tran d_read find v(d) at=$&t_read
  if d_read gt halfv
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let threshold_low = low
let threshold_high = high
print threshold_low threshold_high
.endc

.end
