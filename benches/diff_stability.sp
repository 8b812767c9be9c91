deltae_diff stability, undriven pair kicked at every gate
.include benches/diff_chain_tb.sp

* no drive; a 50 ps, 2 mA kick into both gates of both halves at 40 ns
.param kick_ns=40
Ikick_sw_a 0 xdut.xa.sw_gate pulse(0 2m {kick_ns*1n} 10p 10p 50p 1)
Ikick_drv_a 0 xdut.xa.drv_gate pulse(0 2m {kick_ns*1n} 10p 10p 50p 1)
Ikick_sw_b 0 xdut.xb.sw_gate pulse(0 2m {kick_ns*1n} 10p 10p 50p 1)
Ikick_drv_b 0 xdut.xb.drv_gate pulse(0 2m {kick_ns*1n} 10p 10p 50p 1)

.control
save xdut.xa.sw_gate xdut.xb.sw_gate
alter @Vin[sin] = [ 0 0 2.44e9 ]
tran 3p 54n 0 3p
meas tran early_max_a max v(xdut.xa.sw_gate) from=40.1n to=42.1n
meas tran early_min_a min v(xdut.xa.sw_gate) from=40.1n to=42.1n
meas tran late_max_a max v(xdut.xa.sw_gate) from=50n to=52n
meas tran late_min_a min v(xdut.xa.sw_gate) from=50n to=52n
meas tran early_max_b max v(xdut.xb.sw_gate) from=40.1n to=42.1n
meas tran early_min_b min v(xdut.xb.sw_gate) from=40.1n to=42.1n
meas tran late_max_b max v(xdut.xb.sw_gate) from=50n to=52n
meas tran late_min_b min v(xdut.xb.sw_gate) from=50n to=52n
let ratio_a = (late_max_a - late_min_a)/(early_max_a - early_min_a)
let ratio_b = (late_max_b - late_min_b)/(early_max_b - early_min_b)
let ring_ratio = max(ratio_a, ratio_b)
echo "ring_ratio_a = $&ratio_a"
echo "ring_ratio_b = $&ratio_b"
echo "ring_ratio = $&ring_ratio"
.endc
.end
