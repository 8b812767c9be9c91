* differential chain testbench body, shared by the diff_chain deck and the differential trim
.include cells/coil.spice
.include cells/deltae_diff.spice
.options method=gear reltol=1e-4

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

* -9 dBm available from 50 ohm at 2.44 GHz
.param vsrc=0.2243
Vin src 0 dc 0 sin(0 {vsrc} 2.44e9)
Rsrc src rf_in 50
Cpad_in rf_in 0 50f

Xdut rf_in rf_out vdd vdrv trim3 trim2 trim1 trim0 det_p det_n 0 deltae_diff

Cpad_out rf_out 0 50f
Rload rf_out 0 50

* one bank unit alone, charged at 0.5 V/ns, gives the unit capacitance
Vunit unit 0 pwl(0 0 2n 1)
XCunit unit 0 cap_cmim w=6.2u l=6.2u

* switch threshold replica: one finger at 100 nA x W/L and 0.1 V
Vrep_d rep_d 0 0.1
Vrep_g rep_g 0 0.6
XMrep rep_d rep_g 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
