detector_check: det_p - det_n against rf_out amplitude, power drawn from rf_out
* seven detectors, each on its own ideal sine with a 50 ohm load; Vm* measure the tap current
Vb vdrv 0 {vdrv}
* the detector has no vdd pin; this source only carries the corner's class-E supply
Vdd vdd 0 {vdd}
V1 r1 0 sin(0 0.1 2.44G)
V2 r2 0 sin(0 0.2 2.44G)
V3 r3 0 sin(0 0.3 2.44G)
V4 r4 0 sin(0 0.4 2.44G)
V5 r5 0 sin(0 0.5 2.44G)
V6 r6 0 sin(0 0.6 2.44G)
V7 r7 0 sin(0 0.7 2.44G)
R1 r1 0 50
R2 r2 0 50
R3 r3 0 50
R4 r4 0 50
R5 r5 0 50
R6 r6 0 50
R7 r7 0 50
Vm1 r1 o1 0
Vm2 r2 o2 0
Vm3 r3 o3 0
Vm4 r4 o4 0
Vm5 r5 o5 0
Vm6 r6 o6 0
Vm7 r7 o7 0
X1 o1 vdrv p1 n1 0 detector
X2 o2 vdrv p2 n2 0 detector
X3 o3 vdrv p3 n3 0 detector
X4 o4 vdrv p4 n4 0 detector
X5 o5 vdrv p5 n5 0 detector
X6 o6 vdrv p6 n6 0 detector
X7 o7 vdrv p7 n7 0 detector
.option method=gear reltol=1e-4
.control
save v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) i(Vm1) i(Vm2) i(Vm3) i(Vm4) i(Vm5) i(Vm6) i(Vm7)
+ v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) i(Vb)
op
let idet = -i(Vb)/7*1e3
echo "detector_ma = $&idet"
tran 2p 60.1n 0 4p
let last = 0
let mono = 1
foreach k 1 2 3 4 5 6 7
  meas tran dpa avg v(p$k) from=40n to=44.0984n
  meas tran dna avg v(n$k) from=40n to=44.0984n
  meas tran dpl avg v(p$k) from=50n to=54.0984n
  meas tran pmx max v(p$k) from=40n to=44.0984n
  meas tran pmn min v(p$k) from=40n to=44.0984n
  let pw = v(r$k)*i(Vm$k)
  meas tran pdr avg pw from=40n to=44.0984n
  let d = (dpa - dna)*1e3
  let st = (dpl - dpa)*1e3
  let rip = (pmx - pmn)*1e3
  let puw = pdr*1e6
  let pct = pdr/(($k*0.1)^2/100)*100
  if d le last
    let mono = 0
  end
  let last = d
  echo "diff_mv_a0p$k = $&d"
  echo "ripple_mv_a0p$k = $&rip"
  echo "settle_mv_a0p$k = $&st"
  echo "power_uw_a0p$k = $&puw"
  echo "load_pct_a0p$k = $&pct"
  if $k eq 4
    let d4 = d
  end
  if $k eq 6
    let d6 = d
  end
end
let span = d6 - d4
echo "diff_0p6_minus_0p4_mv = $&span"
echo "monotonic = $&mono"
* settling at 0.5 V: time for det_p to come within 1 % of its final rise
meas tran p5f avg v(p5) from=50n to=54.0984n
meas tran n5f avg v(n5) from=50n to=54.0984n
let l99 = n5f + 0.99*(p5f - n5f)
meas tran t99 when v(p5)=$&l99 cross=1
let t99ns = t99*1e9
echo "settle_99pct_ns_a0p5 = $&t99ns"
.endc
.end
