* switch: class-E output device
.subckt switch d g vss
* 80 fingers of 5 um: Ron near 8 ohm at the gate crest against about 250 fF
* in circuit; wider cost more gate drive than it saved in conduction loss
XM1 d g vss vss sg13_hv_nmos w=300u l=0.45u ng=60
.ends switch
