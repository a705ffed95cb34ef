"""The layout generator with the pair's well taps at the rows' ends only (one unit of all the
fingers), for `make study-well-taps`. Run inside KLayout like src/semblance/layout.py:
    klayout -zz -rd op=OP.toml -rd out=OUT.gds -r studies/well_taps/ends.py
It draws a study variant into build/, never the product."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))

from semblance import layout  # noqa: E402

layout.UNIT_FINGERS = 100  # more than either device's fingers: a tap at each end of each row
layout.op, layout.out = globals().get("op"), globals().get("out")
sys.exit(layout.main())
