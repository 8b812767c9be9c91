* trim_bank: drain shunt capacitance, fixed part plus four binary groups
.subckt trim_bank d trim3 trim2 trim1 trim0 vdrv vss
* fixed part: the switch already gives most of the shunt capacitance, so
* this only centres the efficiency peak near code 8 at tt
XCfix d vss cap_cmim w=3u l=3u

* unit: 48 fF MIM, so that a code step moves the efficiency by more than
* the detector's error; its 56 um switch keeps the Q near 16 when on and
* leaves about 15 fF when off. 50 kohm to vdrv holds an off node above
* ground, so its junction never conducts on the drain swing.
* bit 0: 1 unit
XC0_0 d n0 cap_cmim w=5.6u l=5.6u
XM0_0 n0 trim0 vss vss sg13_hv_nmos w=56u l=0.45u ng=14
XR0 n0 vdrv vss rppd w=0.5u l=100u b=0

* bit 1: 2 units
XC1_0 d n1 cap_cmim w=5.6u l=5.6u
XC1_1 d n1 cap_cmim w=5.6u l=5.6u
XM1_0 n1 trim1 vss vss sg13_hv_nmos w=56u l=0.45u ng=14
XM1_1 n1 trim1 vss vss sg13_hv_nmos w=56u l=0.45u ng=14
XR1 n1 vdrv vss rppd w=0.5u l=100u b=0

* bit 2: 4 units
XC2_0 d n2 cap_cmim w=5.6u l=5.6u
XC2_1 d n2 cap_cmim w=5.6u l=5.6u
XC2_2 d n2 cap_cmim w=5.6u l=5.6u
XC2_3 d n2 cap_cmim w=5.6u l=5.6u
XM2_0 n2 trim2 vss vss sg13_hv_nmos w=56u l=0.45u ng=14
XM2_1 n2 trim2 vss vss sg13_hv_nmos w=56u l=0.45u ng=14
XM2_2 n2 trim2 vss vss sg13_hv_nmos w=56u l=0.45u ng=14
XM2_3 n2 trim2 vss vss sg13_hv_nmos w=56u l=0.45u ng=14
XR2 n2 vdrv vss rppd w=0.5u l=100u b=0

* bit 3: 8 units
XC3_0 d n3 cap_cmim w=5.6u l=5.6u
XC3_1 d n3 cap_cmim w=5.6u l=5.6u
XC3_2 d n3 cap_cmim w=5.6u l=5.6u
XC3_3 d n3 cap_cmim w=5.6u l=5.6u
XC3_4 d n3 cap_cmim w=5.6u l=5.6u
XC3_5 d n3 cap_cmim w=5.6u l=5.6u
XC3_6 d n3 cap_cmim w=5.6u l=5.6u
XC3_7 d n3 cap_cmim w=5.6u l=5.6u
XM3_0 n3 trim3 vss vss sg13_hv_nmos w=56u l=0.45u ng=14
XM3_1 n3 trim3 vss vss sg13_hv_nmos w=56u l=0.45u ng=14
XM3_2 n3 trim3 vss vss sg13_hv_nmos w=56u l=0.45u ng=14
XM3_3 n3 trim3 vss vss sg13_hv_nmos w=56u l=0.45u ng=14
XM3_4 n3 trim3 vss vss sg13_hv_nmos w=56u l=0.45u ng=14
XM3_5 n3 trim3 vss vss sg13_hv_nmos w=56u l=0.45u ng=14
XM3_6 n3 trim3 vss vss sg13_hv_nmos w=56u l=0.45u ng=14
XM3_7 n3 trim3 vss vss sg13_hv_nmos w=56u l=0.45u ng=14
XR3 n3 vdrv vss rppd w=0.5u l=100u b=0

.ends trim_bank
