* deltae: 2.44 GHz class-E transmit macro with drain shunt trim
.subckt deltae rf_in rf_out vdd vdrv trim3 trim2 trim1 trim0 det_p det_n vss

* input: DC block, series coil and shunt MIM resonate the driver gate
XCin rf_in in_mid cap_cmim w=36u l=36u
XLin in_mid drv_gate coil l=12.3n
XCt drv_gate vss cap_cmim w=11.7u l=11.7u

* driver load and interstage step-up
XLd vdrv drv_drain coil l=10.8n
XLs drv_out sw_gate coil l=5.7n

Xcore drv_gate drv_drain drv_out sw_gate drain trim3 trim2 trim1 trim0 vdrv vss core
Xbias vdrv sw_gate drv_gate vss gate_bias

* finite DC feed and series load network
XLf vdd drain coil l=5.8n
XLo drain load_mid coil l=2.2n
XC1 load_mid rf_out cap_cmim w=38u l=38u

Xdet rf_out vdrv det_p det_n vss detector
XCout rf_out vss cparasitic c=15f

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
