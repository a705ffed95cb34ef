"""The layout generator on a fixed list of points, each judged by `signoff run --only drc,lvs`
(make layout-sweep). It rebuilds build/cells and build/gds for every point and leaves them on
the block's point at the end."""

from __future__ import annotations

import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BLOCK = ROOT / "designs" / "uwb_lna.op.toml"
RUN = ROOT / "build" / "layout_sweep"
RATIO = 73.71 / 40  # the block's Wp / Wn, the X = 0.5 ratio at tt

# (name, what changes from the block's point): the map's extremes and the divider case
POINTS = [
    ("block", {}),
    ("first_point", None),
    ("narrowest", {"core": {"w_n_m": 25e-6, "ng_n": 5, "w_p_m": 46.08e-6, "ng_p": 8}}),
    ("widest", {"core": {"w_n_m": 80e-6, "ng_n": 16, "w_p_m": 147.42e-6, "ng_p": 26}}),
    ("c1_smallest", {"core": {"c_1_f": 3.5e-12}}),
    ("r_smallest", {"core": {"r_load_ohm": 400.0}}),
    ("r_largest", {"core": {"r_load_ohm": 700.0}}),
    ("divider_20ua", {"bias": {"i_divider_a": 20e-6}}),
]


def toml_value(v) -> str:
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, str):
        return f'"{v}"'
    if isinstance(v, int):
        return str(v)
    return repr(float(v))


def write_point(name: str, change: dict) -> Path:
    data = tomllib.loads(BLOCK.read_text())
    data.pop("prediction", None)
    for table, values in change.items():
        data[table].update(values)
    lines = [f"# {name}: the block's point with {change or 'no change'} (studies/layout_sweep/sweep.py)",
             f'kit = "{data["kit"]}"', f"vdd_v = {toml_value(data['vdd_v'])}"]
    for table in ("core", "bias"):
        lines += ["", f"[{table}]"] + [f"{k} = {toml_value(v)}" for k, v in data[table].items()]
    path = RUN / f"{name}.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def judge(point: Path) -> tuple[str, str]:
    """(verdict, lines) of DRC and LVS on the views of one point."""
    build = subprocess.run(["make", "views", f"OP={point.relative_to(ROOT)}"], cwd=ROOT,
                           capture_output=True, text=True, timeout=600)
    if build.returncode != 0:
        last = (build.stderr or build.stdout).strip().splitlines()[-1:]
        return "build failed", " ".join(last)
    run = subprocess.run(["signoff", "run", "signoff/uwb_lna.toml", "--only", "drc,lvs"], cwd=ROOT,
                         capture_output=True, text=True, timeout=900)
    checks = re.findall(r"^(PASS|FAIL|ERROR)\s+(drc|lvs)\b.*$", run.stdout, re.M)
    fails = [line.strip() for line in run.stdout.splitlines() if re.match(r"\s+(fail|error) ", line)]
    if len(checks) != 2:
        return "undecided", f"signoff printed {len(checks)} of the drc and lvs lines"
    verdict = "pass" if all(c[0] == "PASS" for c in checks) else "fail"
    return verdict, "; ".join(fails)


def main() -> int:
    RUN.mkdir(parents=True, exist_ok=True)
    results = []
    try:
        for name, change in POINTS:
            point = (ROOT / "designs" / "first_point.toml" if change is None
                     else BLOCK if not change else write_point(name, change))
            verdict, detail = judge(point)
            results.append((name, verdict, detail))
            print(f"{name:<14} {verdict:<13} {detail}", flush=True)
    finally:
        subprocess.run(["make", "views"], cwd=ROOT, capture_output=True, timeout=600)
    bad = [r for r in results if r[1] != "pass"]
    print(f"layout sweep: {len(results) - len(bad)} of {len(results)} points pass DRC and LVS")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
