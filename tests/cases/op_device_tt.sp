One lv device at tt 27 C: ID, gm, capacitances and drain noise from .op, gds by a 50 mV step
.lib cornerMOSlv.lib mos_tt
.temp 27
VD d 0 {vds}
VG g 0 {vgs}
XM d g 0 0 {model} w={w} l={l} ng={ng}
VDU du 0 {vds_up}
XMU du g 0 0 {model} w={w} l={l} ng={ng}
VDL dl 0 {vds_down}
XML dl g 0 0 {model} w={w} l={l} ng={ng}
VJ dj 0 {vds_junction}
XJ dj 0 0 0 {model} w={w} l={l} ng={ng}
.control
op
let id_a = abs(i(VD))
let gm_s = abs(@n.xm.n{model}[gm])
let cgs_f = @n.xm.n{model}[cgs] + @n.xm.n{model}[cgsol]
let cgd_f = @n.xm.n{model}[cgd] + @n.xm.n{model}[cgdol]
let sid_a2_per_hz = @n.xm.n{model}[sid]
let gds_step_s = abs(i(VDU) - i(VDL)) / 0.05
let id_step_a = abs(i(VDU) + i(VDL)) / 2
let cjd_f = @n.xj.n{model}[cjd]
print id_a gm_s cgs_f cgd_f sid_a2_per_hz gds_step_s id_step_a cjd_f
.endc
.end
