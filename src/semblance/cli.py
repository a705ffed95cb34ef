"""The semblance command, one subcommand a step of the tool."""

from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

from . import agreement, allowance, ekv, extract, junction, oppoint, optimise, paper, ratio, request, stage

ROOT = Path(__file__).resolve().parents[2]


def _lengths(text: str) -> list[float]:
    try:
        values = [float(x) * 1e-6 for x in text.split(",") if x.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of lengths in um") from None
    if not values:
        raise argparse.ArgumentTypeError("no lengths given")
    return values


def _shown(path: str | Path) -> str:
    """A path as the project names it: from its root where it lies inside."""
    p = Path(path).resolve()
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(path)


def cmd_extract(args: argparse.Namespace) -> int:
    corners = [c for c in args.corners.split(",") if c]
    started = time.monotonic()
    results = extract.run(corners, args.lengths_um, Path(args.run_dir), args.jobs)
    command = "semblance " + " ".join(args.argv)
    text = extract.render(results, corners, command.strip(), extract.today(),
                          extract.git_commit(ROOT))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    seconds = time.monotonic() - started
    print(f"extract: {len(results)} fits, {len(corners)} corner(s), {seconds:.1f} s on "
          f"{args.jobs} worker(s) -> {out}")
    if args.plots:
        run_name = f"`{command.strip()}`, {extract.today()}, commit {extract.git_commit(ROOT)}"
        for p in extract.write_plots(results, Path(args.plots), run_name):
            print(f"extract: plot {p}")
    return 0


def cmd_paper(args: argparse.Namespace) -> int:
    print(paper.render(paper.load(Path(args.fixture))))
    return 0


def cmd_ratio(args: argparse.Namespace) -> int:
    params = ekv.load(Path(args.params))
    l_m = args.l_um * 1e-6
    n_n = params.device("sg13_lv_nmos", args.corner, l_m).n
    n_p = params.device("sg13_lv_pmos", args.corner, l_m).n
    print(f"n from {args.params} at {args.corner}, L = {args.l_um:g} um")
    print(ratio.report(n_n, n_p))
    return 0


def cmd_allowances(args: argparse.Namespace) -> int:
    netlist = Path(args.netlist)
    if not netlist.is_file():
        raise allowance.AllowanceError(f"{netlist}: no extracted netlist, run signoff first "
                                       "(make signoff)")
    op = oppoint.load(args.op)
    values = allowance.fit(allowance.read(netlist), op)
    report = netlist.parent.parent / "report.json"
    label = args.signoff_run or f"the signoff run of {_shown(report)}"
    run = {"signoff_run": label} | allowance.run_of(report)
    # the wells' junction, by hand on the GDS that run extracted, at the wells' DC at tt: X's, or
    # under forward body bias X's with each well's offset
    gds = allowance.extracted_gds(report)
    req = request.load(args.request)
    v_x = agreement.predict(op, req, ekv.load(Path(args.params)))["v_x_v"]
    v_body, v_mp_well = v_x, None
    if op.core.body == "fbb":
        v_body, v_mp_well = v_x + op.core.v_well_n_v, v_x - op.core.v_well_p_v
    values["well_junction"], notes = junction.table(
        junction.pair_wells(gds), _shown(gds), junction.sha256(gds), v_body, req.supply.vdd_v,
        op.core.w_n_m, op.core.w_p_m, req.kit, v_mp_well)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    notes = {"well_junction": notes}
    if op.core.body == "fbb":
        notes["allowance"] = [
            "Forward body bias: the model's BODY terms come from both wells. Each coupling to the",
            "wells is X's, OUT's or DP's coupling to BN and BP together; body_well_ohm (decap to",
            "the bulks), vss_body_ohm and body_wiring_f are the mean of BN's and BP's, which",
            "[extracted] gives one by one."]
    out.write_text(allowance.render(values, netlist, Path(args.op), run, notes))
    print(f"allowances: {netlist} over {args.op} -> {out}")
    return 0


def cmd_design(args: argparse.Namespace) -> int:
    started = time.monotonic()
    req = request.load(args.request)
    try:
        optimise.lengths(req)
    except request.RequestError as e:
        raise request.RequestError(f"{args.request}: {e}") from None
    params = ekv.load(Path(args.params))
    measured_path = Path(args.measured)
    built_path = Path(args.built) if args.built else optimise.measured_op_file(measured_path)
    built = oppoint.load(built_path)
    measured = optimise.load_measured(measured_path)
    allowances = optimise.load_allowances(Path(args.allowances))
    gates = optimise.gate_networks(optimise.corners(params, req), req, allowances,
                                   Path(args.gate_networks))
    fbb_error = optimise.load_model_error(Path(args.fbb_model_error),
                                          tuple(c.name for c in req.corner))
    design_map = optimise.design_map(req, params, allowances, measured, built, gates,
                                     fbb_error=fbb_error)
    ideal = optimise.design_map(req, params, optimise.Allowances.none(), measured, built,
                                buildable_only=True, fbb_error=fbb_error)
    bound = optimise.ideal_bound(ideal, req.spec)
    chosen = optimise.pick(design_map, req.spec)
    seconds = time.monotonic() - started

    command = "semblance " + " ".join(args.argv)
    run_name = f"`{command.strip()}`, {extract.today()}, commit {extract.git_commit(ROOT)}"
    out = Path(args.out_dir)
    op_out = Path(args.op) if args.op else out / "op.toml"
    # the point's header names the step and its inputs only, so that a rerun on the same
    # inputs writes the same file wherever it is written
    inputs = [_shown(p) for p in (args.request, args.params, args.allowances,
                                  args.gate_networks, args.measured, args.fbb_model_error)]
    op_header = (f"# Generated by `semblance design` (make design) from {inputs[0]},\n"
                 f"# {inputs[1]}, {inputs[2]}, {inputs[3]},\n# {inputs[4]} and {inputs[5]};\n"
                 "# do not edit, rerun it.")
    k, met, miss = chosen
    optimise.write_op(design_map, k, met, miss, built, req, op_out, op_header)
    optimise.write_map(design_map, req, chosen, bound, out / "map.toml",
                       f"# Generated by {run_name}; do not edit, rerun it.")
    written = [op_out, out / "map.toml"]
    if not args.no_plot:
        optimise.plot(design_map, req, chosen, out / "map.png", run_name)
        written.append(out / "map.png")

    print(optimise.report(design_map, req, chosen, _shown(built_path)))
    print("ideal-element bound (no allowances, no margins): best least gain with S11 at its "
          "limit, C_1 on the grid")
    for name, (value, kb) in bound.items():
        where = optimise.describe(ideal, kb) if kb >= 0 else "no point"
        print(f"  {name:<8} {value:.2f} dB: {where}")
    # the files written close the output, after the warning, so stdout goes out first
    if not met:
        sys.stdout.flush()
        print(f"design: no point meets every binding row; {op_out} holds the pick of "
              f"{miss:.2f} dB shortfall, marked met = false", file=sys.stderr)
    print(f"design: {design_map.size} points at {len(design_map.corners)} corners, and "
          f"{ideal.size} without allowances, "
          f"{seconds:.1f} s -> {', '.join(str(p) for p in written)}")
    return 0 if met else 1


def cmd_agreement(args: argparse.Namespace) -> int:
    op = oppoint.load(args.op)
    passed, text = agreement.run(op, _shown(args.op), request.load(args.request),
                                 ekv.load(Path(args.params)), Path(args.run_dir))
    print(text)
    return 0 if passed else 1


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="semblance")
    sub = parser.add_subparsers(dest="step", required=True)
    ex = sub.add_parser("extract", help="EKV parameters of the kit's lv devices")
    ex.add_argument("--corners", default=",".join(extract.CORNERS))
    ex.add_argument("--lengths-um", type=_lengths,
                    default=[l for l in extract.L_GRID_M], metavar="L1,L2,...")
    ex.add_argument("--out", default="params/sg13g2_lv.toml")
    ex.add_argument("--run-dir", default="build/extract")
    ex.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ex.add_argument("--plots", default="", help="folder for the PNG plots (none if empty)")
    ex.set_defaults(run=cmd_extract)

    pa = sub.add_parser("paper", help="the reference paper's 65 nm analytical columns, rerun")
    pa.add_argument("--fixture", default=str(paper.FIXTURE))
    pa.set_defaults(run=cmd_paper)

    de = sub.add_parser("design", help="the design map over the corners, and the pick")
    de.add_argument("request", help="design request, e.g. designs/uwb_tag.toml")
    de.add_argument("--params", default=str(optimise.PARAMS))
    de.add_argument("--allowances", default=str(optimise.ALLOWANCES))
    de.add_argument("--gate-networks", default=str(optimise.GATE_NETWORKS))
    de.add_argument("--measured", default=str(optimise.MEASURED))
    de.add_argument("--fbb-model-error", default=str(optimise.FBB_MODEL_ERROR))
    de.add_argument("--built", default="",
                    help="the operating point the measured figures belong to (default: the "
                         "measured file's op_file)")
    de.add_argument("--out-dir", default="build/design", help="map.toml and map.png")
    de.add_argument("--op", default="", help="the picked point (default: OUT_DIR/op.toml)")
    de.add_argument("--no-plot", action="store_true")
    de.set_defaults(run=cmd_design)

    ag = sub.add_parser("agreement", help="the tool's predictions against ngspice at tt")
    ag.add_argument("--op", default="designs/uwb_lna.op.toml")
    ag.add_argument("--request", default="designs/uwb_tag.toml")
    ag.add_argument("--params", default=str(optimise.PARAMS))
    ag.add_argument("--run-dir", default="build/agreement")
    ag.set_defaults(run=cmd_agreement)

    ra = sub.add_parser("ratio", help="X = 0.5 by sympy, and the full-EKV peak")
    ra.add_argument("--params", default="params/sg13g2_lv.toml")
    ra.add_argument("--corner", default="tt")
    ra.add_argument("--l-um", type=float, default=0.13)
    ra.set_defaults(run=cmd_ratio)

    al = sub.add_parser("allowances", help="wiring allowances per unit from the extracted layout")
    al.add_argument("--netlist", default="build/signoff/uwb_lna/netlists/uwb_lna.spice")
    al.add_argument("--op", default="designs/uwb_lna.op.toml",
                    help="the point the extracted layout was drawn from")
    al.add_argument("--out", default="params/allowances.toml")
    al.add_argument("--request", default="designs/uwb_tag.toml")
    al.add_argument("--params", default=str(optimise.PARAMS))
    al.add_argument("--signoff-run", help="the signoff run that extracted the netlist, for the header "
                                  "(its command, date and the views' commit)")
    al.set_defaults(run=cmd_allowances)

    args = parser.parse_args(argv)
    args.argv = argv
    try:
        return args.run(args)
    except (agreement.AgreementError, extract.ExtractError, extract.spice.SpiceError, extract.kitcards.KitError,
            ekv.ParamsError, paper.PaperError, ratio.RatioError, stage.StageError,
            allowance.AllowanceError, junction.JunctionError, oppoint.OpError, optimise.DesignError,
            request.RequestError) as e:
        print(f"semblance {args.step}: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
