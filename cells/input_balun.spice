* input_balun: 50 ohm drive to the two halves in antiphase
* Each half's input (Cin, Lin = 12 nH and the driver gate) reads about
* 47 - j97 ohm at tt and -9 dBm, so its capacitance takes the place of the
* lattice's shunt MIM on in_a. The halves need only a quarter of the
* available drive, and a matched balun put 1.1 V on the switch gates at tt
* for 14.4 mW of vdrv, so the input is left mismatched on purpose.
.subckt input_balun rf_in in_a in_b vss
* low-pass arm to half a, -90 degrees with the half's capacitance
XLa rf_in in_a coil l=12.8n
* high-pass arm to half b, 0.35 pF
XCa rf_in in_b cap_cmim w=15.1u l=15.1u
* shunt coil of the high-pass arm; 5.8 nH levels the halves at slow_hot
XLb in_b vss coil l=5.8n
* 2.3 pF across the input sets how much of the drive is taken in;
* a larger MIM gives less swing
XCsh rf_in vss cap_cmim w=39.4u l=39.4u
.ends input_balun
