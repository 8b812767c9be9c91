* driver: sg13_lv common-source stage and sg13_lv cascode ahead of the switch
.subckt driver g d o vdrv vss
* 100 fingers of 2 um, biased just above threshold so the stage runs near
* class C: the input swing of about 0.3 V lifts its mean current from
* 2.5 mA to 4.5 mA at tt, and narrower stages lost the gate swing at slow_hot
XM1 mid g vss vss sg13_lv_nmos w=200u l=0.13u ng=100
* cascode with its gate on vdrv: it takes the drain swing off the lower
* device; 1.5 times wider, so the middle node stays above 0.2 V at the
* current peak
XM2 d vdrv mid vss sg13_lv_nmos w=300u l=0.13u ng=150
* interstage DC block in series with Ls, 5.4 pF: 12 ohm against Ls's 172
XCc d o cap_cmim w=60u l=60u
.ends driver
