deltae_diff load mismatch, VSWR 3:1 at eight phases, best code and code 0
.include benches/diff_chain_tb.sp

* best code of the pair at fast_cold (production search of diff_trimmed)
.param code_best = 7
Vcode code_level 0 {code_best}

* The antenna is 50 ohm x (1 + Gamma)/(1 - Gamma) with |Gamma| = 0.5, outside
* the rf_out pad, taken in parallel form. Rload of the testbench is altered to
* the parallel resistance and one of these ideal parts carries the susceptance,
* the unused one left at 1 H or 0 F.
Lmis rf_out 0 1
Cmis rf_out 0 0

.control
* Window ends and the code switch, in the trim search's slots. Keep them to six
* significant digits: $& prints no more, and the transient stops at t_end_best.
let t_end_code0 = 84.0984n
let t_switch = t_end_code0
let t_end_best = 100.1967n
let t_rise = t_switch + 0.1n

save rf_out vdd_src vdrv vdd#branch
save xdut.drain_a xdut.xa.sw_gate xdut.xa.drv_gate xdut.xa.drv_drain xdut.xa.xcore.xdriver_mid
save xdut.xa.xcore.xbank_n0 xdut.xa.xcore.xbank_n1 xdut.xa.xcore.xbank_n2 xdut.xa.xcore.xbank_n3
save xdut.drain_b xdut.xb.sw_gate xdut.xb.drv_gate xdut.xb.drv_drain xdut.xb.xcore.xdriver_mid
save xdut.xb.xcore.xbank_n0 xdut.xb.xcore.xbank_n1 xdut.xb.xcore.xbank_n2 xdut.xb.xcore.xbank_n3

* bits of the best code
let code = @vcode[dc]
let vdrv_level = @vdrv[dc]
set code_best = "$&code"
let bit = code - 2*floor(code/2)
set best_b0 = "$&bit"
let level0 = bit*vdrv_level
let bit = floor(code/2) - 2*floor(code/4)
set best_b1 = "$&bit"
let level1 = bit*vdrv_level
let bit = floor(code/4) - 2*floor(code/8)
set best_b2 = "$&bit"
let level2 = bit*vdrv_level
let bit = floor(code/8) - 2*floor(code/16)
set best_b3 = "$&bit"
let level3 = bit*vdrv_level

* code 0 from power-up, then the best code
alter @Vt0[pwl] = [ 0 0 $&t_switch 0 $&t_rise $&level0 ]
alter @Vt1[pwl] = [ 0 0 $&t_switch 0 $&t_rise $&level1 ]
alter @Vt2[pwl] = [ 0 0 $&t_switch 0 $&t_rise $&level2 ]
alter @Vt3[pwl] = [ 0 0 $&t_switch 0 $&t_rise $&level3 ]

* running maxima of the pair, with the phase and code of each
set vdg_switch_all = 0
set vdg_switch_ph = 0
set vdg_switch_code = 0
set vgs_switch_all = 0
set vgs_switch_ph = 0
set vgs_switch_code = 0
set vds_bank_off_all = 0
set vds_bank_off_ph = 0
set vds_bank_off_code = 0
set vds_driver_all = 0
set vds_driver_ph = 0
set vds_driver_code = 0
set vgd_driver_all = 0
set vgd_driver_ph = 0
set vgd_driver_code = 0
set vds_cascode_all = 0
set vds_cascode_ph = 0
set vds_cascode_code = 0
set vgd_cascode_all = 0
set vgd_cascode_ph = 0
set vgd_cascode_code = 0
set vstack_all = 0
set vstack_ph = 0
set vstack_code = 0
set vpeak_all = 0

