deltae load network: impedance that the switch drain sees at 2.44 GHz
.include cells/coil.spice
.include cells/deltae.spice
* into the output pad and the 50 ohm load; the network holds the pad's wiring estimate
Vd d 0 dc {vdd} ac 1
Xload d rf_out 0 load_network
Cpad_out rf_out 0 50f
Rload rf_out 0 50

.control
ac lin 1 2.44e9 2.44e9
let z = 1/(-i(Vd))
let r_drain = real(z)
let x_drain = imag(z)
let x_over_r = x_drain/r_drain
echo "r_drain_ohm = $&r_drain"
echo "x_drain_ohm = $&x_drain"
echo "x_over_r = $&x_over_r"
.endc
.end
