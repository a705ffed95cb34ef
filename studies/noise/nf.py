"""NF at 4 GHz of uwb_lna, source at 290 K, on the schematic and on the netlist of the last
signoff run, at the three binding corners (make study-noise). A stand-in until the noise
bench lands: its deck is the sparam bench's source and load with a .noise analysis."""

from __future__ import annotations

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from semblance import spice  # noqa: E402

NETLISTS = {"schematic": ROOT / "build" / "cells" / "uwb_lna.spice",
            "extracted": ROOT / "build" / "signoff" / "uwb_lna" / "netlists" / "uwb_lna.spice"}
CORNERS = {"tt": ("mos_tt", "res_typ", "cap_typ", 27), "ss_hot": ("mos_ss", "res_wcs", "cap_wcs", 125),
           "ff_cold": ("mos_ff", "res_bcs", "cap_bcs", -40)}
DECK = """NF of uwb_lna at 4 GHz, {corner}, {view}
.lib cornerMOSlv.lib {mos}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.include {cell}
.temp {temp}
VDD vdd 0 1.2
VEN en 0 1.2
Vemf emf 0 dc 0 ac 1
* the source's own noise at 290 K, whatever the circuit's temperature (ngspice-45 reads
* a resistor's instance temp in .noise as 27 C plus the value, as benches/noise.sp notes)
Rs emf port 50 temp=-10.15
Lp port rfin 0.5n
Xdut rfin out en vdd 0 uwb_lna
CL out 0 20f
.control
op
noise v(out) Vemf lin 1 4g 4g
setplot noise1
let nf_db = 10 * log10(inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
print nf_db
.endc
.end
"""


def main() -> int:
    for view, cell in NETLISTS.items():
        if not cell.is_file():
            print(f"nf: no {view} netlist at {cell} (make views, then make signoff)", file=sys.stderr)
            return 1
    for view, cell in NETLISTS.items():
        for corner, (mos, res, cap, temp) in CORNERS.items():
            deck = DECK.format(corner=corner, view=view, mos=mos, res=res, cap=cap, cell=cell,
                               temp=temp)
            got = spice.run(deck, ROOT / "build" / "study_noise" / f"{view}_{corner}", ["nf_db"],
                            timeout_s=120)
            print(f"{view} {corner} nf_db = {got['nf_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
