"""Each wiring path of the allowances, once by allowance.resistance and once by ngspice's .op
of the net's Rw with 1 A driven in (make study-wiring-noise)."""

from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from semblance import allowance, spice  # noqa: E402

PEX = ROOT / "build" / "third_layout" / "build" / "signoff" / "uwb_lna" / "netlists" / "uwb_lna.spice"
RUN = ROOT / "build" / "study_wiring_noise" / "r_by_spice"
REL_TOL = 0.01


class CheckError(ValueError):
    """The two methods disagree, or one of them cannot run."""


def deck(extracted: allowance.Extracted, net: str, first: set[str], second: set[str]) -> str:
    """The net's Rw with the first set tied to node a and the second to ground."""
    def node(piece: str) -> str:
        return "a" if piece in first else "0" if piece in second else piece

    lines = [f"R of net {net} by .op, 1 A into the first set"]
    for r in extracted.resistors:
        if allowance.net_of(r.a) != net or allowance.net_of(r.b) != net:
            continue
        a, b = node(r.a), node(r.b)
        if a != b:
            lines.append(f"{r.name} {a} {b} {r.value!r}")
    # every floating piece of the net gets a path to ground it cannot use
    lines += ["I1 0 a 1", ".option rshunt=1e12", ".control", "op", "let r_ohm = v(a)",
              "print r_ohm", ".endc", ".end", ""]
    return "\n".join(lines)


def agree(by_matrix: float, by_spice: float, key: str, rel_tol: float = REL_TOL) -> None:
    if not (math.isfinite(by_matrix) and math.isfinite(by_spice)) or by_spice <= 0:
        raise CheckError(f"{key}: {by_matrix!r} ohm by the matrix, {by_spice!r} ohm by ngspice")
    if abs(by_matrix - by_spice) > rel_tol * by_spice:
        raise CheckError(f"{key}: {by_matrix:.4g} ohm by the matrix, {by_spice:.4g} ohm by "
                         f"ngspice, more than {rel_tol:.0%} apart")


def check(extracted: allowance.Extracted, run: Path) -> dict[str, tuple[float, float]]:
    """Both figures of every path; any pair more than REL_TOL apart raises."""
    figures = {}
    for key, (net, first, second) in allowance.path_ends(extracted).items():
        by_matrix = allowance.resistance(extracted, net, first, second)
        by_spice = spice.run(deck(extracted, net, first, second), run / key, ["r_ohm"],
                             timeout_s=60)["r_ohm"]
        agree(by_matrix, by_spice, key)
        figures[key] = (by_matrix, by_spice)
    return figures


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(PEX))
    args = parser.parse_args()
    try:
        figures = check(allowance.read(args.netlist), RUN)
    except (allowance.AllowanceError, CheckError, spice.SpiceError) as e:
        print(f"r_by_spice: {e}", file=sys.stderr)
        return 1
    for key, (by_matrix, by_spice) in figures.items():
        print(f"{key:18s} {by_matrix:9.4f} ohm by the matrix {by_spice:9.4f} ohm by ngspice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
