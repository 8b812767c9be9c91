deltae stability, undriven chain kicked at both gates
.include benches/chain_tb.sp

* no drive; a 50 ps, 2 mA kick into both gates at 40 ns
.param kick_ns=40
Ikick_sw 0 xdut.xhalf.sw_gate pulse(0 2m {kick_ns*1n} 10p 10p 50p 1)
Ikick_drv 0 xdut.xhalf.drv_gate pulse(0 2m {kick_ns*1n} 10p 10p 50p 1)

.control
alter @Vin[sin] = [ 0 0 2.44e9 ]
tran 3p 54n 0 3p
meas tran early_max max v(xdut.xhalf.sw_gate) from=40.1n to=42.1n
meas tran early_min min v(xdut.xhalf.sw_gate) from=40.1n to=42.1n
meas tran late_max max v(xdut.xhalf.sw_gate) from=50n to=52n
meas tran late_min min v(xdut.xhalf.sw_gate) from=50n to=52n
let early = early_max - early_min
let late = late_max - late_min
let ring_ratio = late/early
echo "ring_early_v = $&early"
echo "ring_late_v = $&late"
echo "ring_ratio = $&ring_ratio"
.endc
.end
