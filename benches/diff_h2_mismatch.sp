deltae_diff 2nd harmonic at the production code, one mismatch sample a run
.include benches/diff_chain_tb.sp

* the code that tt's production search picks; mismatch does not move it, so every
* sample holds it from power-up and is read in the search's first window
.param code_trim = 5
Vcode code_level 0 {code_trim}

.control
save rf_out vdd_src vdd#branch xdut.drain_a xdut.drain_b

* bits of the code
let code = @vcode[dc]
let vdrv_level = @vdrv[dc]
let level0 = vdrv_level*(code - 2*floor(code/2))
let level1 = vdrv_level*(floor(code/2) - 2*floor(code/4))
let level2 = vdrv_level*(floor(code/4) - 2*floor(code/8))
let level3 = vdrv_level*(floor(code/8) - 2*floor(code/16))
alter Vt0 dc=$&level0
alter Vt1 dc=$&level1
alter Vt2 dc=$&level2
alter Vt3 dc=$&level3
tran 3p 84.09836n 0 3p

let t_end = 84.09836n
let t_mid = t_end - 10/2.44e9
let ph = 2*pi*2.44e9*time
let vcos = v(rf_out)*cos(ph)
let vsin = v(rf_out)*sin(ph)
let vcos2 = v(rf_out)*cos(2*ph)
let vsin2 = v(rf_out)*sin(2*ph)
let vcos3 = v(rf_out)*cos(3*ph)
let vsin3 = v(rf_out)*sin(3*ph)
let pvdd_t = -v(vdd_src)*i(Vdd)
meas tran a1 integ vcos from=$&t_mid to=$&t_end
meas tran b1 integ vsin from=$&t_mid to=$&t_end
meas tran a2 integ vcos2 from=$&t_mid to=$&t_end
meas tran b2 integ vsin2 from=$&t_mid to=$&t_end
meas tran a3 integ vcos3 from=$&t_mid to=$&t_end
meas tran b3 integ vsin3 from=$&t_mid to=$&t_end
meas tran pvdd_integral integ pvdd_t from=$&t_mid to=$&t_end
let span = t_end - t_mid
let pout_mw = 1000*((2*a1/span)^2 + (2*b1/span)^2)/100
let pout_dbm = 10*log10(pout_mw)
let h2_dbm = 10*log10(1000*((2*a2/span)^2 + (2*b2/span)^2)/100)
let h3_dbm = 10*log10(1000*((2*a3/span)^2 + (2*b3/span)^2)/100)
let de_pct = 100*pout_mw/(1000*pvdd_integral/span)

* the drains' balance over the same sample
let dcos_a = v(xdut.drain_a)*cos(ph)
let dsin_a = v(xdut.drain_a)*sin(ph)
let dcos_b = v(xdut.drain_b)*cos(ph)
let dsin_b = v(xdut.drain_b)*sin(ph)
meas tran dc_a integ dcos_a from=$&t_mid to=$&t_end
meas tran ds_a integ dsin_a from=$&t_mid to=$&t_end
meas tran dc_b integ dcos_b from=$&t_mid to=$&t_end
meas tran ds_b integ dsin_b from=$&t_mid to=$&t_end
let drain_ratio = -(dc_a + j(-ds_a))/(dc_b + j(-ds_b))
let balance_db = 20*log10(mag(drain_ratio))
let balance_deg = 180 + 180/pi*ph(drain_ratio)
let balance_db_off = abs(balance_db)
let balance_deg_off = abs(balance_deg - 180)

echo "code = $&code"
echo "h2_dbm = $&h2_dbm"
echo "h3_dbm = $&h3_dbm"
echo "pout_dbm = $&pout_dbm"
echo "de_pct = $&de_pct"
echo "balance_db = $&balance_db"
echo "balance_deg = $&balance_deg"
echo "balance_db_off = $&balance_db_off"
echo "balance_deg_off = $&balance_deg_off"
.endc
.end
