"""The layout generator with the pair's well taps at the rows' ends only (one unit of all the
fingers), for `make study-well-taps`. Run inside KLayout like src/semblance/layout/run.py:
    klayout -zz -rd op=OP.toml -rd out=OUT.gds -r studies/well_taps/ends.py
It draws a study variant into build/, never the product."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))

from semblance.layout import core, top  # noqa: E402

core.UNIT_FINGERS = 100  # more than either device's fingers: a tap at each end of each row
sys.exit(top.main(globals().get("op"), globals().get("out")))
