"""Wiring paths of the third layout (commit e64bbb2) redrawn at other device widths, to see
which of them scale with the design (make study-wiring-widths)."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from semblance import allowance  # noqa: E402

COMMIT = "e64bbb2"
RUN = ROOT / "build" / "wiring_widths"
PY = ROOT / "build" / "venv" / "bin" / "python"
# name: w_n_m, ng_n, w_p_m, ng_p (5 um and 5.67 um fingers as drawn)
WIDTHS = {"narrow": (20e-6, 4, 34.02e-6, 6), "drawn": (40e-6, 8, 73.71e-6, 13),
          "wide": (60e-6, 12, 113.4e-6, 20)}
NETLIST = Path("build/signoff/uwb_lna/netlists/uwb_lna.spice")


def build(name: str, w_n_m: float, ng_n: int, w_p_m: float, ng_p: int) -> tuple[Path, str]:
    """The layout redrawn and extracted in a tree of its own; the signoff verdict line."""
    tree = RUN / name
    shutil.rmtree(tree, ignore_errors=True)
    (tree / "build" / "cells").mkdir(parents=True)
    (tree / "build" / "tmp").mkdir()
    archive = subprocess.run(["git", "archive", COMMIT], cwd=ROOT, check=True, capture_output=True)
    subprocess.run(["tar", "-x", "-C", str(tree)], input=archive.stdout, check=True)

    op = tree / "designs" / "uwb_lna.op.toml"
    text = op.read_text()
    for key, value in (("w_n_m", w_n_m), ("ng_n", ng_n), ("w_p_m", w_p_m), ("ng_p", ng_p)):
        text, count = re.subn(rf"(?m)^{key} = .*$", f"{key} = {value!r}", text, count=1)
        if count != 1:
            raise SystemExit(f"widths: no {key} in {op}")
    op.write_text(text)

    env = {"PYTHONPATH": str(tree / "src"), "TMPDIR": str(tree / "build" / "tmp"),
           "KLAYOUT_PATH": str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout")}

    def run(args: list[str], check: bool = False) -> subprocess.CompletedProcess:
        return subprocess.run(args, cwd=tree, env=dict(os.environ, **env), capture_output=True,
                              text=True, check=check)

    run([str(PY), "-m", "semblance.netlist", "designs/uwb_lna.op.toml", "-o",
         "build/cells/uwb_lna.spice"], check=True)
    layout = run(["klayout", "-zz", "-rd", "op=designs/uwb_lna.op.toml", "-rd",
                  "out=build/gds/uwb_lna.gds", "-r", "src/semblance/layout.py"])
    if layout.returncode != 0:
        return tree / NETLIST, "layout failed: " + (layout.stdout + layout.stderr).strip()[-200:]
    # DRC may fail on a width the generator was not drawn for; the extraction is still read
    signoff = run(["signoff", "run", "signoff/uwb_lna.toml", "--only", "drc,lvs,pex"])
    verdict = [l.strip() for l in signoff.stdout.splitlines() if l.startswith(("PASS", "FAIL"))]
    return tree / NETLIST, "; ".join(verdict)


def main() -> int:
    figures = {}
    for name, size in WIDTHS.items():
        netlist, verdict = build(name, *size)
        print(f"{name}: Wn {size[0] * 1e6:g} um in {size[1]}, Wp {size[2] * 1e6:g} um in {size[3]}: {verdict}")
        if not netlist.is_file() or "FAIL  lvs" in verdict or "FAIL  pex" in verdict:
            print(f"widths: no extraction to read for {name}", file=sys.stderr)
            return 1
        figures[name] = allowance.wiring_paths(allowance.read(netlist))
    print(f"{'path':18s}" + "".join(f"{name:>9s}" for name in WIDTHS))
    for key in figures["drawn"]:
        print(f"{key:18s}" + "".join(f"{figures[name][key]:9.3f}" for name in WIDTHS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