foreach ph 0 45 90 135 180 225 270 315

  * load at this phase, admittance (1 - Gamma)/(1 + Gamma)/50
  let theta = $ph*pi/180
  let gr = 0.5*cos(theta)
  let gi = 0.5*sin(theta)
  let den = (1 + gr)^2 + gi^2
  let rp = 50*den/(1 - 0.25)
  let bp = -2*gi/den/50
  let wo = 2*pi*2.44e9
  alter Rload = $&rp
  alter Lmis = 1
  alter Cmis = 0
  set rp_now = "$&rp"
  echo "load_r_ph$ph = $&rp"
  if bp < -1e-6
    let lp = -1/(wo*bp)
    alter Lmis = $&lp
    let lp_nh = 1e9*lp
    echo "load_l_nh_ph$ph = $&lp_nh"
  end
  if bp > 1e-6
    let cp = bp/wo
    alter Cmis = $&cp
    let cp_ff = 1e15*cp
    echo "load_c_ff_ph$ph = $&cp_ff"
  end

  set vdg_this = 0
  set vbank_this = 0
  set vstack_this = 0

  tran 3p $&t_end_best 0 3p

  let wt = 2*pi*2.44e9*time
  let vcos = v(rf_out)*cos(wt)
  let vsin = v(rf_out)*sin(wt)
  let vcos2 = v(rf_out)*cos(2*wt)
  let vsin2 = v(rf_out)*sin(2*wt)
  let vcos3 = v(rf_out)*cos(3*wt)
  let vsin3 = v(rf_out)*sin(3*wt)
  let pvdd_t = -v(vdd_src)*i(Vdd)

  foreach run 0 1

    * code 0 first (every bank switch off), then the best code
    if $run = 0
      set code_now = 0
      set bit0 = 0
      set bit1 = 0
      set bit2 = 0
      set bit3 = 0
      let t_end = t_end_code0
    else
      set code_now = $code_best
      set bit0 = $best_b0
      set bit1 = $best_b1
      set bit2 = $best_b2
      set bit3 = $best_b3
      let t_end = t_end_best
    end
    let t_mid = t_end - 10/2.44e9

    * Output, efficiency and harmonics at the best code only. The shunt L or C
    * shares rf_out with Rload, so each harmonic of v(rf_out) across the
    * parallel resistance is the power delivered at that frequency.
    if $run = 1
      meas tran a1 integ vcos from=$&t_mid to=$&t_end
      meas tran b1 integ vsin from=$&t_mid to=$&t_end
      meas tran a2 integ vcos2 from=$&t_mid to=$&t_end
      meas tran b2 integ vsin2 from=$&t_mid to=$&t_end
      meas tran a3 integ vcos3 from=$&t_mid to=$&t_end
      meas tran b3 integ vsin3 from=$&t_mid to=$&t_end
      meas tran pvdd_integral integ pvdd_t from=$&t_mid to=$&t_end
      let span = t_end - t_mid
      let pvdd_mw = 1000*pvdd_integral/span
      let pout_mw = 1000*((2*a1/span)^2 + (2*b1/span)^2)/(2*$rp_now)
      let pout_dbm = 10*log10(pout_mw)
      let de_pct = 100*pout_mw/pvdd_mw
      let h2_dbm = 10*log10(1000*((2*a2/span)^2 + (2*b2/span)^2)/(2*$rp_now))
      let h3_dbm = 10*log10(1000*((2*a3/span)^2 + (2*b3/span)^2)/(2*$rp_now))
      echo "pout_dbm_ph$ph = $&pout_dbm"
      echo "de_pct_ph$ph = $&de_pct"
      echo "h2_dbm_ph$ph = $&h2_dbm"
      echo "h3_dbm_ph$ph = $&h3_dbm"
      unlet a1 b1 a2 b2 a3 b3 pvdd_integral span pvdd_mw pout_mw pout_dbm de_pct h2_dbm h3_dbm
    end

    * device voltages, the worse half of each
    let vdg_switch = 0
    let vgs_switch = 0
    let vds_bank_off = 0
    let vds_driver = 0
    let vgd_driver = 0
    let vds_cascode = 0
    let vgd_cascode = 0
    let vpeak = 0
    foreach half a b
      let vdg_t = v(xdut.drain_$half) - v(xdut.x{$half}.sw_gate)
      let vmid_t = v(xdut.x{$half}.xcore.xdriver_mid)
      let vgd_drv_t = vmid_t - v(xdut.x{$half}.drv_gate)
      let vds_cas_t = v(xdut.x{$half}.drv_drain) - vmid_t
      let vgd_cas_t = v(xdut.x{$half}.drv_drain) - v(vdrv)
      meas tran vdg max vdg_t from=$&t_mid to=$&t_end
      meas tran vg_max max v(xdut.x{$half}.sw_gate) from=$&t_mid to=$&t_end
      meas tran vg_min min v(xdut.x{$half}.sw_gate) from=$&t_mid to=$&t_end
      meas tran vd_max max v(xdut.drain_$half) from=$&t_mid to=$&t_end
      meas tran vb0 max v(xdut.x{$half}.xcore.xbank_n0) from=$&t_mid to=$&t_end
      meas tran vb1 max v(xdut.x{$half}.xcore.xbank_n1) from=$&t_mid to=$&t_end
      meas tran vb2 max v(xdut.x{$half}.xcore.xbank_n2) from=$&t_mid to=$&t_end
      meas tran vb3 max v(xdut.x{$half}.xcore.xbank_n3) from=$&t_mid to=$&t_end
      meas tran vds_drv max vmid_t from=$&t_mid to=$&t_end
      meas tran vgd_drv max vgd_drv_t from=$&t_mid to=$&t_end
      meas tran vds_cas max vds_cas_t from=$&t_mid to=$&t_end
      meas tran vgd_cas max vgd_cas_t from=$&t_mid to=$&t_end

      * off bits only: an on bit's node sits near ground
      let vbank = max(max((1 - $bit0)*vb0, (1 - $bit1)*vb1), max((1 - $bit2)*vb2, (1 - $bit3)*vb3))
      let vdg_switch = max(vdg_switch, vdg)
      let vgs_switch = max(vgs_switch, max(vg_max, -vg_min))
      let vds_bank_off = max(vds_bank_off, vbank)
      let vds_driver = max(vds_driver, vds_drv)
      let vgd_driver = max(vgd_driver, vgd_drv)
      let vds_cascode = max(vds_cascode, vds_cas)
      let vgd_cascode = max(vgd_cascode, vgd_cas)
      let vpeak = max(vpeak, vd_max)

      * Both halves and both windows share one plot, where a failed measure
      * would keep the last value; drop them so that none can be stale.
      unlet vdg vg_max vg_min vd_max vb0 vb1 vb2 vb3 vds_drv vgd_drv vds_cas vgd_cas vbank
    end
    let vstack = max(max(vds_driver, vgd_driver), max(vds_cascode, vgd_cascode))

    * maxima, with the phase and code where each occurs
    if vdg_switch > $vdg_switch_all
      set vdg_switch_all = "$&vdg_switch"
      set vdg_switch_ph = $ph
      set vdg_switch_code = $code_now
    end
    if vgs_switch > $vgs_switch_all
      set vgs_switch_all = "$&vgs_switch"
      set vgs_switch_ph = $ph
      set vgs_switch_code = $code_now
    end
    if vds_bank_off > $vds_bank_off_all
      set vds_bank_off_all = "$&vds_bank_off"
      set vds_bank_off_ph = $ph
      set vds_bank_off_code = $code_now
    end
    if vds_driver > $vds_driver_all
      set vds_driver_all = "$&vds_driver"
      set vds_driver_ph = $ph
      set vds_driver_code = $code_now
    end
    if vgd_driver > $vgd_driver_all
      set vgd_driver_all = "$&vgd_driver"
      set vgd_driver_ph = $ph
      set vgd_driver_code = $code_now
    end
    if vds_cascode > $vds_cascode_all
      set vds_cascode_all = "$&vds_cascode"
      set vds_cascode_ph = $ph
      set vds_cascode_code = $code_now
    end
    if vgd_cascode > $vgd_cascode_all
      set vgd_cascode_all = "$&vgd_cascode"
      set vgd_cascode_ph = $ph
      set vgd_cascode_code = $code_now
    end
    if vstack > $vstack_all
      set vstack_all = "$&vstack"
      set vstack_ph = $ph
      set vstack_code = $code_now
    end
    if vpeak > $vpeak_all
      set vpeak_all = "$&vpeak"
    end
    if vdg_switch > $vdg_this
      set vdg_this = "$&vdg_switch"
    end
    if vds_bank_off > $vbank_this
      set vbank_this = "$&vds_bank_off"
    end
    if vstack > $vstack_this
      set vstack_this = "$&vstack"
    end

    unlet vdg_switch vgs_switch vds_bank_off vds_driver vgd_driver vds_cascode vgd_cascode vpeak vstack
  end

  * drop the run to keep the memory down
  destroy $curplot

  echo "vdg_switch_ph$ph = $vdg_this"
  echo "vds_bank_off_ph$ph = $vbank_this"
  echo "vstack_ph$ph = $vstack_this"
