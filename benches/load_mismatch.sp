deltae load mismatch, VSWR 3:1 at eight phases, best code and code 0
.include benches/chain_tb.sp

* code of best efficiency at fast_cold, the one place to change it
.param code_best = 7
Vcode code_level 0 {code_best}

* The antenna is 50 ohm x (1 + Gamma)/(1 - Gamma) with |Gamma| = 0.5, outside
* the rf_out pad, taken in parallel form. Rload of chain_tb is altered to the
* parallel resistance and one of these ideal parts carries the susceptance,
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

save rf_out vdd_src vdrv vdd#branch xdut.drain xdut.xhalf.sw_gate
save xdut.xhalf.drv_gate xdut.xhalf.drv_drain xdut.xhalf.xcore.xdriver_mid
save xdut.xhalf.xcore.xbank_n0 xdut.xhalf.xcore.xbank_n1 xdut.xhalf.xcore.xbank_n2 xdut.xhalf.xcore.xbank_n3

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

* running maxima and where they occur
set vdg_all = 0
set vdg_ph = 0
set vdg_code = 0
set vbank_all = 0
set vbank_ph = 0
set vbank_code = 0
set vstack_all = 0
set vstack_ph = 0
set vstack_code = 0
set vds_drv_all = 0
set vgd_drv_all = 0
set vds_cas_all = 0
set vgd_cas_all = 0
set vgs_all = 0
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
  let pvdd_t = -v(vdd_src)*i(Vdd)
  let vdg_t = v(xdut.drain) - v(xdut.xhalf.sw_gate)
  let vmid_t = v(xdut.xhalf.xcore.xdriver_mid)
  let vgd_drv_t = vmid_t - v(xdut.xhalf.drv_gate)
  let vds_cas_t = v(xdut.xhalf.drv_drain) - vmid_t
  let vgd_cas_t = v(xdut.xhalf.drv_drain) - v(vdrv)

  foreach run 0 1

    * code 0 first (every bank switch off), then the best code
    if $run = 0
      set tag = code0
      set code_now = 0
      set bit0 = 0
      set bit1 = 0
      set bit2 = 0
      set bit3 = 0
      let t_end = t_end_code0
    else
      set tag = best
      set code_now = $code_best
      set bit0 = $best_b0
      set bit1 = $best_b1
      set bit2 = $best_b2
      set bit3 = $best_b3
      let t_end = t_end_best
    end
    let t_mid = t_end - 10/2.44e9

    * The shunt L or C shares rf_out with Rload, so the fundamental of
    * v(rf_out) across the parallel resistance is the delivered power.
    meas tran a1 integ vcos from=$&t_mid to=$&t_end
    meas tran b1 integ vsin from=$&t_mid to=$&t_end
    meas tran pvdd_integral integ pvdd_t from=$&t_mid to=$&t_end
    let pvdd = pvdd_integral/(t_end - t_mid)
    let amp_a = 2*a1/(t_end - t_mid)
    let amp_b = 2*b1/(t_end - t_mid)
    let pout_mw = 1000*(amp_a^2 + amp_b^2)/(2*$rp_now)
    let pout_dbm = 10*log10(pout_mw)
    let de_pct = 100*pout_mw/(1000*pvdd)

    * device voltages
    meas tran vdg max vdg_t from=$&t_mid to=$&t_end
    meas tran vg_max max v(xdut.xhalf.sw_gate) from=$&t_mid to=$&t_end
    meas tran vg_min min v(xdut.xhalf.sw_gate) from=$&t_mid to=$&t_end
    meas tran vd_max max v(xdut.drain) from=$&t_mid to=$&t_end
    meas tran vb0 max v(xdut.xhalf.xcore.xbank_n0) from=$&t_mid to=$&t_end
    meas tran vb1 max v(xdut.xhalf.xcore.xbank_n1) from=$&t_mid to=$&t_end
    meas tran vb2 max v(xdut.xhalf.xcore.xbank_n2) from=$&t_mid to=$&t_end
    meas tran vb3 max v(xdut.xhalf.xcore.xbank_n3) from=$&t_mid to=$&t_end
    meas tran vds_drv max vmid_t from=$&t_mid to=$&t_end
    meas tran vgd_drv max vgd_drv_t from=$&t_mid to=$&t_end
    meas tran vds_cas max vds_cas_t from=$&t_mid to=$&t_end
    meas tran vgd_cas max vgd_cas_t from=$&t_mid to=$&t_end
    let vgs = max(vg_max, -vg_min)

    * off bits only: an on bit's node sits near ground
    let vbank = max(max((1 - $bit0)*vb0, (1 - $bit1)*vb1), max((1 - $bit2)*vb2, (1 - $bit3)*vb3))
    let vstack = max(max(vds_drv, vgd_drv), max(vds_cas, vgd_cas))

    echo "pout_dbm_ph{$ph}_$tag = $&pout_dbm"
    echo "de_pct_ph{$ph}_$tag = $&de_pct"
    echo "vpeak_ph{$ph}_$tag = $&vd_max"
    echo "vg_switch_min_ph{$ph}_$tag = $&vg_min"

    * maxima, with the phase and code where each occurs
    if vdg > $vdg_all
      set vdg_all = "$&vdg"
      set vdg_ph = $ph
      set vdg_code = $code_now
    end
    if vbank > $vbank_all
      set vbank_all = "$&vbank"
      set vbank_ph = $ph
      set vbank_code = $code_now
    end
    if vstack > $vstack_all
      set vstack_all = "$&vstack"
      set vstack_ph = $ph
      set vstack_code = $code_now
    end
    if vdg > $vdg_this
      set vdg_this = "$&vdg"
    end
    if vbank > $vbank_this
      set vbank_this = "$&vbank"
    end
    if vstack > $vstack_this
      set vstack_this = "$&vstack"
    end
    if vds_drv > $vds_drv_all
      set vds_drv_all = "$&vds_drv"
    end
    if vgd_drv > $vgd_drv_all
      set vgd_drv_all = "$&vgd_drv"
    end
    if vds_cas > $vds_cas_all
      set vds_cas_all = "$&vds_cas"
    end
    if vgd_cas > $vgd_cas_all
      set vgd_cas_all = "$&vgd_cas"
    end
    if vgs > $vgs_all
      set vgs_all = "$&vgs"
    end
    if vd_max > $vpeak_all
      set vpeak_all = "$&vd_max"
    end

    * Both windows share one plot, where a failed measure would keep the code 0
    * value; drop them so that the best code's figures cannot be stale.
    unlet a1 b1 pvdd amp_a amp_b pout_mw pout_dbm de_pct
    unlet vdg vg_max vg_min vd_max vb0 vb1 vb2 vb3 vds_drv vgd_drv vds_cas vgd_cas vgs vbank vstack
  end

  * drop the run to keep the memory down
  destroy $curplot

  echo "vdg_switch_ph$ph = $vdg_this"
  echo "vds_bank_off_ph$ph = $vbank_this"
  echo "vstack_ph$ph = $vstack_this"
end

echo "code_best = $code_best"
echo "vdg_switch = $vdg_all"
echo "vdg_switch_phase = $vdg_ph"
echo "vdg_switch_code = $vdg_code"
echo "vds_bank_off = $vbank_all"
echo "vds_bank_off_phase = $vbank_ph"
echo "vds_bank_off_code = $vbank_code"
echo "vstack = $vstack_all"
echo "vstack_phase = $vstack_ph"
echo "vstack_code = $vstack_code"
echo "vds_driver = $vds_drv_all"
echo "vgd_driver = $vgd_drv_all"
echo "vds_cascode = $vds_cas_all"
echo "vgd_cascode = $vgd_cas_all"
echo "vgs_switch = $vgs_all"
echo "vpeak = $vpeak_all"
.endc
.end
