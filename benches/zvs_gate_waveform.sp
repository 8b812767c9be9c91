deltae core with an ideal switch-gate source in place of the drive network, code 8
.include cells/coil.spice
.include cells/deltae.spice
.options method=gear reltol=1e-4

* The drive network, the driver's feed and the gate bias are left out. The
* driver stays in the core but is held off (gate at vss, drain at vdrv), so
* only the ideal source reaches the switch gate. The drain, the load network,
* the bank, the detector and the supply decoupling are those of deltae.
.subckt ideal_gate_half gate_src drain vdd vdrv trim3 trim2 trim1 trim0 vss lf=5.5n
Rgate gate_src sw_gate 2
Rdrv_gate drv_gate vss 1
Rdrv_drain vdrv drv_drain 10
Rdrv_out drv_out vss 1meg
Xcore drv_gate drv_drain drv_out sw_gate drain trim3 trim2 trim1 trim0 vdrv vss core
Xfeed vdd drain dc_feed lf={lf}
.ends ideal_gate_half

.subckt ideal_gate_stage gate_src rf_out vdd vdrv trim3 trim2 trim1 trim0 det_p det_n vss
Xhalf gate_src drain vdd vdrv trim3 trim2 trim1 trim0 vss ideal_gate_half
Xload drain rf_out vss load_network
Xdet rf_out vdrv det_p det_n vss detector

* supply decoupling as in cells/deltae.spice
XCvdd_rf1 vdd vss cap_cmim w=70u l=70u
XCvdd_rf2 vdd vss cap_cmim w=70u l=70u
XRvdd_damp vdd vdd_damp vss rppd w=40u l=0.5u b=0
XCvdd_d1 vdd_damp vss cap_cmim w=70u l=70u
XCvdd_d2 vdd_damp vss cap_cmim w=70u l=70u
XCvdd_d3 vdd_damp vss cap_cmim w=70u l=70u
XCvdrv_rf1 vdrv vss cap_cmim w=70u l=70u
XRvdrv_damp vdrv vdrv_damp vss rppd w=40u l=0.5u b=0
XCvdrv_d1 vdrv_damp vss cap_cmim w=70u l=70u
XCvdrv_d2 vdrv_damp vss cap_cmim w=70u l=70u
.ends ideal_gate_stage

* gate waveform: the chain's switch-gate mean and swing at tt, code 8.
* Each harmonic is given as a ratio to the fundamental and a phase in degrees
* against sin(k wt), so h3_ratio=1/6 at phase 0 flattens the top and the
* bottom.
.param vg_bias=1.00757 vg_amp=0.91317
.param h2_ratio=0 h2_phase=0 h3_ratio=0 h3_phase=0

* supplies through 1 nH and 0.1 ohm of bonding
Vdd vdd_src 0 {vdd}
Ldd vdd_src vdd_bond 1n
Rdd vdd_bond vdd 0.1
Vdrv vdrv_src 0 {vdrv}
Ldrv vdrv_src vdrv_bond 1n
Rdrv vdrv_bond vdrv 0.1

* trim pins through 1 kohm, code 8
Vt3 t3_src 0 {vdrv}
Vt2 t2_src 0 0
Vt1 t1_src 0 0
Vt0 t0_src 0 0
Rt3 t3_src trim3 1k
Rt2 t2_src trim2 1k
Rt1 t1_src trim1 1k
Rt0 t0_src trim0 1k

* ideal gate source
Vgate gate_h1 0 dc {vg_bias} sin({vg_bias} {vg_amp} 2.44e9)
Vgate2 gate_h2 gate_h1 dc 0 sin(0 {vg_amp*h2_ratio} 4.88e9 0 0 {h2_phase})
Vgate3 gate_src gate_h2 dc 0 sin(0 {vg_amp*h3_ratio} 7.32e9 0 0 {h3_phase})

Xdut gate_src rf_out vdd vdrv trim3 trim2 trim1 trim0 det_p det_n 0 ideal_gate_stage

Cpad_out rf_out 0 50f
Rload rf_out 0 50

* one bank unit alone, charged at 0.5 V/ns, gives the unit capacitance
Vunit unit 0 pwl(0 0 2n 1)
XCunit unit 0 cap_cmim w=6.2u l=6.2u

