deltae_diff chain at codes 0, 8 and 15
.include benches/diff_chain_tb.sp

.control
save rf_out vdd_src vdrv_src vdd vdrv det_p det_n vdd#branch vdrv#branch vunit#branch vrep_d#branch
save xdut.drain_a xdut.xa.sw_gate xdut.xa.drv_gate xdut.xa.drv_drain xdut.xa.xcore.xdriver_mid
save xdut.xa.xcore.xbank_n0 xdut.xa.xcore.xbank_n1 xdut.xa.xcore.xbank_n2 xdut.xa.xcore.xbank_n3
save xdut.xa.xfeed.xlf.mid
save xdut.drain_b xdut.xb.sw_gate xdut.xb.drv_gate xdut.xb.drv_drain xdut.xb.xcore.xdriver_mid
save xdut.xb.xcore.xbank_n0 xdut.xb.xcore.xbank_n1 xdut.xb.xcore.xbank_n2 xdut.xb.xcore.xbank_n3
save xdut.xb.xfeed.xlf.mid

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

* output and supply power, window means as integrals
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
let pvdrv_mw = 1000*pvdrv
let pdc_mw = 1000*(pvdd + pvdrv)
let ivdd_ma = pvdd_mw/v(vdd_src)[0]
let de_pct = 100*pout_mw/pvdd_mw
let pae_pct = 100*(pout_mw - 0.1259)/pdc_mw

* 2nd and 3rd harmonics in the load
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

* half a: drain fundamental, vdd power through its feed, turn-on voltage
let dcos_a = v(xdut.drain_a)*cos(ph)
let dsin_a = v(xdut.drain_a)*sin(ph)
meas tran dc_a integ dcos_a from=$&t_mid to=$&t_end
meas tran ds_a integ dsin_a from=$&t_mid to=$&t_end
let drain1_a = 2*sqrt(dc_a^2 + ds_a^2)/(t_end - t_mid)
let ifeed_a_t = (v(xdut.xa.xfeed.xlf.mid) - v(xdut.drain_a))/@r.xdut.xa.xfeed.xlf.r1[resistance]
let pfeed_a_t = v(vdd)*ifeed_a_t
meas tran pfeed_a_integral integ pfeed_a_t from=$&t_mid to=$&t_end
let pvdd_a_mw = 1000*pfeed_a_integral/(t_end - t_mid)
meas tran t_on_a when v(xdut.xa.sw_gate)=$vth_sw rise=last from=$&t_mid to=$&t_end
meas tran von_a find v(xdut.drain_a) at=t_on_a
meas tran vpeak_a max v(xdut.drain_a) from=$&t_mid to=$&t_end

