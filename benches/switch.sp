deltae switch block: in-circuit capacitance against the bank, and conductance
* drain and gate as in the chain at tt: drain vdd +- 0.65 V, gate in
* antiphase 1.4 V about its bias
.param vgate_bias=0.75
Vd d_src 0 dc {vdd} sin({vdd} 0.65 2.44e9)
Rd d_src d 1
Vg g_src 0 dc {vgate_bias} sin({vgate_bias} -1.4 2.44e9)
Rg g_src g 1
X1 d g 0 switch

* the bank at code 8 on its own copy of the drain drive
Vdb db_src 0 dc {vdd} sin({vdd} 0.65 2.44e9)
Rdb db_src db 1
Vtrim_on t_on 0 {vdrv}
Vbank_drv vb 0 {vdrv}
X3 db t_on 0 0 0 vb 0 trim_bank

* DC conductance, same cell
Vdc dd 0 0.05
Vgdc gg 0 0
X2 dd gg 0 switch

.control
tran 1p 8.2n 0 1p
let ph = 2*pi*2.44e9*time
let id = -i(Vd)
let ib = -i(Vdb)
let icos = id*cos(ph)
let ibcos = ib*cos(ph)
meas tran b_cos integ icos from=4.1016n to=8.1984n
meas tran bb_cos integ ibcos from=4.1016n to=8.1984n
let span = 8.1984n - 4.1016n
let c_switch_ff = 1e15*2*b_cos/span/0.65/(2*pi*2.44e9)
let c_bank_ff = 1e15*2*bb_cos/span/0.65/(2*pi*2.44e9)
let share = c_switch_ff/(c_switch_ff + c_bank_ff)
echo "c_incircuit_ff = $&c_switch_ff"
echo "c_bank_code8_ff = $&c_bank_ff"
echo "switch_share = $&share"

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
