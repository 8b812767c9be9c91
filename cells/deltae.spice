* deltae: 2.44 GHz class-E transmit macro with drain shunt trim
.include half.spice

* series load network: Lo leaves 1.02 to 1.04 times the drain load of excess
* inductive reactance at the corners. On the schematic that cost more output
* than slow_hot had, so 3.6 nH stood until the core was extracted (design
* notes). The 10 pF block takes only 6.5 ohm of the reactance.
.subckt load_network drain rf_out vss
XLo drain load_mid coil l=4.4n
XCb load_mid rf_out cap_cmim w=82u l=82u
* rf_out wiring estimate
XCout rf_out vss cparasitic c=15f
.ends load_network

.subckt deltae rf_in rf_out vdd vdrv trim3 trim2 trim1 trim0 det_p det_n vss
Xhalf rf_in drain vdd vdrv trim3 trim2 trim1 trim0 vss half
Xload drain rf_out vss load_network
Xdet rf_out vdrv det_p det_n vss detector

* damped supply decoupling: an RF bank plus an R-C bank that damps the
* supply coil, so the supplies settle within a few ns
XCvdd_rf1 vdd vss cap_cmim w=70u l=70u
XCvdd_rf2 vdd vss cap_cmim w=70u l=70u
XRvdd_damp vdd vdd_damp vss rppd w=40u l=0.5u b=0
XCvdd_d1 vdd_damp vss cap_cmim w=70u l=70u
XCvdd_d2 vdd_damp vss cap_cmim w=70u l=70u
XCvdd_d3 vdd_damp vss cap_cmim w=70u l=70u
XCvdrv_rf1 vdrv vss cap_cmim w=70u l=70u
XRvdrv_damp vdrv vdrv_damp vss rppd w=40u l=0.5u b=0
XCvdrv_d1 vdrv_damp vss cap_cmim w=70u l=70u
XCvdrv_d2 vdrv_damp vss cap_cmim w=70u l=70u
.ends deltae
