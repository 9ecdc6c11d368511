Felspar-Loop clock generator: non-overlap, delayed-phase margin and supply current

.param period = {1/(1.28e6*(1+3*mode))}

* supplies and inputs
vdda vdda 0 {vdd}
vssa vssa 0 0
vclk clks 0 pulse(0 {vdd} {period/4} 1n 1n {period/2-1n} {period})
rclk clks clk 100
vrst rst 0 0
vd d 0 pulse(0 {vdd} {3*period/8} 1n 1n {period-1n} {2*period})
vdb db 0 pulse({vdd} 0 {3*period/8} 1n 1n {period-1n} {2*period})
vper per 0 {period}

xclkgen clk rst d db p1 p1b p2 p2b p1d p1db p2d p2db ck dp dpb dn dnb rsi rsib vdda vssa felspar_clkgen

* switch gate loads of both integrators and the comparator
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
cck ck 0 30f
crsi rsi 0 0.15p
crsib rsib 0 0.15p

.control
set num_threads=1
let t = @vper[dc]
let vh = @vdda[dc] / 2
let tstop = 5 * t
save p1 p1b p2 p2b p1d p1db p2d p2db dp dpb dn dnb i(vdda)
tran 0.1n $&tstop

* gaps at the clock edges of cycles 2 and 3, complements and dac gates included
let gap = 1
let delay = 1
let k = 2
while k < 4
  let tf = (k + 0.75) * t
  let tr = (k + 1.25) * t
  let tf2 = tf + 0.4 * t
  let tr2 = tr + 0.4 * t
  if k eq 2
    let dx = 1
  else
    let dx = 0
  end

  * phase 1 ends, phase 2 starts
  let e1 = 1
  let e2 = 1
  let e3 = 1
  let e4 = 1
  let s1 = -1
  let s2 = -1
  let s3 = -1
  let s4 = -1
  let s5 = -1
  let s6 = -1
  meas tran e1 when v(p1)=$&vh fall=1 from=$&tf to=$&tf2
  meas tran e2 when v(p1d)=$&vh fall=1 from=$&tf to=$&tf2
  meas tran e3 when v(p1b)=$&vh rise=1 from=$&tf to=$&tf2
  meas tran e4 when v(p1db)=$&vh rise=1 from=$&tf to=$&tf2
  meas tran s1 when v(p2)=$&vh rise=1 from=$&tf to=$&tf2
  meas tran s2 when v(p2d)=$&vh rise=1 from=$&tf to=$&tf2
  meas tran s3 when v(p2b)=$&vh fall=1 from=$&tf to=$&tf2
  meas tran s4 when v(p2db)=$&vh fall=1 from=$&tf to=$&tf2
  if dx = 1
    meas tran s5 when v(dp)=$&vh rise=1 from=$&tf to=$&tf2
    meas tran s6 when v(dpb)=$&vh fall=1 from=$&tf to=$&tf2
  else
    meas tran s5 when v(dn)=$&vh rise=1 from=$&tf to=$&tf2
    meas tran s6 when v(dnb)=$&vh fall=1 from=$&tf to=$&tf2
  end
  let last = e1
  let last = (last + e2 + abs(last - e2)) / 2
  let last = (last + e3 + abs(last - e3)) / 2
  let last = (last + e4 + abs(last - e4)) / 2
  let first = s1
  let first = (first + s2 - abs(first - s2)) / 2
  let first = (first + s3 - abs(first - s3)) / 2
  let first = (first + s4 - abs(first - s4)) / 2
  let first = (first + s5 - abs(first - s5)) / 2
  let first = (first + s6 - abs(first - s6)) / 2
  let gap = (gap + first - last - abs(gap - first + last)) / 2
  let delay = (delay + e2 - e1 - abs(delay - e2 + e1)) / 2

  * phase 2 ends, phase 1 starts
  let e1 = 1
  let e2 = 1
  let e3 = 1
  let e4 = 1
  let e5 = 1
  let e6 = 1
  let s1 = -1
  let s2 = -1
  let s3 = -1
  let s4 = -1
  meas tran e1 when v(p2)=$&vh fall=1 from=$&tr to=$&tr2
  meas tran e2 when v(p2d)=$&vh fall=1 from=$&tr to=$&tr2
  meas tran e3 when v(p2b)=$&vh rise=1 from=$&tr to=$&tr2
  meas tran e4 when v(p2db)=$&vh rise=1 from=$&tr to=$&tr2
  if dx = 1
    meas tran e5 when v(dp)=$&vh fall=1 from=$&tr to=$&tr2
    meas tran e6 when v(dpb)=$&vh rise=1 from=$&tr to=$&tr2
  else
    meas tran e5 when v(dn)=$&vh fall=1 from=$&tr to=$&tr2
    meas tran e6 when v(dnb)=$&vh rise=1 from=$&tr to=$&tr2
  end
  meas tran s1 when v(p1)=$&vh rise=1 from=$&tr to=$&tr2
  meas tran s2 when v(p1d)=$&vh rise=1 from=$&tr to=$&tr2
  meas tran s3 when v(p1b)=$&vh fall=1 from=$&tr to=$&tr2
  meas tran s4 when v(p1db)=$&vh fall=1 from=$&tr to=$&tr2
  let last = e1
  let last = (last + e2 + abs(last - e2)) / 2
  let last = (last + e3 + abs(last - e3)) / 2
  let last = (last + e4 + abs(last - e4)) / 2
  let last = (last + e5 + abs(last - e5)) / 2
  let last = (last + e6 + abs(last - e6)) / 2
  let first = s1
  let first = (first + s2 - abs(first - s2)) / 2
  let first = (first + s3 - abs(first - s3)) / 2
  let first = (first + s4 - abs(first - s4)) / 2
  let gap = (gap + first - last - abs(gap - first + last)) / 2
  let delay = (delay + e2 - e1 - abs(delay - e2 + e1)) / 2
  let k = k + 1
end

* supply over two whole clocks
let ta = 2.25 * t
let tb = 4.25 * t
meas tran iavg avg i(vdda) from=$&ta to=$&tb

let nonoverlap_ns = gap * 1e9
let delay_ns = delay * 1e9
let idd_ua = -iavg * 1e6
print nonoverlap_ns delay_ns idd_ua
.endc
.end
