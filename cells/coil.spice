* coil: lumped inductor with a Q of 10 at 2.44 GHz
* The series resistance is fixed, so the same R applies at DC.
.subckt coil a b l=1n
L1 a mid {l}
R1 mid b {2*3.14159265*2.44e9*l/10}
.ends coil
