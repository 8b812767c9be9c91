* half: drive network, core, gate bias and DC feed, one class-E amplifier
* deltae uses one half with the defaults below; deltae_diff uses two with its
* own drive network and feed. The core and the gate bias are the drawn blocks.

* finite DC feed: a shorter feed asks for more shunt capacitance, and
* 5.5 nH puts the single-ended efficiency peak at code 7 or 8 of the drawn
* bank at every corner; 7.5 nH left it at code 3 (design notes)
.subckt dc_feed vdd drain lf=5.5n
XLf vdd drain coil l={lf}
.ends dc_feed

* input match, driver load and interstage
.subckt drive_network rf_in drv_gate drv_drain drv_out sw_gate vdrv vss
+ cin_side=36u lin=5.5n ld=18n cd_side=18.3u ls=11.2n

* input: DC block and series coil; at the drive level 5.5 nH leaves the
* single-ended input at about 42 - j185 ohm, well short of resonance
XCin rf_in in_mid cap_cmim w={cin_side} l={cin_side}
XLin in_mid drv_gate coil l={lin}

* driver load and interstage: Ld and the 0.5 pF MIM on the cascode drain,
* and Ls in series with the switch gate, step the drain swing up about 1.1
* times onto the gate (chain at tt)
XLd vdrv drv_drain coil l={ld}
XCd drv_drain vss cap_cmim w={cd_side} l={cd_side}
XLs drv_out sw_gate coil l={ls}
.ends drive_network

.subckt half rf_in drain vdd vdrv trim3 trim2 trim1 trim0 vss
+ cin_side=36u lin=5.5n ld=18n cd_side=18.3u ls=11.2n lf=5.5n
Xdrive rf_in drv_gate drv_drain drv_out sw_gate vdrv vss drive_network
+ cin_side={cin_side} lin={lin} ld={ld} cd_side={cd_side} ls={ls}
Xcore drv_gate drv_drain drv_out sw_gate drain trim3 trim2 trim1 trim0 vdrv vss core
Xbias vdrv sw_gate drv_gate vss gate_bias
Xfeed vdd drain dc_feed lf={lf}
.ends half
