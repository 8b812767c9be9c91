* output_network: lattice balun from the two drains to the 50 ohm output, with
* a harmonic filter. 2f0 is common-mode at the drains and 3f0 differential;
* the lattice passes both, so the filter sits on its 50 ohm side.
*
* Lattice (Rd = 175 ohm differential, 87.5 ohm a half): each arm starts at
* X = sqrt(Rd x 50) = 94 ohm at 2.44 GHz. The four arm values are trimmed on
* benches/diff_output_network.sp to Z = Rd/2 + j0 at each drain in antiphase
* drive; they absorb the filter's reactance at f0. No trap sits at the drains'
* virtual ground: one of 0.215 pF a drain cost 5 points of drain efficiency,
* since it shorts the drains' 2nd harmonic that the class-E waveform needs.
*
* Filter: every notch moves by 5 % with the MIMs' 10 % spread, so the 2f0
* rejection comes from two traps stagger-tuned at 1.91 and 2.01 x f0, one on
* each side of a series 3f0 tank, and the 3f0 trap is tuned high where the
* slow corners' larger MIMs pull it down. The set gives the most efficiency
* from the drains (76.2 %, against 85.3 % for the lattice alone) with at
* least 38 dB at 2f0 with the MIMs 10 % low (the fast corners, where the 2nd
* harmonic is largest) and 37 dB at 3f0 with them 10 % high (the slow corners,
* where the 3rd is). Design notes, "Differential mode".
.subckt output_network drain_a drain_b rf_out vss

* lattice: drain_a -> coil -> output, drain_b -> MIM -> output, drain_a -> MIM
* -> ground, drain_b -> coil -> ground
* 103.5 ohm, less the 6.5 ohm of its DC block
XLao drain_a ao_blk coil l=6.748n
* 10 pF DC block, since the drains sit at vdd
XCao ao_blk lat_out cap_cmim w=82u l=82u
* 0.67 pF, 98 ohm
XCbo drain_b lat_out cap_cmim w=21.02u l=21.02u
* 0.60 pF, 109 ohm
XCag drain_a vss cap_cmim w=19.93u l=19.93u
* 104 ohm, less its block
XLbg drain_b bg_blk coil l=6.803n
* 10 pF DC block
XCbg bg_blk vss cap_cmim w=82u l=82u

* first 2f0 trap, at 1.91 x f0; -144 ohm at f0
XL2 lat_out trap2 coil l=3.540n
* 0.33 pF
XC2 trap2 vss cap_cmim w=14.77u l=14.77u
* 3f0 trap, at 3.10 x f0; a large coil keeps its f0 current small
XL3 lat_out trap3 coil l=5.353n
* 83 fF
XC3 trap3 vss cap_cmim w=7.37u l=7.37u

* 3f0 tank in series, at 2.97 x f0: +35 ohm at f0, which offsets the traps
XLt3 lat_out rf_out coil l=2.006n
* 0.24 pF
XCt3 lat_out rf_out cap_cmim w=12.59u l=12.59u

* second 2f0 trap at the output, at 2.01 x f0; -142 ohm at f0
XL2o rf_out trap2o coil l=3.057n
* 0.35 pF
XC2o trap2o vss cap_cmim w=15.12u l=15.12u

* rf_out wiring estimate
XCout rf_out vss cparasitic c=15f
.ends output_network
