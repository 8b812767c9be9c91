deltae switch block: charge-based share of the drain capacitance, bank Q on the drawn core, conductance
.include cells/switch.spice
.include cells/trim_bank.spice
* The drain peak and the gate's off level follow the chain at tt: the drain
* peaks at 2.4 times vdd at code 0, and the gate swings 0.95 V about a bias
* 0.34 V above the threshold, its lowest point near -0.3 V while the drain
* rises.
.param vpeak={2.4*vdd}
.param vgate_off=-0.3

* switch: drain ramp from 0 V to the peak, gate held at its off level
Vd d 0 pwl(0 0 0.1n 0 0.3n {vpeak})
Vg g 0 {vgate_off}
X1 d g 0 switch

* bank at codes 1 and 8, the same ramp on each drain
Vbank_drv vb 0 {vdrv}
Vtrim_on t_on 0 {vdrv}
Vdb1 db1 0 pwl(0 0 0.1n 0 0.3n {vpeak})
X3 db1 0 0 0 t_on vb 0 trim_bank
Vdb8 db8 0 pwl(0 0 0.1n 0 0.3n {vpeak})
X4 db8 t_on 0 0 0 vb 0 trim_bank

* Q of the switched part at 2.44 GHz, on the drawn core at codes 15 and 0: the switch is held
* off and the driver idles, so the difference between the two drains is the bank's step alone
Vdq15 dq15 0 dc {vdd} ac 1
X5 0 vb 0 0 dq15 t_on t_on t_on t_on vb 0 core
Vdq0 dq0 0 dc {vdd} ac 1
X6 0 vb 0 0 dq0 0 0 0 0 vb 0 core

* DC conductance, same cell
Vdc dd 0 0.05
Vgdc gg 0 0
X2 dd gg 0 switch

.control
* The ramp takes 0.2 ns, about half a period, so the bank's off nodes
* leak no charge through their 50 kohm feeds while it runs.
tran 1p 0.35n 0 1p
meas tran q_drain integ i(Vd) from=0.1n to=0.35n
meas tran q_gate integ i(Vg) from=0.1n to=0.35n
meas tran q_bank1 integ i(Vdb1) from=0.1n to=0.35n
meas tran q_bank8 integ i(Vdb8) from=0.1n to=0.35n
let vpk = v(d)[length(v(d)) - 1]
let c_drain_ff = -1e15*q_drain/vpk
let c_gd_ff = 1e15*q_gate/vpk

* the gate moves 0.95 V in antiphase, so Cgd sees its swing on top of the drain's
let gate_swing = 0.95
let c_switch_ff = c_drain_ff + c_gd_ff*(2*gate_swing)/vpk
let c_bank1_ff = -1e15*q_bank1/vpk
let c_bank8_ff = -1e15*q_bank8/vpk
let share = c_switch_ff/(c_switch_ff + c_bank1_ff)
let share8 = c_switch_ff/(c_switch_ff + c_bank8_ff)
echo "vpeak_v = $&vpk"
echo "c_drain_ff = $&c_drain_ff"
echo "c_gd_ff = $&c_gd_ff"
echo "c_switch_ff = $&c_switch_ff"
echo "c_bank_code1_ff = $&c_bank1_ff"
echo "c_bank_code8_ff = $&c_bank8_ff"
echo "switch_share = $&share"
echo "switch_share_code8 = $&share8"

ac lin 1 2.44e9 2.44e9
let y_step = i(Vdq0) - i(Vdq15)
let bank_q = imag(y_step)/real(y_step)
let c_span_ff = 1e15*imag(y_step)/(2*pi*2.44e9)
echo "bank_q = $&bank_q"
echo "c_bank_span_ff = $&c_span_ff"

dc Vgdc 0 1.6 0.2
let gds_ms = -1000*i(Vdc)/0.05
meas dc g_0p8 find gds_ms at=0.8
meas dc g_1p0 find gds_ms at=1.0
meas dc g_1p2 find gds_ms at=1.2
meas dc g_1p4 find gds_ms at=1.4
echo "g_0p8_ms = $&g_0p8"
echo "g_1p0_ms = $&g_1p0"
echo "g_1p2_ms = $&g_1p2"
echo "g_1p4_ms = $&g_1p4"
.endc
.end
