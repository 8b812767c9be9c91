detector_block: det_p - det_n with 3 dBm on rf_out, and with no RF
* 0.9 V from 50 ohm into a 50 ohm load puts 0.45 V on rf_out
Vb vdrv 0 {vdrv}
Vrf src 0 sin(0 0.9 2.44G)
Rs src rf 50
Rl rf 0 50
X1 rf vdrv p n 0 detector
.option method=gear reltol=1e-4
.control
save v(p) v(n)
* no RF: the offset of the two halves as drawn
op
let offset = (v(p) - v(n))*1e3
echo "offset_mv = $&offset"
tran 2p 54.1n 0 4p
* ten RF periods, once the filter has settled
meas tran dp avg v(p) from=50n to=54.0984n
meas tran dn avg v(n) from=50n to=54.0984n
let diff = (dp - dn)*1e3
echo "diff_mv = $&diff"
.endc
.end
