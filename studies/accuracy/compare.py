"""The stage model against ngspice on the schematic of operating points, corner by corner
(make study-accuracy)."""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from semblance import ekv, extract, model, netlist, oppoint, optimise, request, spice  # noqa: E402

DECK = ROOT / "tests" / "cases" / "accuracy.sp"
NAMES = ["i_stack_a", "gm_n_s", "gm_p_s", "gmb_n_s", "gmb_p_s", "gds_n_s", "gds_p_s", "vds_n_v",
         "vds_p_v", "v_x_v", "v_gn_v", "v_gp_v", "s11_max_db", "gain_min_db", "gain_4g_db",
         "r_in_ohm", "av_db", "r_in_rf_ohm", "nf_db"]
GATES: dict = {}  # filled by main from params/gate_networks.toml when it exists
COMPARED = ("i_core_a", "gm_n_s", "gm_p_s", "gm_in_s", "gds_s", "vds_n_v", "vds_p_v", "r_in_ohm", "r_in_rf_ohm", "av_db", "s11_max_db",
            "gain_min_db", "nf_db")


ERROR_ROWS = ("s11_max_db", "gain_min_db", "nf_db")

# DR24's targets: (kind, limit), kind "db" on the difference and "rel" on the ratio
TARGETS = {"gain_min_db": ("db", 0.1), "nf_db": ("db", 0.1), "s11_max_db": ("db", 0.2),
           "r_in_ohm": ("rel", 0.03)}


class AccuracyError(ValueError):
    """A figure missing or not finite on either side."""


def misses(predicted: dict[str, float], simulated: dict[str, float]) -> dict[str, float]:
    """Each target's error (ngspice - model in dB, or ngspice / model - 1) where it passes its
    limit."""
    out = {}
    for name, (kind, limit) in TARGETS.items():
        for side, values in (("model", predicted), ("ngspice", simulated)):
            v = values.get(name)
            if v is None or isinstance(v, bool) or not math.isfinite(v):
                raise AccuracyError(f"no {side} {name} ({v!r})")
        error = (simulated[name] - predicted[name] if kind == "db"
                 else simulated[name] / predicted[name] - 1)
        if abs(error) > limit:
            out[name] = error
    return out


def simulate(op_path: Path, corner: request.Corner, run_dir: Path) -> dict[str, float]:
    op = oppoint.load(op_path)
    run_dir.mkdir(parents=True, exist_ok=True)
    cell = run_dir / "uwb_lna.spice"
    cell.write_text(netlist.spice(op, op_path.name))
    deck = DECK.read_text()
    for key, value in {"@MOS@": corner.process, "@RES@": corner.res, "@CAP@": corner.cap,
                       "@TEMP@": f"{corner.temp_c:g}", "@NETLIST@": cell.name}.items():
        deck = deck.replace(key, value)
    got = spice.run(deck, run_dir, NAMES, timeout_s=120)
    got["i_core_a"] = got["i_stack_a"]
    got["gds_s"] = got["gds_n_s"] + got["gds_p_s"]
    got["gm_in_s"] = got["gm_n_s"] + got["gm_p_s"] + got["gmb_n_s"] + got["gmb_p_s"]
    return got


def predict(op_path: Path, names: list[str], req: request.DesignRequest,
            allowances: model.Allowances | None = None) -> dict[str, dict[str, float]]:
    op = oppoint.load(op_path)
    cs = {c.name: c for c in optimise.corners(ekv.load(optimise.PARAMS), req)}
    allowances = allowances or model.Allowances.none()
    law = model.BIAS_LAW[op.bias.kind]
    points = model.points_of(op)
    tt = model.evaluate(points, cs["tt"], law, req, allowances, gates=GATES.get("tt"))
    points = replace(points, gm_n_tt_s=tt["gm_law_s"])
    out = {}
    for name in names:
        got = model.evaluate(points, cs[name], law, req, allowances,
                             gates=GATES.get(name), shares=True)
        out[name] = {k: float(v[0]) for k, v in got.items()}
    return out


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("ops", nargs="+", type=Path)
    parser.add_argument("--corners", default="tt,ss_hot")
    parser.add_argument("--request", type=Path, default=ROOT / "designs" / "uwb_tag.toml")
    parser.add_argument("--error-out", type=Path,
                        help="write ngspice minus the model of one point's S11, gain and NF")
    args = parser.parse_args(argv)
    if args.error_out and len(args.ops) != 1:
        parser.error("--error-out takes one point")
    errors: dict[str, dict[str, float]] = {}
    req = request.load(args.request)
    names = args.corners.split(",")
    params = ekv.load(optimise.PARAMS)
    GATES.update(optimise.gate_networks(optimise.corners(params, req), req, model.Allowances.none()))
    by_name = {c.name: c for c in req.corner}
    for op_path in args.ops:
        predicted = predict(op_path, names, req)
        for name in names:
            got = simulate(op_path, by_name[name], ROOT / "build" / "study_accuracy" / op_path.stem / name)
            p = predicted[name]
            errors[name] = {key: got[key] - p[key] for key in ERROR_ROWS}
            print(f"{op_path.name} {name}")
            for key in COMPARED:
                if key.endswith("_db"):
                    print(f"  {key:<14} model {p[key]:9.3f}  ngspice {got[key]:9.3f}  diff {got[key] - p[key]:+.3f} dB")
                else:
                    print(f"  {key:<14} model {p[key]:9.4g}  ngspice {got[key]:9.4g}  ratio {got[key] / p[key]:.3f}")
            shares = {k.removeprefix("f_share_"): v for k, v in p.items() if k.startswith("f_share_")}
            print("  F - 1 shares: " + ", ".join(f"{k} {v:.3f}" for k, v in shares.items()))
    if args.error_out:
        command = "python studies/accuracy/compare.py " + " ".join(argv if argv is not None else sys.argv[1:])
        lines = [f"# Generated by `{command}` on {extract.today()} at commit {extract.git_commit(ROOT)};",
                 "# do not edit, rerun it. ngspice minus the stage model on the schematic of op_file,",
                 "# corner by corner; the design map adds these to its forward-body-bias points.",
                 f'op_file = "{args.ops[0].resolve().relative_to(ROOT)}"']
        for name, rows in errors.items():
            lines += ["", f"[{name}]"] + [f"{key} = {value:.4f}" for key, value in rows.items()]
        args.error_out.write_text("\n".join(lines) + "\n")
        print(f"accuracy: {args.error_out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
