# NF at 4 GHz of the third layout's extracted netlist at ss 125 C, copied from docs/core-layout.md
# (Wiring resistance and its noise): `make third-layout` then `make study-wiring-noise`, run on
# 2026-12-23 at commit aef1f32 with signoff 1.6c, netlist sha256 18d78150...b77d.
op_file = "designs/second_layout.op.toml"
corner = "ss_hot"
nf_extracted_db = 6.979
nf_wiring_short_db = 6.597  # every wiring resistor (Rw) at 1 mohm