* switch threshold replica, as in the chain: one finger at 100 nA x W/L and 0.1 V
Vrep_d rep_d 0 0.1
Vrep_g rep_g 0 0.6
XMrep rep_d rep_g 0 0 sg13_hv_nmos w=5u l=0.45u ng=1

.control
save rf_out vdd_src vdd#branch vunit#branch vrep_d#branch
save xdut.drain xdut.xhalf.sw_gate xdut.xload.xlo.mid xdut.xload.load_mid xdut.xhalf.xfeed.xlf.mid
save xdut.xhalf.xcore.xbank_n0 xdut.xhalf.xcore.xbank_n1 xdut.xhalf.xcore.xbank_n2 xdut.xhalf.xcore.xbank_n3
save gate_src vgate#branch

tran 3p 84.09836n 0 3p
* replica begin
set tranplot = $curplot
dc Vrep_g 0.2 1.2 1m
let irep = -i(Vrep_d)
meas dc vth when irep=1.111u
set vth_sw = "$&vth"
setplot $tranplot
* replica end

let t_end = 84.09836n
* measure begin
let t_mid = t_end - 10/2.44e9
let t_window = t_end - t_mid
let ph = 2*pi*2.44e9*time

* fundamental in the load and the vdd power
let vcos = v(rf_out)*cos(ph)
let vsin = v(rf_out)*sin(ph)
let pvdd_t = -v(vdd_src)*i(Vdd)
meas tran a1 integ vcos from=$&t_mid to=$&t_end
meas tran b1 integ vsin from=$&t_mid to=$&t_end
meas tran pvdd_integral integ pvdd_t from=$&t_mid to=$&t_end
let pvdd = pvdd_integral/t_window
let amp_a = 2*a1/t_window
let amp_b = 2*b1/t_window
let pout_mw = 1000*(amp_a^2 + amp_b^2)/100
let pout_dbm = 10*log10(pout_mw)
let pvdd_mw = 1000*pvdd
let de_pct = 100*pout_mw/pvdd_mw

* drain voltage where the gate rises and falls through the threshold
meas tran t_on when v(xdut.xhalf.sw_gate)=$vth_sw rise=last from=$&t_mid to=$&t_end
meas tran von_signed find v(xdut.drain) at=t_on
meas tran t_off when v(xdut.xhalf.sw_gate)=$vth_sw fall=last from=$&t_mid to=$&t_end
meas tran voff_signed find v(xdut.drain) at=t_off
meas tran vpeak max v(xdut.drain) from=$&t_mid to=$&t_end
meas tran vdrain_min min v(xdut.drain) from=$&t_mid to=$&t_end

* share of the period with the gate above the threshold
let gate_on_t = v(xdut.xhalf.sw_gate) gt $vth_sw
meas tran gate_on_integral integ gate_on_t from=$&t_mid to=$&t_end
let on_pct = 100*gate_on_integral/t_window

* switch gate: mean, extremes, fundamental and third harmonic
let gate_t = v(xdut.xhalf.sw_gate)
let gcos1_t = gate_t*cos(ph)
let gsin1_t = gate_t*sin(ph)
let gcos2_t = gate_t*cos(2*ph)
let gsin2_t = gate_t*sin(2*ph)
let gcos3_t = gate_t*cos(3*ph)
let gsin3_t = gate_t*sin(3*ph)
meas tran gate_integral integ gate_t from=$&t_mid to=$&t_end
meas tran gcos1_integral integ gcos1_t from=$&t_mid to=$&t_end
meas tran gsin1_integral integ gsin1_t from=$&t_mid to=$&t_end
meas tran gcos2_integral integ gcos2_t from=$&t_mid to=$&t_end
meas tran gsin2_integral integ gsin2_t from=$&t_mid to=$&t_end
meas tran gcos3_integral integ gcos3_t from=$&t_mid to=$&t_end
meas tran gsin3_integral integ gsin3_t from=$&t_mid to=$&t_end
meas tran vg_max max gate_t from=$&t_mid to=$&t_end
meas tran vg_min min gate_t from=$&t_mid to=$&t_end
let vg_mean = gate_integral/t_window
let g1_cos = 2*gcos1_integral/t_window
let g1_sin = 2*gsin1_integral/t_window
let g2_cos = 2*gcos2_integral/t_window
let g2_sin = 2*gsin2_integral/t_window
let g3_cos = 2*gcos3_integral/t_window
let g3_sin = 2*gsin3_integral/t_window

