"""Where the layout's loss comes from: the sparam bench on signoff's extracted netlist, as
extracted, with its wiring resistors shorted, with its wiring capacitors dropped, and with
the resistors of single nets shorted. Run after `signoff run` (make study-parasitics).

Prints one line a variant and corner: `name corner s11_max_db gain_min_db i_core_ua`.
"""

from __future__ import annotations

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from semblance import spice  # noqa: E402

PEX = ROOT / "build" / "signoff" / "uwb_lna" / "netlists" / "uwb_lna.spice"
CORNERS = {"tt": ("mos_tt", "res_typ", "cap_typ", 27), "ss_hot": ("mos_ss", "res_wcs", "cap_wcs", 125)}
# (name, drop wiring C, nets whose wiring R is shorted: None for none, "*" for all; or a
# plate move ("move", net, other, to): the wiring C between net and other moved onto the port
# to; or ("drop", nets...): every wiring C that touches one of the nets dropped)
VARIANTS = [("as_extracted", False, None), ("no_wiring_r", False, "*"), ("no_wiring_c", True, None),
            ("no_wiring_rc", True, "*"), ("no_r_on_x", False, ("x",)), ("no_r_on_gn_gp", False, ("gn", "gp")),
            ("no_r_on_vdd_vss", False, ("vdd", "vss")), ("no_r_on_out_dp", False, ("out", "dp")),
            ("no_c_on_out", False, ("drop", "out")), ("no_c_on_dp", False, ("drop", "dp")),
            ("no_c_on_x", False, ("drop", "x")), ("no_c_on_gn_gp", False, ("drop", "gn", "gp")),
            ("c1_plate_on_rfin", False, ("move", "x", "vss", "RFIN")),
            ("cc_plate_on_out", False, ("move", "dp", "vss", "OUT"))]
# BODY's resistors shorted alone left ngspice with a singular matrix at ss_hot (this session's
# run), which spice.run refuses, so that variant is not in the list.


def variant(text: str, drop_c: bool, short: object) -> str:
    if isinstance(short, tuple) and short[0] == "move":
        return moved(text, *short[1:])
    if isinstance(short, tuple) and short[0] == "drop":
        return "\n".join(line for line in text.splitlines()
                         if not (line.startswith("Cw") and {p.split("__")[0].lower() for p in line.split()[1:3]}
                                 & set(short[1:]))) + "\n"
    out = []
    for line in text.splitlines():
        t = line.split()
        if t and t[0].startswith("Cw") and drop_c:
            continue
        if t and t[0].startswith("Rw") and short is not None:
            net = t[1].split("__")[0].lower()
            if short == "*" or net in short:
                line = f"{t[0]} {t[1]} {t[2]} 0.1"  # 0.1 ohm: shorter leaves the matrix ill-conditioned
        out.append(line)
    return "\n".join(out) + "\n"


def moved(text: str, net: str, other: str, port: str) -> str:
    """The wiring C between net and other hung on port instead of net: what the layout gives
    when a MIM's bottom plate goes to port, to first order."""
    out, count = [], 0
    for line in text.splitlines():
        t = line.split()
        if t and t[0].startswith("Cw") and {t[1].split("__")[0].lower(), t[2].split("__")[0].lower()} == {net, other}:
            a, b = (port, t[2]) if t[1].split("__")[0].lower() == net else (t[1], port)
            line = f"{t[0]} {a} {b} {t[3]}"
            count += 1
        out.append(line)
    if not count:
        raise SystemExit(f"split: no wiring C between {net} and {other} to move")
    return "\n".join(out) + "\n"


def bench(cell: Path, corner: str) -> str:
    mos, res, cap, temp = CORNERS[corner]
    title, rest = (ROOT / "benches" / "sparam.sp").read_text().split("\n", 1)
    head = f".lib cornerMOSlv.lib {mos}\n.lib cornerRES.lib {res}\n.lib cornerCAP.lib {cap}\n.temp {temp}\n"
    return f"{title}\n{head}.include {cell}\n" + rest.replace("{vdd}", "1.2")


def main() -> int:
    if not PEX.is_file():
        print(f"split: no extracted netlist at {PEX}: run signoff first", file=sys.stderr)
        return 1
    text = PEX.read_text()
    if "Rw" not in text or "Cw" not in text:
        print(f"split: {PEX} has no wiring R or C (parasitics = \"rc\"?)", file=sys.stderr)
        return 1
    run = ROOT / "build" / "study_parasitics"
    for name, drop_c, short in VARIANTS:
        cell = run / f"{name}.spice"
        cell.parent.mkdir(parents=True, exist_ok=True)
        cell.write_text(variant(text, drop_c, short))
        for corner in CORNERS:
            got = spice.run(bench(cell, corner), run / f"{name}_{corner}",
                            ["s11_max_db", "gain_min_db", "i_core_ua"], timeout_s=120)
            print(f"{name} {corner} {got['s11_max_db']:.2f} {got['gain_min_db']:.2f} {got['i_core_ua']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
