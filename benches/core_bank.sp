deltae core: drain capacitance per code, and the step at the bank's major carry
* switch off, driver idle; the drain held at vdd with a small AC drive
Vdrv vdrv 0 {vdrv}
Von on 0 {vdrv}

Vd0 d0 0 dc {vdd} ac 1
X0 0 vdrv 0 0 d0 0 0 0 0 vdrv 0 core
Vd7 d7 0 dc {vdd} ac 1
X7 0 vdrv 0 0 d7 0 on on on vdrv 0 core
Vd8 d8 0 dc {vdd} ac 1
X8 0 vdrv 0 0 d8 on 0 0 0 vdrv 0 core
Vd15 d15 0 dc {vdd} ac 1
X15 0 vdrv 0 0 d15 on on on on vdrv 0 core

.control
ac lin 1 2.44e9 2.44e9
let w = 2*pi*2.44e9
let c0 = -1e15*imag(i(Vd0))/w
let c7 = -1e15*imag(i(Vd7))/w
let c8 = -1e15*imag(i(Vd8))/w
let c15 = -1e15*imag(i(Vd15))/w
let lsb = (c15 - c0)/15
let msb_step = (c8 - c7)/lsb
echo "c_code0_ff = $&c0"
echo "c_code15_ff = $&c15"
echo "lsb_ff = $&lsb"
echo "msb_step_lsb = $&msb_step"
.endc
.end
