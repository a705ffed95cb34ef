"""The input-nmos-halved fault's prediction: the core MN drawn with half its fingers (rounded
down), its gates where the bias of the built point holds them, by the design map's equations
with the map's wiring allowances and residuals."""

from __future__ import annotations

import argparse
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from semblance import ekv, oppoint, optimise, request

ROOT = Path(__file__).resolve().parents[2]


def predict(op: oppoint.OperatingPoint, req, params: ekv.Params, allowances: optimise.Allowances,
            residuals: dict[str, dict[str, float]]) -> list[tuple[str, dict, dict]]:
    """(corner, built, halved) figures at each binding corner, residuals added to S11 and gain."""
    cs = optimise.corners(params, req)
    tt = next(c for c in cs if c.name == "tt")
    law = optimise.BIAS_LAW[op.bias.kind]
    points = optimise.built_at(op, tt, req, allowances)
    kept = op.core.ng_n // 2
    out = []
    for c in cs:
        if not c.binding:
            continue
        built = {k: float(v[0]) for k, v in optimise.evaluate(points, c, law, req, allowances).items()}
        # the replica is not halved, so the gates stay where the built bias puts them
        halved_points = replace(points, w_n_m=points.w_n_m * kept / op.core.ng_n,
                                v_gn_v=np.array([built["v_gn_v"]]), v_gp_v=np.array([built["v_gp_v"]]))
        halved = {k: float(v[0]) for k, v in optimise.evaluate(
            halved_points, c, "held_gates", req, allowances).items()}
        for figures in (built, halved):
            for row in ("s11_max_db", "gain_min_db"):
                figures[row] += residuals[c.name].get(row, 0.0)
        out.append((c.name, built, halved))
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--op", default=str(ROOT / "designs" / "uwb_lna.op.toml"))
    ap.add_argument("--request", default=str(ROOT / "designs" / "uwb_tag.toml"))
    a = ap.parse_args(argv)
    op = oppoint.load(a.op)
    req = request.load(a.request)
    params = ekv.load(optimise.PARAMS)
    allowances = optimise.load_allowances()
    measured = optimise.load_measured()
    built_op = oppoint.load(optimise.measured_op_file())
    # the map's residuals: measured minus predicted at the point the measured file names
    cs = optimise.corners(params, req)
    tt = next(c for c in cs if c.name == "tt")
    predicted = optimise.built_figures(built_op, cs, tt, req, allowances)
    res = optimise.residuals(measured, predicted, tuple(c.name for c in cs if c.binding))
    print(f"MN with {op.core.ng_n // 2} of its {op.core.ng_n} fingers, bias {op.bias.kind}")
    for name, built, halved in predict(op, req, params, allowances, res):
        print(f"{name}: s11_built_db = {built['s11_max_db']:.2f}, s11_halved_db = {halved['s11_max_db']:.2f}, "
              f"i_built_ua = {built['i_core_a'] * 1e6:.0f}, i_halved_ua = {halved['i_core_a'] * 1e6:.0f}, "
              f"r_in_built_ohm = {built['r_in_ohm']:.1f}, r_in_halved_ohm = {halved['r_in_ohm']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