* half a: device voltages
let vdg_a_t = v(xdut.drain_a) - v(xdut.xa.sw_gate)
let vmid_a_t = v(xdut.xa.xcore.xdriver_mid)
let vgd_drv_a_t = vmid_a_t - v(xdut.xa.drv_gate)
let vds_cas_a_t = v(xdut.xa.drv_drain) - vmid_a_t
let vgd_cas_a_t = v(xdut.xa.drv_drain) - v(vdrv)
meas tran vdg_a max vdg_a_t from=$&t_mid to=$&t_end
meas tran vg_max_a max v(xdut.xa.sw_gate) from=$&t_mid to=$&t_end
meas tran vg_min_a min v(xdut.xa.sw_gate) from=$&t_mid to=$&t_end
meas tran vb0_a max v(xdut.xa.xcore.xbank_n0) from=$&t_mid to=$&t_end
meas tran vb1_a max v(xdut.xa.xcore.xbank_n1) from=$&t_mid to=$&t_end
meas tran vb2_a max v(xdut.xa.xcore.xbank_n2) from=$&t_mid to=$&t_end
meas tran vb3_a max v(xdut.xa.xcore.xbank_n3) from=$&t_mid to=$&t_end
meas tran vds_drv_a max vmid_a_t from=$&t_mid to=$&t_end
meas tran vgd_drv_a max vgd_drv_a_t from=$&t_mid to=$&t_end
meas tran vds_cas_a max vds_cas_a_t from=$&t_mid to=$&t_end
meas tran vgd_cas_a max vgd_cas_a_t from=$&t_mid to=$&t_end
meas tran vstack_min_a min v(xdut.xa.drv_drain) from=$&t_mid to=$&t_end
let vg_swing_a = (vg_max_a - vg_min_a)/2
* an on bit's node sits at ground, so the largest node is an off switch
* whenever a bit is off (at code 15 it is an on switch's few tens of mV)
let vbank_a = max(max(vb0_a, vb1_a), max(vb2_a, vb3_a))

* half b: drain fundamental, vdd power through its feed, turn-on voltage
let dcos_b = v(xdut.drain_b)*cos(ph)
let dsin_b = v(xdut.drain_b)*sin(ph)
meas tran dc_b integ dcos_b from=$&t_mid to=$&t_end
meas tran ds_b integ dsin_b from=$&t_mid to=$&t_end
let drain1_b = 2*sqrt(dc_b^2 + ds_b^2)/(t_end - t_mid)
let ifeed_b_t = (v(xdut.xb.xfeed.xlf.mid) - v(xdut.drain_b))/@r.xdut.xb.xfeed.xlf.r1[resistance]
let pfeed_b_t = v(vdd)*ifeed_b_t
meas tran pfeed_b_integral integ pfeed_b_t from=$&t_mid to=$&t_end
let pvdd_b_mw = 1000*pfeed_b_integral/(t_end - t_mid)
meas tran t_on_b when v(xdut.xb.sw_gate)=$vth_sw rise=last from=$&t_mid to=$&t_end
meas tran von_b find v(xdut.drain_b) at=t_on_b
meas tran vpeak_b max v(xdut.drain_b) from=$&t_mid to=$&t_end

* half b: device voltages
let vdg_b_t = v(xdut.drain_b) - v(xdut.xb.sw_gate)
let vmid_b_t = v(xdut.xb.xcore.xdriver_mid)
let vgd_drv_b_t = vmid_b_t - v(xdut.xb.drv_gate)
let vds_cas_b_t = v(xdut.xb.drv_drain) - vmid_b_t
let vgd_cas_b_t = v(xdut.xb.drv_drain) - v(vdrv)
meas tran vdg_b max vdg_b_t from=$&t_mid to=$&t_end
meas tran vg_max_b max v(xdut.xb.sw_gate) from=$&t_mid to=$&t_end
meas tran vg_min_b min v(xdut.xb.sw_gate) from=$&t_mid to=$&t_end
meas tran vb0_b max v(xdut.xb.xcore.xbank_n0) from=$&t_mid to=$&t_end
meas tran vb1_b max v(xdut.xb.xcore.xbank_n1) from=$&t_mid to=$&t_end
meas tran vb2_b max v(xdut.xb.xcore.xbank_n2) from=$&t_mid to=$&t_end
meas tran vb3_b max v(xdut.xb.xcore.xbank_n3) from=$&t_mid to=$&t_end
meas tran vds_drv_b max vmid_b_t from=$&t_mid to=$&t_end
meas tran vgd_drv_b max vgd_drv_b_t from=$&t_mid to=$&t_end
meas tran vds_cas_b max vds_cas_b_t from=$&t_mid to=$&t_end
meas tran vgd_cas_b max vgd_cas_b_t from=$&t_mid to=$&t_end
meas tran vstack_min_b min v(xdut.xb.drv_drain) from=$&t_mid to=$&t_end
let vg_swing_b = (vg_max_b - vg_min_b)/2
* an on bit's node sits at ground, so the largest node is an off switch
* whenever a bit is off (at code 15 it is an on switch's few tens of mV)
let vbank_b = max(max(vb0_b, vb1_b), max(vb2_b, vb3_b))

* balance of the drains' fundamentals, amplitude ratio and phase between them
let balance_db = 20*log10(drain1_a/drain1_b)
* the ratio of the two fundamentals, negated, lies on the positive real axis when the
* drains are exactly in antiphase; ngspice has no atan2, so ph() of the ratio gives the angle
let drain_ratio = -(dc_a + j(-ds_a))/(dc_b + j(-ds_b))
let balance_deg = 180 + 180/pi*ph(drain_ratio)

* the pair's figures: the worse half of each
let von = max(abs(von_a), abs(von_b))
let vpeak = max(vpeak_a, vpeak_b)
let vdg_switch = max(vdg_a, vdg_b)
let vgs_switch = max(max(vg_max_a, -vg_min_a), max(vg_max_b, -vg_min_b))
let vds_bank_off = max(vbank_a, vbank_b)
let vds_driver = max(vds_drv_a, vds_drv_b)
let vgd_driver = max(vgd_drv_a, vgd_drv_b)
let vds_cascode = max(vds_cas_a, vds_cas_b)
let vgd_cascode = max(vgd_cas_a, vgd_cas_b)
let stack_min = min(vstack_min_a, vstack_min_b)
let vg_swing = min(vg_swing_a, vg_swing_b)
* measure end

echo "pout_dbm = $&pout_dbm"
echo "h2_dbm = $&h2_dbm"
echo "h3_dbm = $&h3_dbm"
echo "de_pct = $&de_pct"
echo "pdc_mw = $&pdc_mw"
echo "pvdd_mw = $&pvdd_mw"
echo "pvdrv_mw = $&pvdrv_mw"
echo "pae_pct = $&pae_pct"
echo "det_v = $&det_v"
echo "von = $&von"
echo "vpeak = $&vpeak"
echo "balance_db = $&balance_db"
echo "balance_deg = $&balance_deg"
echo "vdg_switch = $&vdg_switch"
echo "vgs_switch = $&vgs_switch"
echo "vds_bank_off = $&vds_bank_off"
echo "vds_driver = $&vds_driver"
echo "vgd_driver = $&vgd_driver"
echo "vds_cascode = $&vds_cascode"
echo "vgd_cascode = $&vgd_cascode"
echo "stack_min = $&stack_min"
echo "vg_swing = $&vg_swing"
echo "drain1_a = $&drain1_a"
echo "pvdd_a_mw = $&pvdd_a_mw"
echo "vpeak_a = $&vpeak_a"
echo "von_a = $&von_a"
echo "vg_swing_a = $&vg_swing_a"
echo "vdg_a = $&vdg_a"
echo "vbank_a = $&vbank_a"
echo "drain1_b = $&drain1_b"
echo "pvdd_b_mw = $&pvdd_b_mw"
echo "vpeak_b = $&vpeak_b"
echo "von_b = $&von_b"
echo "vg_swing_b = $&vg_swing_b"
echo "vdg_b = $&vdg_b"
echo "vbank_b = $&vbank_b"

* the end codes: the least and the most shunt capacitance
let t_end = 84.09836n
let t_mid = t_end - 10/2.44e9
let vdg_a_t = v(xdut.drain_a) - v(xdut.xa.sw_gate)
meas tran vdg_c0_a max vdg_a_t from=$&t_mid to=$&t_end
meas tran vb0_c0_a max v(xdut.xa.xcore.xbank_n0) from=$&t_mid to=$&t_end
meas tran vb1_c0_a max v(xdut.xa.xcore.xbank_n1) from=$&t_mid to=$&t_end
meas tran vb2_c0_a max v(xdut.xa.xcore.xbank_n2) from=$&t_mid to=$&t_end
meas tran vb3_c0_a max v(xdut.xa.xcore.xbank_n3) from=$&t_mid to=$&t_end
meas tran vpeak_c0_a max v(xdut.drain_a) from=$&t_mid to=$&t_end
let vdg_b_t = v(xdut.drain_b) - v(xdut.xb.sw_gate)
meas tran vdg_c0_b max vdg_b_t from=$&t_mid to=$&t_end
meas tran vb0_c0_b max v(xdut.xb.xcore.xbank_n0) from=$&t_mid to=$&t_end
meas tran vb1_c0_b max v(xdut.xb.xcore.xbank_n1) from=$&t_mid to=$&t_end
meas tran vb2_c0_b max v(xdut.xb.xcore.xbank_n2) from=$&t_mid to=$&t_end
meas tran vb3_c0_b max v(xdut.xb.xcore.xbank_n3) from=$&t_mid to=$&t_end
meas tran vpeak_c0_b max v(xdut.drain_b) from=$&t_mid to=$&t_end
let t_end = 116.29508n
let t_mid = t_end - 10/2.44e9
meas tran vdg_c15_a max vdg_a_t from=$&t_mid to=$&t_end
meas tran vpeak_c15_a max v(xdut.drain_a) from=$&t_mid to=$&t_end
meas tran vdg_c15_b max vdg_b_t from=$&t_mid to=$&t_end
meas tran vpeak_c15_b max v(xdut.drain_b) from=$&t_mid to=$&t_end
let vdg_c0 = max(vdg_c0_a, vdg_c0_b)
let vdg_c15 = max(vdg_c15_a, vdg_c15_b)
let vbank_c0 = max(max(max(vb0_c0_a, vb1_c0_a), max(vb2_c0_a, vb3_c0_a)), max(max(vb0_c0_b, vb1_c0_b), max(vb2_c0_b, vb3_c0_b)))
let vdg_all = max(vdg_switch, max(vdg_c0, vdg_c15))
let vbank_all = max(vds_bank_off, vbank_c0)
let vpeak_code0 = max(vpeak_c0_a, vpeak_c0_b)
let vpeak_code15 = max(vpeak_c15_a, vpeak_c15_b)
echo "vdg_switch_code0 = $&vdg_c0"
echo "vdg_switch_code15 = $&vdg_c15"
echo "vpeak_code0 = $&vpeak_code0"
echo "vpeak_code15 = $&vpeak_code15"
echo "vdg_switch_all = $&vdg_all"
echo "vds_bank_off_all = $&vbank_all"
.endc
.end
