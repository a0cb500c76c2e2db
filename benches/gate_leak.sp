gate_leak: gate current of the OTA input pair's area, thin against thick oxide

* Source, drain and bulk are at 0 V. The thin oxide gets 1.2 V, the most it may see, and the
* thick oxide the analog supply. The input pair's gate sits on INN, which carries IF0 of a few fA.
vglv glv 0 1.2
vghv ghv 0 {vdd}
xlv 0 glv 0 0 sg13_lv_nmos w=400u l=4u ng=20
xhv 0 ghv 0 0 sg13_hv_nmos w=400u l=4u ng=20

.control
op
let lv_gate_na = -1e9*i(vglv)
let hv_gate_fa = abs(1e15*i(vghv))
echo "lv_gate_na = $&lv_gate_na"
echo "hv_gate_fa = $&hv_gate_fa"
.endc

.end
