* trim_bank: drain shunt capacitance in four binary groups
.subckt trim_bank d trim3 trim2 trim1 trim0 vdrv vss
* unit: 58 fF MIM on an 80 um switch, Q near 20 at tt when on. Off, the
* unit leaves its share of the switch junction and the bit's wiring in series
* with the MIM, so a code step is about 35 fF on the extracted core. The
* 48 fF unit of the schematic gave 26 fF steps there and too flat a peak.
* Wider switches cut the on loss but raise the off floor and shrink the step.
* 50 kohm to vdrv holds an off node above ground, so its junction never
* conducts on the drain swing. The drawn drain's wiring, about 100 fF, takes
* the place of the schematic's fixed MIM.
* bit 0: 1 unit
XC0_0 d n0 cap_cmim w=6.2u l=6.2u
XM0_0 n0 trim0 vss vss sg13_hv_nmos w=80u l=0.45u ng=20
XR0 n0 vdrv vss rppd w=0.5u l=100u b=0

* bit 1: 2 units
XC1_0 d n1 cap_cmim w=6.2u l=6.2u
XC1_1 d n1 cap_cmim w=6.2u l=6.2u
XM1_0 n1 trim1 vss vss sg13_hv_nmos w=80u l=0.45u ng=20
XM1_1 n1 trim1 vss vss sg13_hv_nmos w=80u l=0.45u ng=20
XR1 n1 vdrv vss rppd w=0.5u l=100u b=0

* bit 2: 4 units
XC2_0 d n2 cap_cmim w=6.2u l=6.2u
XC2_1 d n2 cap_cmim w=6.2u l=6.2u
XC2_2 d n2 cap_cmim w=6.2u l=6.2u
XC2_3 d n2 cap_cmim w=6.2u l=6.2u
XM2_0 n2 trim2 vss vss sg13_hv_nmos w=80u l=0.45u ng=20
XM2_1 n2 trim2 vss vss sg13_hv_nmos w=80u l=0.45u ng=20
XM2_2 n2 trim2 vss vss sg13_hv_nmos w=80u l=0.45u ng=20
XM2_3 n2 trim2 vss vss sg13_hv_nmos w=80u l=0.45u ng=20
XR2 n2 vdrv vss rppd w=0.5u l=100u b=0

* bit 3: 8 units
XC3_0 d n3 cap_cmim w=6.2u l=6.2u
XC3_1 d n3 cap_cmim w=6.2u l=6.2u
XC3_2 d n3 cap_cmim w=6.2u l=6.2u
XC3_3 d n3 cap_cmim w=6.2u l=6.2u
XC3_4 d n3 cap_cmim w=6.2u l=6.2u
XC3_5 d n3 cap_cmim w=6.2u l=6.2u
XC3_6 d n3 cap_cmim w=6.2u l=6.2u
XC3_7 d n3 cap_cmim w=6.2u l=6.2u
XM3_0 n3 trim3 vss vss sg13_hv_nmos w=80u l=0.45u ng=20
XM3_1 n3 trim3 vss vss sg13_hv_nmos w=80u l=0.45u ng=20
XM3_2 n3 trim3 vss vss sg13_hv_nmos w=80u l=0.45u ng=20
XM3_3 n3 trim3 vss vss sg13_hv_nmos w=80u l=0.45u ng=20
XM3_4 n3 trim3 vss vss sg13_hv_nmos w=80u l=0.45u ng=20
XM3_5 n3 trim3 vss vss sg13_hv_nmos w=80u l=0.45u ng=20
XM3_6 n3 trim3 vss vss sg13_hv_nmos w=80u l=0.45u ng=20
XM3_7 n3 trim3 vss vss sg13_hv_nmos w=80u l=0.45u ng=20
XR3 n3 vdrv vss rppd w=0.5u l=100u b=0

* RF bypass on each bit's gate line, about ten times the bit's Cgd: an off
* gate left on its 1 kohm pin feed follows the drain through Cgd and burned
* 2 % of the supply power in the pin resistance
XCG0 trim0 vss cap_cmim w=13u l=13u
XCG1 trim1 vss cap_cmim w=18.2u l=18.2u
XCG2 trim2 vss cap_cmim w=25.8u l=25.8u
XCG3 trim3 vss cap_cmim w=36.5u l=36.5u

.ends trim_bank
