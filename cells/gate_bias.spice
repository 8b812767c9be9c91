* gate_bias: switch and driver gate bias from replicas
.subckt gate_bias vdrv sw_gate drv_gate vss

* switch replica, four separate fingers to average their mismatch
XMH1 nh nh vss vss sg13_hv_nmos w=5u l=0.45u ng=1
XMH2 nh nh vss vss sg13_hv_nmos w=5u l=0.45u ng=1
XMH3 nh nh vss vss sg13_hv_nmos w=5u l=0.45u ng=1
XMH4 nh nh vss vss sg13_hv_nmos w=5u l=0.45u ng=1
* About 4 kohm: 100 uA, so the bias sits about 0.14 V above the switch
* threshold and moves with it. The extra bias shortens the gate swing that
* the switch needs, which keeps its oxide under 3.3 V at fast_cold.
XRH1 vdrv nh vss rppd w=0.5u l=8u
* 1 pF against the replica's RF ripple
XCH nh vss cap_cmim w=26u l=26u
* 10 kohm feed: sw_gate recovers from the RF turn-on dip in about 25 ns
XRHF nh sw_gate vss rppd w=0.5u l=20u

* driver replica, one 2 um finger
XML1 nl nl vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* 12 kohm: a low idle current, so the driver runs class AB and its
* current rises with the drive
XRL1 vdrv nl vss rppd w=1u l=44.8u
XCL nl vss cap_cmim w=26u l=26u
* 20 kohm feed, light against the resonant driver gate
XRLF nl drv_gate vss rppd w=0.5u l=44u
.ends gate_bias
