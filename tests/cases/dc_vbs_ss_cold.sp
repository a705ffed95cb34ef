One lv device at ss -40 C with forward body bias: |ID| over the gate sweep, at VDS 0.6 V
.lib cornerMOSlv.lib mos_ss
.temp -40
VD d 0 {vds}
VG g 0 0
VB b 0 {vbs}
XM d g 0 b {model} w={w} l={l} ng={ng}
.control
save @n.xm.n{model}[ids]
dc VG {vgs_start} {vgs_stop} {vgs_step}
wrdata ids.dat @n.xm.n{model}[ids]
.endc
.end
