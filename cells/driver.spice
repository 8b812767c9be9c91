* driver: common-source stage ahead of the switch
.subckt driver g d o vss
* 30 fingers of 2 um: about 5 mA at the bias replica's gate voltage
XM1 d g vss vss sg13_lv_nmos w=45u l=0.13u ng=22
* interstage DC block, in series with Ls
XCc d o cap_cmim w=62u l=62u
.ends driver
