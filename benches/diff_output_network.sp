diff_output_network: drain load, f0 efficiency and harmonic rejection of the output network
.include cells/coil.spice
.include cells/output_network.spice

* stand-in for one half at its drain: the switch's shunt capacitance and the feed
.param cdrain=0.7p lfeed=2.75n
.subckt half_stand_in d
Cd d 0 {cdrain}
XLf d 0 coil l={lfeed}
.ends half_stand_in

* reference: the first cut's plain lattice balun (arms of 80 ohm at 2.44 GHz,
* 10 pF DC blocks in the coil arms), the network of the -15.2 and -14.2 dBm runs
.subckt plain_lattice drain_a drain_b rf_out vss
XCblka drain_a la cap_cmim w=82u l=82u
XLa la rf_out coil l=5.22n
XCa drain_b rf_out cap_cmim w=23.3u l=23.3u
XCb drain_a vss cap_cmim w=23.3u l=23.3u
XLb drain_b lb coil l=5.22n
XCblkb lb vss cap_cmim w=82u l=82u
XCout rf_out vss cparasitic c=15f
.ends plain_lattice

* one copy per network (n = output_network, r = plain_lattice) and drive
* (d = differential, c = common-mode). Each drain takes 1 A from its source:
* antiphase for d, in phase for c. The sense sources carry the current that
* each drain delivers into the network.
Ind_a 0 nd_a ac 1 0
Ind_b 0 nd_b ac 1 180
Inc_a 0 nc_a ac 1 0
Inc_b 0 nc_b ac 1 0
Ird_a 0 rd_a ac 1 0
Ird_b 0 rd_b ac 1 180
Irc_a 0 rc_a ac 1 0
Irc_b 0 rc_b ac 1 0
Xhnd_a nd_a half_stand_in
Xhnd_b nd_b half_stand_in
Xhnc_a nc_a half_stand_in
Xhnc_b nc_b half_stand_in
Xhrd_a rd_a half_stand_in
Xhrd_b rd_b half_stand_in
Xhrc_a rc_a half_stand_in
Xhrc_b rc_b half_stand_in
Vsa nd_a nd_sa 0
Vsb nd_b nd_sb 0
Xnd nd_sa nd_sb out_nd 0 output_network
Xnc nc_a nc_b out_nc 0 output_network
Xrd rd_a rd_b out_rd 0 plain_lattice
Xrc rc_a rc_b out_rc 0 plain_lattice

* the output pad and the 50 ohm load
Cpad_nd out_nd 0 50f
Rload_nd out_nd 0 50
Cpad_nc out_nc 0 50f
Rload_nc out_nc 0 50
Cpad_rd out_rd 0 50f
Rload_rd out_rd 0 50
Cpad_rc out_rc 0 50f
Rload_rc out_rc 0 50

.control
* points at f0, 2f0 and 3f0
ac lin 3 2.44e9 7.32e9
* differential load, and the load that each drain sees in antiphase drive
let zdiff = (v(nd_sa) - v(nd_sb))/i(Vsa)
let za = v(nd_sa)/i(Vsa)
let zb = v(nd_sb)/i(Vsb)
let r_drain = real(zdiff[0])
let x_drain = imag(zdiff[0])
let r_a = real(za[0])
let x_a = imag(za[0])
let r_b = real(zb[0])
let x_b = imag(zb[0])
let balance = 20*log10(abs(za[0])/abs(zb[0]))
let skew = 180/pi*ph(za[0]/zb[0])
* efficiency: power into the 50 ohm over the power that the drains deliver
* (both as Re(V x conj(I)), twice the power)
let p_in = real(v(nd_sa))*real(i(Vsa)) + imag(v(nd_sa))*imag(i(Vsa)) + real(v(nd_sb))*real(i(Vsb)) + imag(v(nd_sb))*imag(i(Vsb))
let p_out = abs(v(out_nd))^2/50
let eff = 100*p_out[0]/p_in[0]
* transfer from 1 A in each drain to the output, and the rejection against the plain lattice
let t_f0 = abs(v(out_nd)[0])
let t_2f0 = abs(v(out_nc)[1])
let t_3f0 = abs(v(out_nd)[2])
let rej_2f0 = 20*log10(abs(v(out_rc)[1])/t_2f0)
let rej_3f0 = 20*log10(abs(v(out_rd)[2])/t_3f0)
echo "r_drain_ohm = $&r_drain"
echo "x_drain_ohm = $&x_drain"
echo "r_drain_a_ohm = $&r_a"
echo "x_drain_a_ohm = $&x_a"
echo "r_drain_b_ohm = $&r_b"
echo "x_drain_b_ohm = $&x_b"
echo "balance_db = $&balance"
echo "skew_deg = $&skew"
echo "eff_pct = $&eff"
echo "transfer_f0_ohm = $&t_f0"
echo "transfer_2f0_cm_ohm = $&t_2f0"
echo "transfer_3f0_ohm = $&t_3f0"
echo "rej_2f0_db = $&rej_2f0"
echo "rej_3f0_db = $&rej_3f0"
.endc
.end
