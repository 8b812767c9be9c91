* gate_bias: switch and driver gate bias from replicas
.subckt gate_bias vdrv sw_gate drv_gate vss

* switch replica, four separate fingers to average their mismatch
XMH1 nh nh vss vss sg13_hv_nmos w=5u l=0.45u ng=1
XMH2 nh nh vss vss sg13_hv_nmos w=5u l=0.45u ng=1
XMH3 nh nh vss vss sg13_hv_nmos w=5u l=0.45u ng=1
XMH4 nh nh vss vss sg13_hv_nmos w=5u l=0.45u ng=1
* About 420 ohm: 0.46 mA, so the bias sits about 0.4 V above the switch
* threshold and moves with it. The gate's capacitance collapses below
* threshold, so the high bias buys the on-state overdrive that the driver
* cannot give in swing, and it lifts the gate's lowest point, which sets
* the drain-to-gate voltage into a mismatched load at code 0.
XRH1 vdrv nh vss rppd w=2u l=2.8u
* 1 pF against the replica's RF ripple
XCH nh vss cap_cmim w=26u l=26u
* 1.4 kohm feed: with Cc and the gate on sw_gate the bias's time constant
* is 9 to 12.5 ns. It takes about 0.3 mW of the gate's RF at tt, and 10 kohm
* left the gate 25 to 31 mV short of its bias at 64 ns (design notes)
XRHF nh sw_gate vss rppd w=0.5u l=2.5u

* driver replica, one 2 um finger
XML1 nl nl vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* about 18 kohm from the switch replica's node: 25 uA, so the 100-finger
* driver idles near 2.7 mA and runs close to class C, its current rising
* with the drive. Fed from nh, which sits above the hv threshold, the
* current follows process rather than vdrv, so the slow corners keep
* their drive and the fast corners gain less of it.
XRL1 nh nl vss rppd w=0.5u l=52u
XCL nl vss cap_cmim w=26u l=26u
* 4.3 kohm feed: with Cin on drv_gate the driver bias's time constant is
* 16 to 27 ns, where 23 kohm gave 60 to 80 ns and left the supply current
* 0.05 % short at 64 ns; it costs 0.02 dB at slow_hot
XRLF nl drv_gate vss rppd w=0.5u l=8u
.ends gate_bias
