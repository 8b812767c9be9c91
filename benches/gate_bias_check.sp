gate_bias_check: switch gate bias against its threshold, driver current, RF disturbance
* block supply alone on Vb; the real driver on its own supply Vdd2
Vb vdrv 0 {vdrv}
Vdd2 dd 0 {vdrv}
X1 vdrv sw_gate drv_gate 0 gate_bias
XMD dd drv_gate 0 0 sg13_lv_nmos w=200u l=0.13u ng=100
* threshold: one switch finger at 100 nA x W/L, held at Vds = 0.1 V by a servo on its gate
It 0 dt {100n*5/0.45}
XMT dt vgth 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
Vt01 t01 0 0.1
* Cdt keeps the servo quiet in the transient
Cdt dt 0 1p
Bt vgth 0 V=0.75+0.75*tanh(300*(v(dt)-v(t01)))
* RF onto sw_gate: 0.85 V sine at 2.44 GHz from 50 ohm through 1 pF
Vrf rf 0 sin(0 0.85 2.44G)
Rrf rf rfs 50
Crf rfs sw_gate 1p
* the same with the drawn core's switch gate on the node, source raised to give about 0.85 V
* there; its driver idles with the cascode drain on vdrv and the bank at code 0
X2 vdrv sw_gate2 drv_gate2 0 gate_bias
Xcore 0 vdrv 0 sw_gate2 dsw 0 0 0 0 vdrv 0 core
Vsw dsw 0 {vdd}
Vrf2 rf2 0 sin(0 1.3 2.44G)
Rrf2 rf2 rfs2 50
Crf2 rfs2 sw_gate2 1p
.option method=gear reltol=1e-4
.control
save v(vdrv) v(sw_gate) v(sw_gate2) v(vgth) v(drv_gate) i(Vb) i(Vdd2)
op
let vth = v(vgth)
let vbias = v(sw_gate)
let vdg = v(drv_gate)
let idrv = -i(Vdd2)*1e3
* Vb feeds both gate_bias copies
let iblk = -i(Vb)*1e3/2
let vbias2 = v(sw_gate2)
let vnom = v(vdrv)
* the same process and temperature at both ends of the vdrv range
alter Vb dc = 1.08
alter Vdd2 dc = 1.08
op
let blo = v(sw_gate)
let dlo = -i(Vdd2)*1e3
alter Vb dc = 1.32
alter Vdd2 dc = 1.32
op
let dvb = (v(sw_gate) - op2.blo)*1e3
let dhi = -i(Vdd2)*1e3
alter Vb dc = $&op1.vnom
alter Vdd2 dc = $&op1.vnom
tran 2p 44.1n 0 4p
meas tran vavg avg v(sw_gate) from=40n to=44.0984n
meas tran vmax max v(sw_gate) from=40n to=44.0984n
meas tran vmin min v(sw_gate) from=40n to=44.0984n
meas tran vavg2 avg v(sw_gate2) from=40n to=44.0984n
meas tran vmax2 max v(sw_gate2) from=40n to=44.0984n
meas tran vmin2 min v(sw_gate2) from=40n to=44.0984n
echo "vth_replica = $&op1.vth"
echo "sw_gate_bias = $&op1.vbias"
let err = (op1.vbias - op1.vth)*1e3
echo "bias_minus_vth_mv = $&err"
echo "sw_gate_1v32_minus_1v08_mv = $&op3.dvb"
echo "drv_gate_bias = $&op1.vdg"
echo "driver_ma = $&op1.idrv"
echo "driver_ma_1v08 = $&op2.dlo"
echo "driver_ma_1v32 = $&op3.dhi"
echo "block_ma = $&op1.iblk"
let amp = (vmax - vmin)/2
let shift = (vavg - op1.vbias)*1e3
echo "rf_amp = $&amp"
echo "rf_dc_shift_mv = $&shift"
let amp2 = (vmax2 - vmin2)/2
let shift2 = (vavg2 - op1.vbias2)*1e3
echo "rf_amp_switch = $&amp2"
echo "rf_dc_shift_switch_mv = $&shift2"
let shift2_size = abs(shift2)
echo "rf_shift_switch_mv = $&shift2_size"
.endc
.end
