* output_network: lattice balun from the two drains to the 50 ohm output, with
* a harmonic filter. 2f0 is common-mode at the drains and 3f0 differential;
* the lattice passes both, so the filter sits on its 50 ohm side.
*
* Lattice (Rd = 185 ohm differential, 92.5 ohm a half): each arm starts at
* X = sqrt(Rd x 50) = 96 ohm at 2.44 GHz. Rd was chosen on diff_chain runs at
* tt: 128 ohm draws 30.4 mW from both supplies (row: 28 mW), 240 ohm gives
* 30.4 % drain efficiency (row: 30 %), and 185 ohm gives 31.4 % and 27.1 mW
* (design notes, "Differential mode: filter and centring"). The four arm
* values are trimmed on benches/diff_output_network.sp to Z = Rd/2 + j0 at
* each drain in antiphase drive; they absorb the filter's reactance at f0.
* No trap sits at the drains' virtual ground: one of 0.215 pF a drain cost
* 5 points of drain efficiency at tt, since it shorts the drains' 2nd
* harmonic that the class-E waveform needs (design notes).
* Filter, from the lattice output: 2f0 and 3f0 shunt traps, then 3f0 and 2f0
* parallel tanks in series to rf_out. The tanks' inductive reactance at f0
* offsets the traps' capacitive reactance. The set was chosen for the most
* efficiency from the drains with 38 dB at 2f0 and 42 dB at 3f0 at tt and at
* least 25 dB at both with every MIM 10 % high or low: 79.6 % on the AC bench,
* against 85.6 % for the lattice alone.
.subckt output_network drain_a drain_b rf_out vss

* lattice: drain_a -> coil -> output, drain_b -> MIM -> output, drain_a -> MIM
* -> ground, drain_b -> coil -> ground
* 113 ohm, less the 6.5 ohm of its DC block: 107 ohm arm
XLao drain_a ao_blk coil l=7.375n
* 10 pF DC block, since the drains sit at vdd
XCao ao_blk lat_out cap_cmim w=82u l=82u
* 0.61 pF, 106 ohm arm
XCbo drain_b lat_out cap_cmim w=20.17u l=20.17u
* 0.58 pF, 112 ohm arm
XCag drain_a vss cap_cmim w=19.62u l=19.62u
* 120 ohm, less its block: 113 ohm arm
XLbg drain_b bg_blk coil l=7.816n
* 10 pF DC block
XCbg bg_blk vss cap_cmim w=82u l=82u

* 2f0 shunt trap at the lattice output, resonant at 2.02 x f0; -185 ohm at
* f0. A smaller coil widens the notch against MIM spread and costs f0 loss.
XL2 lat_out trap2 coil l=3.904n
* 0.27 pF
XC2 trap2 vss cap_cmim w=13.27u l=13.27u
* 3f0 shunt trap at the lattice output, at 3.00 x f0; -328 ohm at f0
XL3 lat_out trap3 coil l=2.666n
* 0.18 pF
XC3 trap3 vss cap_cmim w=10.8u l=10.8u

* 3f0 tank in series, at 2.96 x f0: +8.7 ohm at f0, open near 3f0
XLt3 lat_out tank_mid coil l=0.499n
* 0.97 pF
XCt3 lat_out tank_mid cap_cmim w=25.42u l=25.42u
* 2f0 tank in series, at 1.99 x f0: +14.6 ohm at f0, open near 2f0
XLt2 tank_mid rf_out coil l=0.713n
* 1.5 pF
XCt2 tank_mid rf_out cap_cmim w=31.6u l=31.6u

* rf_out wiring estimate
XCout rf_out vss cparasitic c=15f
.ends output_network
