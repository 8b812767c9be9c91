* deltae: 2.44 GHz class-E transmit macro with drain shunt trim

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

* finite DC feed: a shorter feed asks for more shunt capacitance, and
* 5.5 nH puts the efficiency peak at code 7 or 8 of the drawn bank at
* every corner; 7.5 nH left it at code 3 (design notes)
.subckt dc_feed vdd drain
XLf vdd drain coil l=5.5n
.ends dc_feed

* input match, driver load and interstage
.subckt drive_network rf_in drv_gate drv_drain drv_out sw_gate vdrv vss

* input: DC block and series coil resonate the driver gate; the 200 um
* gate with its Miller part needs no shunt MIM
XCin rf_in in_mid cap_cmim w=36u l=36u
XLin in_mid drv_gate coil l=5.5n

* driver load and interstage: Ld and the 0.5 pF MIM on the cascode drain,
* and Ls in series with the switch gate, step the drain swing up about 1.1
* times onto the gate (chain at tt)
XLd vdrv drv_drain coil l=18n
XCd drv_drain vss cap_cmim w=18.3u l=18.3u
XLs drv_out sw_gate coil l=11.2n
.ends drive_network

.subckt deltae rf_in rf_out vdd vdrv trim3 trim2 trim1 trim0 det_p det_n vss
Xdrive rf_in drv_gate drv_drain drv_out sw_gate vdrv vss drive_network
Xcore drv_gate drv_drain drv_out sw_gate drain trim3 trim2 trim1 trim0 vdrv vss core
Xbias vdrv sw_gate drv_gate vss gate_bias

Xfeed vdd drain dc_feed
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
