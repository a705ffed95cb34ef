One lv device at tt 27 C: its drain capacitance from .op and its drain noise at 4 GHz
.lib cornerMOSlv.lib mos_tt
.temp 27
VD d 0 {vds}
VG g 0 {vgs} ac 1
XM d g 0 0 {model} w={w} l={l} ng={ng}
H1 out 0 VD 1
.control
op
let id_a = abs(i(VD))
let gm_s = abs(@n.xm.n{model}[gm])
let sid_op_a2_per_hz = @n.xm.n{model}[sid]
let cdd_f = @n.xm.n{model}[cdd]
let cgdol_f = @n.xm.n{model}[cgdol]
let cjd_f = @n.xm.n{model}[cjd]
let cgd_f = @n.xm.n{model}[cgd]
print id_a gm_s sid_op_a2_per_hz cdd_f cgdol_f cjd_f cgd_f
noise v(out) VG lin 1 4e9 4e9
let sid_4ghz_a2_per_hz = onoise_spectrum * onoise_spectrum
print sid_4ghz_a2_per_hz
.endc
.end
