"""The taps-at-the-ends comparison (make study-well-taps): the committed layout, with a well tap
between every two fingers, against the variant with taps only at the rows' ends, both extracted
by signoff with MN's p-well resistance in and run in the sparam and noise benches.

Reads each variant's spec/values.csv and extracted netlist under the study's folder, and prints
the benches' figures, MN's and MP's well network and the wells' junction by hand (not in the
extraction, so not in the benches).
"""

from __future__ import annotations

import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from semblance import allowance, junction  # noqa: E402

VARIANTS = {"committed": "taps between every two fingers (the product)",
            "ends": "taps at the rows' ends only (UNIT_FINGERS = 100, studies/well_taps/ends.py)"}
ROWS = (("s11", "S11 (dB)"), ("gain", "gain (dB)"), ("nf", "NF (dB)"))
CORNERS = ("tt", "ss_hot")
V_BODY_V, VDD_V = 0.6, 1.2  # BODY's DC at tt (the design map's V(X) at the block's point)


def figures(sim: Path) -> dict[tuple[str, str], float]:
    path = sim / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"well-taps: no {path}: the sim did not run")
    with path.open() as f:
        got = {(r["row"], r["where"]): float(r["value"]) for r in csv.DictReader(f)}
    missing = [(row, c) for row, _ in ROWS for c in CORNERS if (row, c) not in got]
    if missing:
        raise SystemExit(f"well-taps: {path} lacks {missing}")
    return got


def wells(netlist: Path) -> dict[str, float]:
    ex = allowance.read(netlist)
    core = allowance.core_devices(ex)
    mn_bulks = {d.nodes[3] for d in core.mn}
    mp_bulks = {d.nodes[3] for d in core.mp}
    rb = {p for p in core.rb.nodes[:2] if allowance.net_of(p) == "body"}
    cb = [p for d in ex.devices if d.model == "cap_cmim" for p in d.nodes[:2]
          if allowance.net_of(p) == "body"]
    if len(cb) != 1:
        raise SystemExit(f"well-taps: {netlist}: {len(cb)} MIM plates on body, CB's one expected")
    from_cb = [allowance.resistance(ex, "body", set(cb), {b}) for b in mn_bulks]
    _, x_split = allowance.node_capacitance(ex, "x")
    body_total, _ = allowance.node_capacitance(ex, "body")
    return {"mn_bulk_nodes": len(mn_bulks), "mp_bulk_nodes": len(mp_bulks),
            "mn_from_cb_min": min(from_cb), "mn_from_cb_max": max(from_cb),
            "mn_from_rb": allowance.resistance(ex, "body", rb, mn_bulks),
            "mp_from_rb": allowance.resistance(ex, "body", rb, mp_bulks),
            "x_body_f": x_split.get("body", 0.0), "body_wiring_f": body_total}


def main() -> int:
    study = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "study_well_taps"
    got = {}
    for name in VARIANTS:
        sim = study / name / "sim"
        gds = study / name / "uwb_lna.gds" if name != "committed" else ROOT / "build" / "gds" / "uwb_lna.gds"
        hand = junction.body_junction(junction.pair_wells(gds), V_BODY_V, VDD_V)
        got[name] = (figures(sim), wells(sim / "netlists" / "uwb_lna.spice"), hand)

    for name, what in VARIANTS.items():
        print(f"{name}: {what}")
    print(f"{'':22}" + "".join(f"{n:>12}" for n in VARIANTS) + f"{'ends - committed':>20}")
    for row, label in ROWS:
        for c in CORNERS:
            a, b = (got[n][0][(row, c)] for n in VARIANTS)
            print(f"{label + ' ' + c:22}{a:12.2f}{b:12.2f}{b - a:20.2f}")
    lines = (("MN bulk nodes", "mn_bulk_nodes", 1, "{:.0f}"), ("MP bulk nodes", "mp_bulk_nodes", 1, "{:.0f}"),
             ("MN bulk, CB (ohm)", None, 1, ""), ("MN all, RB (ohm)", "mn_from_rb", 1, "{:.0f}"),
             ("MP all, RB (ohm)", "mp_from_rb", 1, "{:.1f}"), ("C(X, BODY) (fF)", "x_body_f", 1e15, "{:.1f}"),
             ("BODY wiring C (fF)", "body_wiring_f", 1e15, "{:.1f}"))
    for label, key, scale, fmt in lines:
        cells = []
        for n in VARIANTS:
            w = got[n][1]
            cells.append(f"{w['mn_from_cb_min']:.0f}-{w['mn_from_cb_max']:.0f}" if key is None
                         else fmt.format(w[key] * scale))
        print(f"{label:22}" + "".join(f"{c:>12}" for c in cells))
    for label, key in (("MN junction (fF)", "mn_junction_f"), ("MP junction (fF)", "mp_junction_f")):
        print(f"{label:22}" + "".join(f"{got[n][2][key] * 1e15:12.1f}" for n in VARIANTS)
              + "   (by hand, not in the benches)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