* coil, harmonic and bank losses as in the chain
let r_lf = @r.xdut.xhalf.xfeed.xlf.r1[resistance]
let r_lo = @r.xdut.xload.xlo.r1[resistance]
let vr_lf = v(xdut.xhalf.xfeed.xlf.mid) - v(xdut.drain)
let vr_lo = v(xdut.xload.xlo.mid) - v(xdut.xload.load_mid)
let plf_t = vr_lf^2
let plo_t = vr_lo^2
let pload_t = v(rf_out)^2
meas tran plf_integral integ plf_t from=$&t_mid to=$&t_end
meas tran plo_integral integ plo_t from=$&t_mid to=$&t_end
meas tran pload_integral integ pload_t from=$&t_mid to=$&t_end
let loss_lf_pct = 100*plf_integral/t_window/r_lf/pvdd
let loss_lo_pct = 100*plo_integral/t_window/r_lo/pvdd
let harmonics_pct = 100*(pload_integral/t_window/50 - pout_mw/1000)/pvdd
meas tran i_unit find i(Vunit) at=1n
let c_unit = -i_unit*2n
let pbank_t = 0*time
let pbank_t = pbank_t + v(xdut.xhalf.xcore.xbank_n0)*1*c_unit*deriv(v(xdut.drain) - v(xdut.xhalf.xcore.xbank_n0))
let pbank_t = pbank_t + v(xdut.xhalf.xcore.xbank_n1)*2*c_unit*deriv(v(xdut.drain) - v(xdut.xhalf.xcore.xbank_n1))
let pbank_t = pbank_t + v(xdut.xhalf.xcore.xbank_n2)*4*c_unit*deriv(v(xdut.drain) - v(xdut.xhalf.xcore.xbank_n2))
let pbank_t = pbank_t + v(xdut.xhalf.xcore.xbank_n3)*8*c_unit*deriv(v(xdut.drain) - v(xdut.xhalf.xcore.xbank_n3))
meas tran pbank_integral integ pbank_t from=$&t_mid to=$&t_end
let bank_loss_pct = 100*pbank_integral/t_window/pvdd

* power into the core's drain pin: the feed coil's current less the load
* coil's, both read across the coil resistors. It holds the switch, the bank
* and the drain's wiring, less what the gate pushes in through the drain's
* coupling to it.
let i_core_t = vr_lf/r_lf - vr_lo/r_lo
let pcore_t = v(xdut.drain)*i_core_t
meas tran pcore_integral integ pcore_t from=$&t_mid to=$&t_end
let core_pct = 100*pcore_integral/t_window/pvdd
let switch_pct = core_pct - bank_loss_pct
let rest_pct = 100 - de_pct - loss_lf_pct - loss_lo_pct - harmonics_pct - core_pct
* measure end

* gate begin
let pgate_t = -v(gate_src)*i(Vgate)
meas tran pgate_integral integ pgate_t from=$&t_mid to=$&t_end
let pgate_mw = 1000*pgate_integral/t_window
* gate end

echo "pout_dbm = $&pout_dbm"
echo "de_pct = $&de_pct"
echo "pvdd_mw = $&pvdd_mw"
echo "von_signed = $&von_signed"
echo "voff_signed = $&voff_signed"
echo "vth_switch = $vth_sw"
echo "vpeak = $&vpeak"
echo "on_pct = $&on_pct"
echo "vg_mean = $&vg_mean"
echo "vg_max = $&vg_max"
echo "vg_min = $&vg_min"
echo "loss_lf_pct = $&loss_lf_pct"
echo "loss_lo_pct = $&loss_lo_pct"
echo "harmonics_pct = $&harmonics_pct"
echo "bank_loss_pct = $&bank_loss_pct"
echo "switch_pct = $&switch_pct"
echo "rest_pct = $&rest_pct"
echo "pgate_mw = $&pgate_mw"
.endc
.end
