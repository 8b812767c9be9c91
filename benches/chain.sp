deltae chain at codes 0, 8 and 15
.include benches/chain_tb.sp

.control
save rf_out vdd_src vdrv_src vdrv det_p det_n vdd#branch vdrv#branch
save xdut.drain xdut.xhalf.sw_gate xdut.xhalf.drv_gate xdut.xhalf.drv_drain xdut.xhalf.xcore.xdriver_mid
save xdut.xhalf.xcore.xbank_n0 xdut.xhalf.xcore.xbank_n1 xdut.xhalf.xcore.xbank_n2 xdut.xhalf.xcore.xbank_n3
save xdut.xhalf.xfeed.xlf.mid xdut.xload.xlo.mid xdut.xload.load_mid xdut.xhalf.xdrive.xld.mid
save vunit#branch vrep_d#branch

* Codes 0, 8 and 15 are stepped upward on one die as in the trim search: 80 ns
* of start-up, then 12 ns for each later code, since these steps only turn bank
* bits on. Each code is read over the last ten periods of its slot.
let vdrv_level = @vdrv[dc]
alter @Vt3[pwl] = [ 0 0 84.09836n 0 84.19836n $&vdrv_level ]
alter @Vt2[pwl] = [ 0 0 100.19672n 0 100.29672n $&vdrv_level ]
alter @Vt1[pwl] = [ 0 0 100.19672n 0 100.29672n $&vdrv_level ]
alter @Vt0[pwl] = [ 0 0 100.19672n 0 100.29672n $&vdrv_level ]
tran 3p 116.29508n 0 3p
* replica begin
set tranplot = $curplot
dc Vrep_g 0.2 1.2 1m
let irep = -i(Vrep_d)
meas dc vth when irep=1.111u
set vth_sw = "$&vth"
setplot $tranplot
* replica end

* code 8
let t_end = 100.19672n
* measure begin
let t_mid = t_end - 10/2.44e9
let ph = 2*pi*2.44e9*time
let vcos = v(rf_out)*cos(ph)
let vsin = v(rf_out)*sin(ph)
let vcos2 = v(rf_out)*cos(2*ph)
let vsin2 = v(rf_out)*sin(2*ph)
let vcos3 = v(rf_out)*cos(3*ph)
let vsin3 = v(rf_out)*sin(3*ph)
let pvdd_t = -v(vdd_src)*i(Vdd)
let pvdrv_t = -v(vdrv_src)*i(Vdrv)
let det_t = v(det_p) - v(det_n)
let vdg_t = v(xdut.drain) - v(xdut.xhalf.sw_gate)
let vmid_t = v(xdut.xhalf.xcore.xdriver_mid)
let vgd_drv_t = vmid_t - v(xdut.xhalf.drv_gate)
let vds_cas_t = v(xdut.xhalf.drv_drain) - vmid_t
let vgd_cas_t = v(xdut.xhalf.drv_drain) - v(vdrv)

* output and supply power. Every window mean is an integral over the window:
* meas avg does not interpolate at the window's edges and was off by about
* 0.01 % of the vdd power, half the repeat reading's tolerance.
meas tran a1 integ vcos from=$&t_mid to=$&t_end
meas tran b1 integ vsin from=$&t_mid to=$&t_end
meas tran pvdd_integral integ pvdd_t from=$&t_mid to=$&t_end
let pvdd = pvdd_integral/(t_end - t_mid)
meas tran pvdrv_integral integ pvdrv_t from=$&t_mid to=$&t_end
let pvdrv = pvdrv_integral/(t_end - t_mid)
meas tran det_v_integral integ det_t from=$&t_mid to=$&t_end
let det_v = det_v_integral/(t_end - t_mid)
let amp_a = 2*a1/(t_end - t_mid)
let amp_b = 2*b1/(t_end - t_mid)
let pout_mw = 1000*(amp_a^2 + amp_b^2)/100
let pout_dbm = 10*log10(pout_mw)
let pvdd_mw = 1000*pvdd
let pdc_mw = 1000*(pvdd + pvdrv)
let ivdd_ma = pvdd_mw/v(vdd_src)[0]
let de_pct = 100*pout_mw/pvdd_mw
let pae_pct = 100*(pout_mw - 0.1259)/pdc_mw

* 2nd and 3rd harmonics in the load, read like the fundamental
meas tran a2 integ vcos2 from=$&t_mid to=$&t_end
meas tran b2 integ vsin2 from=$&t_mid to=$&t_end
meas tran a3 integ vcos3 from=$&t_mid to=$&t_end
meas tran b3 integ vsin3 from=$&t_mid to=$&t_end
let amp_a2 = 2*a2/(t_end - t_mid)
let amp_b2 = 2*b2/(t_end - t_mid)
let amp_a3 = 2*a3/(t_end - t_mid)
let amp_b3 = 2*b3/(t_end - t_mid)
let h2_dbm = 10*log10(1000*(amp_a2^2 + amp_b2^2)/100)
let h3_dbm = 10*log10(1000*(amp_a3^2 + amp_b3^2)/100)

