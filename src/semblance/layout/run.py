"""KLayout entry of the layout generator, as `make gds` runs it with the kit's PCells on KLAYOUT_PATH:
    klayout -zz -rd op=designs/first_point.toml -rd out=build/gds/uwb_lna.gds -r src/semblance/layout/run.py
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from semblance.layout.top import main  # noqa: E402

# -rd defines op and out as globals of this script
if __name__ == "__main__":
    sys.exit(main(globals().get("op"), globals().get("out")))
