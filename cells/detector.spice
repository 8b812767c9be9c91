* detector: tapped MOS-diode rectifier on rf_out and a matched reference
* The RF on each diode's source lowers its mean Vgs, so det_p rises above
* det_n, and both follow vdrv alike. The reference half is the rectifier
* line by line, with its tap on vss.
.subckt detector rf_out vdrv det_p det_n vss

* tap: 96 fF and 5 kohm, then 38 fF to ground; the pole near 0.9 GHz
* keeps the load harmonics out of the reading
XCTP rf_out tp cap_cmim w=8u l=8u
XCTN vss tn cap_cmim w=8u l=8u
XRTP tp ap vss rppd w=0.5u l=9.5u
XRTN tn an vss rppd w=0.5u l=9.5u
XCAP ap vss cap_cmim w=5u l=5u
XCAN an vss cap_cmim w=5u l=5u

* diodes: sg13_lv for headroom at 1.08 V; 4u x 0.5u for 1.5 mV offset
XMP vdrv vdrv ap vss sg13_lv_nmos w=4u l=0.5u ng=1
XMN vdrv vdrv an vss sg13_lv_nmos w=4u l=0.5u ng=1

* filter, first section, 25 kohm
XRF1P ap fp vss rppd w=0.5u l=48u
XRF1N an fn vss rppd w=0.5u l=48u
XCF1P fp vss cap_cmim w=4u l=4u
XCF1N fn vss cap_cmim w=4u l=4u

* bias, 150 kohm for 4.6 uA; behind the first filter resistor so that its
* own capacitance stays off the RF node
XRSP fp vss vss rppd w=0.5u l=300u
XRSN fn vss vss rppd w=0.5u l=300u

* filter, second section, 25 kohm
XRF2P fp det_p vss rppd w=0.5u l=48u
XRF2N fn det_n vss rppd w=0.5u l=48u
XCF2P det_p vss cap_cmim w=5.2u l=5.2u
XCF2N det_n vss cap_cmim w=5.2u l=5.2u
.ends detector