* turn-on drain voltage at the threshold crossing
meas tran t_on when v(xdut.xhalf.sw_gate)=$vth_sw rise=last from=$&t_mid to=$&t_end
meas tran von_signed find v(xdut.drain) at=t_on
let von = abs(von_signed)
meas tran vpeak max v(xdut.drain) from=$&t_mid to=$&t_end

* bank loss: each bit node's voltage times the current in its units, the
* unit's capacitance taken from the replica unit's charging current
meas tran i_unit find i(Vunit) at=1n
let c_unit = -i_unit*2n
let pbank_t = 0*time
let pbank_t = pbank_t + v(xdut.xhalf.xcore.xbank_n0)*1*c_unit*deriv(v(xdut.drain) - v(xdut.xhalf.xcore.xbank_n0))
let pbank_t = pbank_t + v(xdut.xhalf.xcore.xbank_n1)*2*c_unit*deriv(v(xdut.drain) - v(xdut.xhalf.xcore.xbank_n1))
let pbank_t = pbank_t + v(xdut.xhalf.xcore.xbank_n2)*4*c_unit*deriv(v(xdut.drain) - v(xdut.xhalf.xcore.xbank_n2))
let pbank_t = pbank_t + v(xdut.xhalf.xcore.xbank_n3)*8*c_unit*deriv(v(xdut.drain) - v(xdut.xhalf.xcore.xbank_n3))
meas tran pbank_integral integ pbank_t from=$&t_mid to=$&t_end
let pbank = pbank_integral/(t_end - t_mid)
let bank_loss_pct = 100*pbank/pvdd
let c_unit_ff = 1e15*c_unit

* device voltages
meas tran vdg_sw max vdg_t from=$&t_mid to=$&t_end
meas tran vg_sw_max max v(xdut.xhalf.sw_gate) from=$&t_mid to=$&t_end
meas tran vg_sw_min min v(xdut.xhalf.sw_gate) from=$&t_mid to=$&t_end
meas tran vg_sw_bias_integral integ v(xdut.xhalf.sw_gate) from=$&t_mid to=$&t_end
let vg_sw_bias = vg_sw_bias_integral/(t_end - t_mid)
meas tran vbank0 max v(xdut.xhalf.xcore.xbank_n0) from=$&t_mid to=$&t_end
meas tran vbank1 max v(xdut.xhalf.xcore.xbank_n1) from=$&t_mid to=$&t_end
meas tran vbank2 max v(xdut.xhalf.xcore.xbank_n2) from=$&t_mid to=$&t_end
* the stack: lower device from the middle node, cascode above it
meas tran vds_drv max vmid_t from=$&t_mid to=$&t_end
meas tran vmid_min min vmid_t from=$&t_mid to=$&t_end
meas tran vgd_drv max vgd_drv_t from=$&t_mid to=$&t_end
meas tran vds_cas max vds_cas_t from=$&t_mid to=$&t_end
meas tran vgd_cas max vgd_cas_t from=$&t_mid to=$&t_end
meas tran vdrain_drv_max max v(xdut.xhalf.drv_drain) from=$&t_mid to=$&t_end
meas tran vstack_min min v(xdut.xhalf.drv_drain) from=$&t_mid to=$&t_end
meas tran vg_drv_bias_integral integ v(xdut.xhalf.drv_gate) from=$&t_mid to=$&t_end
let vg_drv_bias = vg_drv_bias_integral/(t_end - t_mid)
meas tran vg_drv_max max v(xdut.xhalf.drv_gate) from=$&t_mid to=$&t_end
let vg_sw_swing = (vg_sw_max - vg_sw_min)/2
let vgs_sw = max(vg_sw_max, -vg_sw_min)
let vds_bank_off = max(vbank0, max(vbank1, vbank2))
let drv_swing = (vdrain_drv_max - vstack_min)/2
let pvdrv_mw = 1000*pvdrv

