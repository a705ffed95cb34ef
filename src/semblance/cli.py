"""The semblance command, one subcommand a step of the tool."""

from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

from . import allowance, ekv, extract, oppoint, paper, ratio, stage

ROOT = Path(__file__).resolve().parents[2]


def _lengths(text: str) -> list[float]:
    try:
        values = [float(x) * 1e-6 for x in text.split(",") if x.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of lengths in um") from None
    if not values:
        raise argparse.ArgumentTypeError("no lengths given")
    return values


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
    values = allowance.fit(allowance.read(netlist), oppoint.load(args.op))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    run = allowance.run_of(netlist.parent.parent / "report.json")
    out.write_text(allowance.render(values, netlist, Path(args.op), run))
    print(f"allowances: {netlist} over {args.op} -> {out}")
    return 0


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

    ra = sub.add_parser("ratio", help="X = 0.5 by sympy, and the full-EKV peak")
    ra.add_argument("--params", default="params/sg13g2_lv.toml")
    ra.add_argument("--corner", default="tt")
    ra.add_argument("--l-um", type=float, default=0.13)
    ra.set_defaults(run=cmd_ratio)

    al = sub.add_parser("allowances", help="wiring allowances per unit from the extracted layout")
    al.add_argument("--netlist", default="build/signoff/uwb_lna/netlists/uwb_lna.spice")
    al.add_argument("--op", default="designs/first_point.toml")
    al.add_argument("--out", default="params/allowances.toml")
    al.set_defaults(run=cmd_allowances)

    args = parser.parse_args(argv)
    args.argv = argv
    try:
        return args.run(args)
    except (extract.ExtractError, extract.spice.SpiceError, extract.kitcards.KitError,
            ekv.ParamsError, paper.PaperError, ratio.RatioError, stage.StageError,
            allowance.AllowanceError, oppoint.OpError) as e:
        print(f"semblance {args.step}: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
