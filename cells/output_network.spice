* output_network: lattice balun from the two drains to the 50 ohm output, with
* a harmonic filter. 2f0 is common-mode at the drains and 3f0 differential.
*
* Lattice (Rd = 128 ohm differential, 64 ohm a half): each arm starts at
* X = sqrt(Rd x 50) = 80 ohm at 2.44 GHz. The common-mode trap's MIM on each
* drain comes off drain_a's ground MIM and is added to drain_b's ground coil,
* so the network alone is real at f0. The four arm values are then trimmed
* on benches/diff_output_network.sp to Z = Rd/2 + j0 at each drain in
* antiphase drive; they absorb the output filter's reactance too. Trimmed
* arms (XLao, XCbo, XCag, XLbg):
*   Rd = 100: 5.037 nH, 24.24 um, 18.55 um, 4.099 nH
*   Rd = 128: 5.688 nH, 22.64 um, 17.22 um, 4.544 nH (below)
*   Rd = 160: 6.354 nH, 21.27 um, 16.01 um, 4.978 nH
* Filter, from the drains out: a common-mode 2f0 trap at the drains' virtual
* ground, then 2f0 and 3f0 shunt traps at the lattice output, then 3f0 and
* 2f0 parallel tanks in series to rf_out. The tanks' inductive reactance at f0
* offsets the traps' capacitive reactance. Resonances are set a little off the
* harmonics, where the tt rejection is highest for the f0 loss.
.subckt output_network drain_a drain_b rf_out vss

* lattice: drain_a -> coil -> output, drain_b -> MIM -> output, drain_a -> MIM
* -> ground, drain_b -> coil -> ground
* 87.2 ohm, less the 6.5 ohm of its DC block: 80.7 ohm arm
XLao drain_a ao_blk coil l=5.688n
* 10 pF DC block, since the drains sit at vdd
XCao ao_blk lat_out cap_cmim w=82u l=82u
* 0.77 pF, 84 ohm arm
XCbo drain_b lat_out cap_cmim w=22.64u l=22.64u
* 0.45 pF: with the trap's 0.215 pF, 0.66 pF (98 ohm) on drain_a
XCag drain_a vss cap_cmim w=17.22u l=17.22u
* 63 ohm net of its block: with the trap's MIM, 80 ohm on drain_b
XLbg drain_b bg_blk coil l=4.544n
* 10 pF DC block
XCbg bg_blk vss cap_cmim w=82u l=82u

* common-mode 2f0 trap: at f0 the midpoint is a virtual ground, so its coil
* carries no f0 current; 0.215 pF a drain, resonant at 2.01 x f0
XCcma drain_a vgnd cap_cmim w=11.92u l=11.92u
XCcmb drain_b vgnd cap_cmim w=11.92u l=11.92u
* in series with both MIMs in parallel (0.43 pF)
XLcm vgnd vss coil l=2.447n

* 2f0 shunt trap at the lattice output, at 2.01 x f0; a large coil keeps its
* capacitive reactance at f0 (-490 ohm) and so its loss small
XL2 lat_out trap2 coil l=10.644n
* 99 fF
XC2 trap2 vss cap_cmim w=8.07u l=8.07u
* 3f0 shunt trap at the lattice output, at 3.00 x f0; -620 ohm at f0
XL3 lat_out trap3 coil l=5.047n
* 94 fF
XC3 trap3 vss cap_cmim w=7.85u l=7.85u

* 3f0 tank in series, at 2.99 x f0: +4.4 ohm at f0, open at 3f0
XLt3 lat_out tank_mid coil l=0.251n
* 1.9 pF
XCt3 lat_out tank_mid cap_cmim w=35.49u l=35.49u
* 2f0 tank in series, at 2.01 x f0: +5.8 ohm at f0, open at 2f0
XLt2 tank_mid rf_out coil l=0.284n
* 3.7 pF
XCt2 tank_mid rf_out cap_cmim w=49.79u l=49.79u

* rf_out wiring estimate
XCout rf_out vss cparasitic c=15f
.ends output_network