* losses in the coils, from the voltage across each coil's resistor
let r_lf = @r.xdut.xhalf.xfeed.xlf.r1[resistance]
let r_lo = @r.xdut.xload.xlo.r1[resistance]
let r_ld = @r.xdut.xhalf.xdrive.xld.r1[resistance]
let vr_lf = v(xdut.xhalf.xfeed.xlf.mid) - v(xdut.drain)
let vr_lo = v(xdut.xload.xlo.mid) - v(xdut.xload.load_mid)
let vr_ld = v(xdut.xhalf.xdrive.xld.mid) - v(xdut.xhalf.drv_drain)
let plf_t = vr_lf^2
let plo_t = vr_lo^2
let pload_t = v(rf_out)^2
meas tran plf_integral integ plf_t from=$&t_mid to=$&t_end
let plf = plf_integral/(t_end - t_mid)
meas tran plo_integral integ plo_t from=$&t_mid to=$&t_end
let plo = plo_integral/(t_end - t_mid)
meas tran pload_integral integ pload_t from=$&t_mid to=$&t_end
let pload = pload_integral/(t_end - t_mid)
meas tran vr_ld_avg_integral integ vr_ld from=$&t_mid to=$&t_end
let vr_ld_avg = vr_ld_avg_integral/(t_end - t_mid)
let idrv_ma = 1000*vr_ld_avg/r_ld
let loss_lf_pct = 100*plf/r_lf/pvdd
let loss_lo_pct = 100*plo/r_lo/pvdd
let harmonics_pct = 100*(pload/50 - pout_mw/1000)/pvdd
let loss_rest_pct = 100 - de_pct - loss_lf_pct - loss_lo_pct - harmonics_pct - bank_loss_pct
* measure end

echo "pout_dbm = $&pout_dbm"
echo "h2_dbm = $&h2_dbm"
echo "h3_dbm = $&h3_dbm"
echo "de_pct = $&de_pct"
echo "pdc_mw = $&pdc_mw"
echo "pvdd_mw = $&pvdd_mw"
echo "pae_pct = $&pae_pct"
echo "von = $&von"
echo "von_signed = $&von_signed"
echo "vth_switch = $vth_sw"
echo "vpeak = $&vpeak"
echo "det_v = $&det_v"
echo "vdg_switch_code8 = $&vdg_sw"
echo "vg_switch_max = $&vg_sw_max"
echo "vg_switch_swing = $&vg_sw_swing"
echo "vgs_switch = $&vgs_sw"
echo "vg_switch_bias = $&vg_sw_bias"
echo "vds_bank_off_code8 = $&vds_bank_off"
echo "vds_driver = $&vds_drv"
echo "vgd_driver = $&vgd_drv"
echo "vds_cascode = $&vds_cas"
echo "vgd_cascode = $&vgd_cas"
echo "mid_min = $&vmid_min"
echo "stack_min = $&vstack_min"
echo "driver_swing = $&drv_swing"
echo "pvdrv_mw = $&pvdrv_mw"
echo "driver_gate_bias = $&vg_drv_bias"
echo "driver_gate_max = $&vg_drv_max"
echo "driver_ma = $&idrv_ma"
echo "loss_lf_pct = $&loss_lf_pct"
echo "loss_lo_pct = $&loss_lo_pct"
echo "harmonics_pct = $&harmonics_pct"
echo "bank_loss_pct = $&bank_loss_pct"
echo "c_unit_ff = $&c_unit_ff"
echo "loss_switch_pct = $&loss_rest_pct"

* the end codes: least shunt capacitance gives the highest drain peak, and
* code 0 leaves every bank switch off
let t_end = 84.09836n
let t_mid = t_end - 10/2.44e9
meas tran vdg_c0 max vdg_t from=$&t_mid to=$&t_end
meas tran vpeak_c0 max v(xdut.drain) from=$&t_mid to=$&t_end
meas tran vb0_c0 max v(xdut.xhalf.xcore.xbank_n0) from=$&t_mid to=$&t_end
meas tran vb1_c0 max v(xdut.xhalf.xcore.xbank_n1) from=$&t_mid to=$&t_end
meas tran vb2_c0 max v(xdut.xhalf.xcore.xbank_n2) from=$&t_mid to=$&t_end
meas tran vb3_c0 max v(xdut.xhalf.xcore.xbank_n3) from=$&t_mid to=$&t_end
meas tran vg_min_c0 min v(xdut.xhalf.sw_gate) from=$&t_mid to=$&t_end

let t_end = 116.29508n
let t_mid = t_end - 10/2.44e9
meas tran vdg_c15 max vdg_t from=$&t_mid to=$&t_end
meas tran vpeak_c15 max v(xdut.drain) from=$&t_mid to=$&t_end
meas tran vg_min_c15 min v(xdut.xhalf.sw_gate) from=$&t_mid to=$&t_end

let vdg_all = max(vdg_sw, max(vdg_c0, vdg_c15))
let vbank_c0 = max(max(vb0_c0, vb1_c0), max(vb2_c0, vb3_c0))
let vbank_all = max(vds_bank_off, vbank_c0)
echo "vdg_switch_code0 = $&vdg_c0"
echo "vdg_switch_code15 = $&vdg_c15"
echo "vpeak_code0 = $&vpeak_c0"
echo "vpeak_code15 = $&vpeak_c15"
echo "vg_switch_min_code0 = $&vg_min_c0"
echo "vg_switch_min_code15 = $&vg_min_c15"
echo "vdg_switch = $&vdg_all"
echo "vds_bank_off = $&vbank_all"
.endc
.end