end

echo "code_best = $code_best"
echo "vdg_switch = $vdg_switch_all"
echo "vdg_switch_phase = $vdg_switch_ph"
echo "vdg_switch_code = $vdg_switch_code"
echo "vgs_switch = $vgs_switch_all"
echo "vgs_switch_phase = $vgs_switch_ph"
echo "vgs_switch_code = $vgs_switch_code"
echo "vds_bank_off = $vds_bank_off_all"
echo "vds_bank_off_phase = $vds_bank_off_ph"
echo "vds_bank_off_code = $vds_bank_off_code"
echo "vds_driver = $vds_driver_all"
echo "vds_driver_phase = $vds_driver_ph"
echo "vds_driver_code = $vds_driver_code"
echo "vgd_driver = $vgd_driver_all"
echo "vgd_driver_phase = $vgd_driver_ph"
echo "vgd_driver_code = $vgd_driver_code"
echo "vds_cascode = $vds_cascode_all"
echo "vds_cascode_phase = $vds_cascode_ph"
echo "vds_cascode_code = $vds_cascode_code"
echo "vgd_cascode = $vgd_cascode_all"
echo "vgd_cascode_phase = $vgd_cascode_ph"
echo "vgd_cascode_code = $vgd_cascode_code"
echo "vstack = $vstack_all"
echo "vstack_phase = $vstack_ph"
echo "vstack_code = $vstack_code"
echo "vpeak = $vpeak_all"
.endc
.end
