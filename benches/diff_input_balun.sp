deltae_diff input balun: loss and balance into the halves at 2.44 GHz
.include cells/coil.spice
.include cells/input_balun.spice

* large-signal half inputs at tt, -9 dBm and code 8, from the diff chain
.param zin_a_r=46.85 zin_a_x=-96.59 zin_b_r=51.99 zin_b_x=-89.07 lin=12n
.param w0={2*3.14159265*2.44e9}

* Each half's input is its Cin, Lin and driver gate in series, so each load
* is drawn as a series R, L and C that give the measured impedance at f0.
.param c_load_a={1/(w0*(w0*lin - zin_a_x))}
.param c_load_b={1/(w0*(w0*lin - zin_b_x))}

* 50 ohm drive with 1 V open-circuit and the input pad
Vs src 0 dc 0 ac 1
Rs src rf_in 50
Cpad_in rf_in 0 50f

Xbalun rf_in in_a in_b 0 input_balun

Rla in_a la1 {zin_a_r}
Lla la1 la2 {lin}
Cla la2 0 {c_load_a}
Rlb in_b lb1 {zin_b_r}
Llb lb1 lb2 {lin}
Clb lb2 0 {c_load_b}

.control
ac lin 1 2.44e9 2.44e9
let p_avail = 1/(8*50)
let i_in = (v(src) - v(rf_in))/50
let p_in = 0.5*real(v(rf_in)*conj(i_in))
let i_a = (v(in_a) - v(la1))/@rla[resistance]
let i_b = (v(in_b) - v(lb1))/@rlb[resistance]
let p_a = 0.5*real(v(in_a)*conj(i_a))
let p_b = 0.5*real(v(in_b)*conj(i_b))

* loss counts the input mismatch, dissipation only the balun's own loss
let loss_db = -10*log10((p_a + p_b)/p_avail)
let dissipation_db = -10*log10((p_a + p_b)/p_in)
let mismatch_db = -10*log10(p_in/p_avail)
let share_a = p_a/p_avail
let share_b = p_b/p_avail

* ph() wraps at +-180 degrees, so the deviation from antiphase is taken
* on the side that theta lies on
let ratio = v(in_a)/v(in_b)
let imbalance_db = 20*log10(mag(ratio))
let theta = 180/pi*ph(ratio)
let imbalance_deg = theta - 180*theta/abs(theta)

let z_in = v(rf_in)/i_in
let zin_r = real(z_in)
let zin_x = imag(z_in)
echo "loss_db = $&loss_db"
echo "dissipation_db = $&dissipation_db"
echo "mismatch_db = $&mismatch_db"
echo "share_a = $&share_a"
echo "share_b = $&share_b"
echo "imbalance_db = $&imbalance_db"
echo "imbalance_deg = $&imbalance_deg"
echo "zin_r = $&zin_r"
echo "zin_x = $&zin_x"
.endc
.end
