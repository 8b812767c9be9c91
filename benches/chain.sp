deltae chain at code 8
.include benches/chain_tb.sp

.control
tran 2p 64n 0 2p
* measure begin
set tranplot = $curplot

* switch threshold from the replica
dc Vrep_g 0.2 1.2 1m
let irep = -i(Vrep_d)
meas dc vth when irep=1.111u
set vth_sw = "$&vth"
setplot $tranplot

* windows: the last ten periods, and the ten before them for settling
let t_end = 64n
let t_mid = 64n - 10/2.44e9
let t_beg = 64n - 20/2.44e9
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
let vdg_t = v(xdut.drain) - v(xdut.sw_gate)
let vmid_t = v(xdut.xcore.xdriver_mid)
let vgd_drv_t = vmid_t - v(xdut.drv_gate)
let vds_cas_t = v(xdut.drv_drain) - vmid_t
let vgd_cas_t = v(xdut.drv_drain) - v(vdrv)

* output and supply power
meas tran a1 integ vcos from=$&t_mid to=$&t_end
meas tran b1 integ vsin from=$&t_mid to=$&t_end
meas tran pvdd avg pvdd_t from=$&t_mid to=$&t_end
meas tran pvdd_early avg pvdd_t from=$&t_beg to=$&t_mid
meas tran pvdrv avg pvdrv_t from=$&t_mid to=$&t_end
meas tran det_v avg det_t from=$&t_mid to=$&t_end
let amp_a = 2*a1/(t_end - t_mid)
let amp_b = 2*b1/(t_end - t_mid)
let pout_mw = 1000*(amp_a^2 + amp_b^2)/100
let pout_dbm = 10*log10(pout_mw)
let pvdd_mw = 1000*pvdd
let pdc_mw = 1000*(pvdd + pvdrv)
let ivdd_ma = pvdd_mw/v(vdd_src)[0]
let de_pct = 100*pout_mw/pvdd_mw
let pae_pct = 100*(pout_mw - 0.1259)/pdc_mw
let settle_pct = 100*abs(pvdd - pvdd_early)/pvdd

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
meas tran t_on when v(xdut.sw_gate)=$vth_sw rise=last
meas tran von_signed find v(xdut.drain) at=t_on
let von = abs(von_signed)
meas tran vpeak max v(xdut.drain) from=$&t_mid to=$&t_end

* bank loss: each bit node's voltage times the current in its units, the
* unit's capacitance taken from the replica unit's charging current
meas tran i_unit find i(Vunit) at=1n
let c_unit = -i_unit*2n
let pbank_t = 0*time
let pbank_t = pbank_t + v(xdut.xcore.xbank_n0)*1*c_unit*deriv(v(xdut.drain) - v(xdut.xcore.xbank_n0))
let pbank_t = pbank_t + v(xdut.xcore.xbank_n1)*2*c_unit*deriv(v(xdut.drain) - v(xdut.xcore.xbank_n1))
let pbank_t = pbank_t + v(xdut.xcore.xbank_n2)*4*c_unit*deriv(v(xdut.drain) - v(xdut.xcore.xbank_n2))
let pbank_t = pbank_t + v(xdut.xcore.xbank_n3)*8*c_unit*deriv(v(xdut.drain) - v(xdut.xcore.xbank_n3))
meas tran pbank avg pbank_t from=$&t_mid to=$&t_end
let bank_loss_pct = 100*pbank/pvdd
let c_unit_ff = 1e15*c_unit
* measure end

* device voltages
meas tran vdg_sw max vdg_t from=$&t_mid to=$&t_end
meas tran vg_sw_max max v(xdut.sw_gate) from=$&t_mid to=$&t_end
meas tran vg_sw_min min v(xdut.sw_gate) from=$&t_mid to=$&t_end
meas tran vg_sw_bias avg v(xdut.sw_gate) from=$&t_mid to=$&t_end
meas tran vbank0 max v(xdut.xcore.xbank_n0) from=$&t_mid to=$&t_end
meas tran vbank1 max v(xdut.xcore.xbank_n1) from=$&t_mid to=$&t_end
meas tran vbank2 max v(xdut.xcore.xbank_n2) from=$&t_mid to=$&t_end
* the stack: lower device from the middle node, cascode above it
meas tran vds_drv max vmid_t from=$&t_mid to=$&t_end
meas tran vmid_min min vmid_t from=$&t_mid to=$&t_end
meas tran vgd_drv max vgd_drv_t from=$&t_mid to=$&t_end
meas tran vds_cas max vds_cas_t from=$&t_mid to=$&t_end
meas tran vgd_cas max vgd_cas_t from=$&t_mid to=$&t_end
meas tran vdrain_drv_max max v(xdut.drv_drain) from=$&t_mid to=$&t_end
meas tran vstack_min min v(xdut.drv_drain) from=$&t_mid to=$&t_end
meas tran vg_drv_bias avg v(xdut.drv_gate) from=$&t_mid to=$&t_end
meas tran vg_drv_max max v(xdut.drv_gate) from=$&t_mid to=$&t_end
let vg_sw_swing = (vg_sw_max - vg_sw_min)/2
let vgs_sw = max(vg_sw_max, -vg_sw_min)
let vds_bank_off = max(vbank0, max(vbank1, vbank2))
let drv_swing = (vdrain_drv_max - vstack_min)/2
let pvdrv_mw = 1000*pvdrv

