gate_bias_block: switch gate bias of the drawn block against one switch finger's threshold
Vb vdrv 0 {vdrv}
X1 vdrv sw_gate drv_gate 0 gate_bias
* threshold: one switch finger at 100 nA x W/L, held at Vds = 0.1 V by a servo on its gate
It 0 dt {100n*5/0.45}
XMT dt vgth 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
Vt01 t01 0 0.1
Bt vgth 0 V=0.75+0.75*tanh(300*(v(dt)-v(t01)))
.option method=gear reltol=1e-4
.control
save v(sw_gate) v(drv_gate) v(vgth)
op
let vth = v(vgth)
let vbias = v(sw_gate)
let vdg = v(drv_gate)
let err = (vbias - vth)*1e3
echo "vth_replica = $&vth"
echo "sw_gate_bias = $&vbias"
echo "drv_gate_bias = $&vdg"
echo "bias_minus_vth_mv = $&err"
.endc
.end
