"""Wiring resistance from each gate decap to every gate finger of the pair, and from the loads'
rail ends to the rails' pins, in signoff's extracted netlist (make study-gate-fingers)."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from semblance import allowance  # noqa: E402
from semblance.allowance import AllowanceError, net_of  # noqa: E402

PEX = ROOT / "build" / "signoff" / "uwb_lna" / "netlists" / "uwb_lna.spice"

# gate net, decap model, the decap's rail, the pair's device on that gate
GATES = (("gn", "sg13_lv_nmos", "vss", "out", "MN"), ("gp", "sg13_lv_pmos", "vdd", "dp", "MP"))
# load, its far net, the rail it ends on
LOADS = (("RN", "out", "vdd"), ("RP", "dp", "vss"))


def _on(piece: str, net: str) -> bool:
    return net_of(piece) == net


def fingers(extracted: allowance.Extracted) -> dict[str, dict[str, float]]:
    """Per gate net: the least, mean and greatest resistance from the decap's gate pieces (all shorted)
    to one finger's gate, and to all fingers shorted together."""
    out = {}
    for gate, model, rail, drain, name in GATES:
        decap = {d.nodes[1] for d in extracted.devices if d.model == model and _on(d.nodes[1], gate)
                 and _on(d.nodes[0], rail) and _on(d.nodes[2], rail)}
        if not decap:
            raise AllowanceError(f"{extracted.path}: no {model} with its gate on {gate} and drain and "
                                 f"source on {rail} ({gate.upper()} decap)")
        gates = [d.nodes[1] for d in extracted.devices if d.model == model and _on(d.nodes[1], gate)
                 and {net_of(d.nodes[0]), net_of(d.nodes[2])} == {drain, "x"}]
        if not gates:
            raise AllowanceError(f"{extracted.path}: no {model} with its gate on {gate} between {drain} "
                                 f"and x ({name})")
        each = [allowance.resistance(extracted, gate, decap, {g}) for g in gates]
        out[gate] = {"fingers": len(each), "least_ohm": min(each), "mean_ohm": sum(each) / len(each),
                     "greatest_ohm": max(each),
                     "together_ohm": allowance.resistance(extracted, gate, decap, set(gates))}
    return out


def loads(extracted: allowance.Extracted) -> dict[str, float]:
    """Each load's rail end to its rail's pin."""
    out = {}
    for name, far, rail in LOADS:
        found = [d for d in extracted.devices if d.model == "rppd"
                 and {net_of(d.nodes[0]), net_of(d.nodes[1])} == {far, rail}]
        if len(found) != 1:
            raise AllowanceError(f"{extracted.path}: {len(found)} rppd between {far} and {rail} ({name})")
        end = {p for p in found[0].nodes[:2] if _on(p, rail)}
        out[name] = allowance.resistance(extracted, rail, {allowance.pin(extracted, rail)}, end)
    return out


def render(path: Path, gates: dict[str, dict[str, float]], rails: dict[str, float]) -> str:
    lines = [f"gate fingers and load ends of {path}", "",
             "| net | fingers | least (ohm) | mean | greatest | all fingers together |",
             "|---|---|---|---|---|---|"]
    for gate, f in gates.items():
        lines.append(f"| {gate.upper()} | {f['fingers']} | {f['least_ohm']:.2f} | {f['mean_ohm']:.2f} | "
                     f"{f['greatest_ohm']:.2f} | {f['together_ohm']:.2f} |")
    lines += ["", "| load | rail end to the rail's pin (ohm) |", "|---|---|"]
    lines += [f"| {name} | {ohm:.2f} |" for name, ohm in rails.items()]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("netlist", nargs="?", default=str(PEX))
    a = ap.parse_args(argv)
    try:
        extracted = allowance.read(a.netlist)
        text = render(Path(a.netlist), fingers(extracted), loads(extracted))
    except AllowanceError as e:
        print(f"gate_fingers: {e}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
