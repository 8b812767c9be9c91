* core: driver, switch and trim bank, the drawn part of the macro
.subckt core drv_gate drv_drain drv_out sw_gate drain trim3 trim2 trim1 trim0 vdrv vss
Xdriver drv_gate drv_drain drv_out vdrv vss driver
Xswitch drain_sw sw_gate vss switch
Xbank drain_bank trim3 trim2 trim1 trim0 vdrv vss trim_bank

* estimated wire loads, kit parasitic elements
* drain strap on Metal5 between switch and bank
XRdrain_sw drain drain_sw Rparasitic r=0.3
XRdrain_bank drain drain_bank Rparasitic r=0.5
XCdrain drain vss cparasitic c=8f
XCgate sw_gate vss cparasitic c=6f
XCdrv drv_drain vss cparasitic c=4f
.ends core