* losses in the coils, from the voltage across each coil's resistor
let r_lf = @r.xdut.xfeed.xlf.r1[resistance]
let r_lo = @r.xdut.xload.xlo.r1[resistance]
let r_ld = @r.xdut.xdrive.xld.r1[resistance]
let vr_lf = v(xdut.xfeed.xlf.mid) - v(xdut.drain)
let vr_lo = v(xdut.xload.xlo.mid) - v(xdut.xload.load_mid)
let vr_ld = v(xdut.xdrive.xld.mid) - v(xdut.drv_drain)
let plf_t = vr_lf^2
let plo_t = vr_lo^2
let pload_t = v(rf_out)^2
meas tran plf avg plf_t from=$&t_mid to=$&t_end
meas tran plo avg plo_t from=$&t_mid to=$&t_end
meas tran pload avg pload_t from=$&t_mid to=$&t_end
meas tran vr_ld_avg avg vr_ld from=$&t_mid to=$&t_end
let idrv_ma = 1000*vr_ld_avg/r_ld
let loss_lf_pct = 100*plf/r_lf/pvdd
let loss_lo_pct = 100*plo/r_lo/pvdd
let harmonics_pct = 100*(pload/50 - pout_mw/1000)/pvdd
let loss_rest_pct = 100 - de_pct - loss_lf_pct - loss_lo_pct - harmonics_pct - bank_loss_pct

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
echo "settle_pct = $&settle_pct"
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
alter Vt3 dc=0
tran 2p 64n 0 2p
let t_end = 64n
let t_mid = 64n - 10/2.44e9
let vdrv_level = v(vdrv_src)[0]
let vdg_t = v(xdut.drain) - v(xdut.sw_gate)
meas tran vdg_c0 max vdg_t from=$&t_mid to=$&t_end
meas tran vpeak_c0 max v(xdut.drain) from=$&t_mid to=$&t_end
meas tran vb0_c0 max v(xdut.xcore.xbank_n0) from=$&t_mid to=$&t_end
meas tran vb1_c0 max v(xdut.xcore.xbank_n1) from=$&t_mid to=$&t_end
meas tran vb2_c0 max v(xdut.xcore.xbank_n2) from=$&t_mid to=$&t_end
meas tran vb3_c0 max v(xdut.xcore.xbank_n3) from=$&t_mid to=$&t_end
meas tran vg_min_c0 min v(xdut.sw_gate) from=$&t_mid to=$&t_end
set code0plot = $curplot

alter Vt3 dc=$&vdrv_level
alter Vt2 dc=$&vdrv_level
alter Vt1 dc=$&vdrv_level
alter Vt0 dc=$&vdrv_level
tran 2p 64n 0 2p
let t_end = 64n
let t_mid = 64n - 10/2.44e9
let vdg_t = v(xdut.drain) - v(xdut.sw_gate)
meas tran vdg_c15 max vdg_t from=$&t_mid to=$&t_end
meas tran vpeak_c15 max v(xdut.drain) from=$&t_mid to=$&t_end
meas tran vg_min_c15 min v(xdut.sw_gate) from=$&t_mid to=$&t_end

let vdg_all = max({$tranplot}.vdg_sw, max({$code0plot}.vdg_c0, vdg_c15))
let vbank_c0 = max(max({$code0plot}.vb0_c0, {$code0plot}.vb1_c0), max({$code0plot}.vb2_c0, {$code0plot}.vb3_c0))
let vbank_all = max({$tranplot}.vds_bank_off, vbank_c0)
let vpeak_c0_v = {$code0plot}.vpeak_c0
let vg_min_c0_v = {$code0plot}.vg_min_c0
let vdg_c0_v = {$code0plot}.vdg_c0
echo "vdg_switch_code0 = $&vdg_c0_v"
echo "vdg_switch_code15 = $&vdg_c15"
echo "vpeak_code0 = $&vpeak_c0_v"
echo "vpeak_code15 = $&vpeak_c15"
echo "vg_switch_min_code0 = $&vg_min_c0_v"
echo "vg_switch_min_code15 = $&vg_min_c15"
echo "vdg_switch = $&vdg_all"
echo "vds_bank_off = $&vbank_all"
.endc
.end
