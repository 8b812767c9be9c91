* core: driver, switch and trim bank, the drawn part of the macro (layout/core.py)
.include driver.spice
.include switch.spice
.include trim_bank.spice

.subckt core drv_gate drv_drain drv_out sw_gate drain trim3 trim2 trim1 trim0 vdrv vss
Xdriver drv_gate drv_drain drv_out vdrv vss driver
Xswitch drain sw_gate vss switch
Xbank drain trim3 trim2 trim1 trim0 vdrv vss trim_bank
.ends core
