* switch: class-E output device
.subckt switch d g vss
* 80 fingers of 5 um: 400 um carries the 7 mW stage at slow_hot with the
* gate swing that the driver can give; 300 um lost 0.4 dB there
XM1 d g vss vss sg13_hv_nmos w=400u l=0.45u ng=80
.ends switch
