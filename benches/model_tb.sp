* output-stage block runs for the model, on the chain's cells
.include cells/coil.spice
.include cells/deltae.spice
.options method=gear reltol=1e-4

* supplies stiff at the pins: each block sees the macro's own node
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdrv}

* gate waveform: the chain's drive into the core. Its drain sits on vdd
* behind eight harmonic sources, idle at first and then set to the modelled
* drain; the AC probe gives the gate's response to the drain through Cgd.
.param vsrc=0.2243
Vin src 0 dc 0 sin(0 {vsrc} 2.44e9)
Rsrc src rf_in 50
Cpad_in rf_in 0 50f
Xdrive rf_in drv_gate drv_drain drv_out sw_gate vdrv 0 drive_network
Vgate_d gate_d h1 dc 0 ac 1
Vh1 h1 h2 dc 0 sin(0 0 2.44e9 0 0 0)
Vh2 h2 h3 dc 0 sin(0 0 4.88e9 0 0 0)
Vh3 h3 h4 dc 0 sin(0 0 7.32e9 0 0 0)
Vh4 h4 h5 dc 0 sin(0 0 9.76e9 0 0 0)
Vh5 h5 h6 dc 0 sin(0 0 12.20e9 0 0 0)
Vh6 h6 h7 dc 0 sin(0 0 14.64e9 0 0 0)
Vh7 h7 h8 dc 0 sin(0 0 17.08e9 0 0 0)
Vh8 h8 vdd dc 0 sin(0 0 19.52e9 0 0 0)
Xcore_gate drv_gate drv_drain drv_out sw_gate gate_d 0 0 0 0 vdrv 0 core
Xbias vdrv sw_gate drv_gate 0 gate_bias

* switch current against gate and drain, bank off and driver idle
Vsw_d sw_d 0 0
Vsw_g sw_g 0 0
Xcore_iv 0 vdrv 0 sw_g sw_d 0 0 0 0 vdrv 0 core

* drain charge: a 0.2 ns ramp to 3.3 V with the gate held off; the bank's
* off nodes leak nothing through their 50 kohm holds in that time
Vq_d q_d 0 pwl(0 0 0.1n 0 0.3n 3.3)
Vq_g q_g 0 0
Xcore_charge 0 vdrv 0 q_g q_d 0 0 0 0 vdrv 0 core

* gate-to-drain charge: the gate ramped from -1 V to 2.4 V in the same
* 0.2 ns, drain held at 0 V, where the switch sits while it turns off
Vc_d c_d 0 0
Vc_g c_g 0 pwl(0 -1.0 0.1n -1.0 0.3n 2.4)
Xcore_cdg 0 vdrv 0 c_g c_d 0 0 0 0 vdrv 0 core

* bank per code: drain on vdd behind a 1 V AC probe, gate held off,
* trim pins through 1 kohm as in the chain
Vbank_ac bank_d vdd dc 0 ac 1
Vt3 t3_src 0 0
Vt2 t2_src 0 0
Vt1 t1_src 0 0
Vt0 t0_src 0 0
Rt3 t3_src bt3 1k
Rt2 t2_src bt2 1k
Rt1 t1_src bt1 1k
Rt0 t0_src bt0 1k
Xcore_bank 0 vdrv 0 0 bank_d bt3 bt2 bt1 bt0 vdrv 0 core

* output side from the drain: load network, detector, pad and 50 ohm
Vout_ac out_d vdd dc 0 ac 1
Xload out_d rf_out 0 load_network
Xdet rf_out vdrv det_p det_n 0 detector
Cpad_out rf_out 0 50f
Rload rf_out 0 50

* DC feed, supply end grounded
Vfeed_ac feed_d 0 dc 0 ac 1
Xfeed 0 feed_d dc_feed

* switch threshold replica: one finger at 100 nA x W/L and 0.1 V
Vrep_d rep_d 0 0.1
Vrep_g rep_g 0 0.6
XMrep rep_d rep_g 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
