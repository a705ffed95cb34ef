"""Wiring capacitance and series resistance of each node of uwb_lna in signoff's extracted
netlist, judged against the block's layout targets."""

from __future__ import annotations

import argparse
import dataclasses
import hashlib
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from semblance import allowance, extract  # noqa: E402
from semblance.allowance import AllowanceError, net_of  # noqa: E402

PEX = ROOT / "build" / "signoff" / "uwb_lna" / "netlists" / "uwb_lna.spice"
PCELL = ROOT / "studies" / "parasitics" / "pcell.toml"
FIRST = ROOT / "studies" / "parasitics" / "first_layout_nodes.toml"
TOOL = "studies/parasitics/nodes.py"

NODES = ("x", "out", "dp", "gn", "gp")
COLUMNS = ("vss", "x", "out", "dp", "gn", "gp", "rfin")
WELLS = ("body", "bn", "bp")
NAMES = {"x": "X", "out": "OUT", "dp": "DP", "gn": "GN", "gp": "GP", "vss": "VSS",
         "rfin": "RFIN", "body": "BODY", "bn": "BN", "bp": "BP", "other": "other"}
BULKS = {"body": "MN's and MP's", "bn": "MN's", "bp": "MP's"}

# layout targets
OUT_ROUTING_MAX_F = 2e-15
DP_ROUTING_MAX_F = 2e-15
X_ROUTING_MAX_F_PER_M = 0.3e-9  # 0.3 fF per um of Wn
X_SERIES_MAX_OHM = 0.5

# a coupling outside this range is taken for a unit slip (fF/um written as F/m, say)
K_RANGE_F_PER_M = (1e-12, 1e-8)


class NodesError(ValueError):
    """An input that cannot give the table: the message names the file and what is wrong."""


def pcell_coupling(path: Path) -> dict[str, float]:
    """The kit PCells' drain-to-source coupling per metre of width, by device type."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise NodesError(f"{path}: no PCell coupling file (table [pcell] with nmos_ds_f_per_m "
                         "and pmos_ds_f_per_m); name one with --pcell") from None
    except tomllib.TOMLDecodeError as e:
        raise NodesError(f"{path}: not TOML ({e})") from None
    pcell = table.get("pcell")
    if not isinstance(pcell, dict):
        raise NodesError(f"{path}: no table [pcell]")
    coupling = {}
    for device in ("nmos", "pmos"):
        key = f"{device}_ds_f_per_m"
        value = pcell.get(key)
        if value is None:
            raise NodesError(f"{path}: [pcell] has no {key}")
        number = isinstance(value, (int, float)) and not isinstance(value, bool)
        if not number or not math.isfinite(value):
            raise NodesError(f"{path}: [pcell] {key} = {value!r} is not a number")
        low, high = K_RANGE_F_PER_M
        if not low <= value <= high:
            raise NodesError(f"{path}: [pcell] {key} = {value!r} is not a coupling in F/m "
                             f"({low:g} to {high:g})")
        coupling[device] = float(value)
    return coupling


def _upright(device: allowance.Device) -> allowance.Device:
    # core_devices wants C_1 as (RFIN, X) and C_c as (OUT, DP); the drawing may have either
    # plate on either net, so a flipped one is turned round before the search only.
    if device.model != "cap_cmim":
        return device
    if (net_of(device.nodes[0]), net_of(device.nodes[1])) in (("x", "rfin"), ("dp", "out")):
        return dataclasses.replace(device, nodes=device.nodes[::-1])
    return device


def _bottom_plate_on(extracted: allowance.Extracted, net: str) -> bool:
    return any(d.model == "cap_cmim" and allowance._on(d.nodes[1], net)
               for d in extracted.devices)


def _node(extracted: allowance.Extracted, net: str, columns: tuple[str, ...]) -> dict[str, float]:
    try:
        total, split = allowance.node_capacitance(extracted, net)
    except allowance.AllowanceError:
        raise NodesError(f"{extracted.path}: no wiring capacitor (Cw) on net {NAMES[net]}: "
                         "the node is missing") from None
    figures = {"total_f": total}
    for other in columns:
        if other != net and other in split:
            figures[f"{other}_f"] = split[other]
    rest = [value for other, value in split.items() if other not in columns]
    if rest:
        figures["other_f"] = sum(rest)
    return figures


def _verdict(value: float, limit: float, strict: bool = False) -> str:
    return "met" if (value < limit if strict else value <= limit) else "missed"


def figures(extracted: allowance.Extracted, coupling: dict[str, float]) -> dict[str, dict]:
    """Per node: total, to VSS and to each other node, and routing against its target; each
    well (BODY, or BN and BP) as a node of its own; then the series resistances. A coupling
    that has no capacitor is left out, not set to zero."""
    upright = dataclasses.replace(extracted, devices=tuple(_upright(d) for d in extracted.devices))
    core = allowance.core_devices(upright)
    wn_m = sum(d.w_m for d in core.mn)
    wp_m = sum(d.w_m for d in core.mp)
    intrinsic_n = coupling["nmos"] * wn_m
    intrinsic_p = coupling["pmos"] * wp_m

    wells = tuple(w.net for w in core.wells)
    columns = COLUMNS + wells
    nodes = {net: _node(extracted, net, columns) for net in NODES + wells}
    x, out, dp = nodes["x"], nodes["out"], nodes["dp"]

    # routing: what is left once plates, the PCells' own coupling and C_1's shunt are taken off
    out_routing = (out["total_f"] - min(out.get("x_f", 0.0), intrinsic_n)
                   - (out.get("vss_f", 0.0) if _bottom_plate_on(extracted, "out") else 0.0))
    dp_routing = (dp["total_f"] - min(dp.get("x_f", 0.0), intrinsic_p)
                  - (dp.get("vss_f", 0.0) if _bottom_plate_on(extracted, "dp") else 0.0))
    x_routing = (x["total_f"]
                 - (x.get("vss_f", 0.0) if _bottom_plate_on(extracted, "x") else 0.0)
                 - min(x.get("out_f", 0.0), intrinsic_n) - min(x.get("dp_f", 0.0), intrinsic_p)
                 - x.get("rfin_f", 0.0))
    for net, routing, limit in (("x", x_routing, X_ROUTING_MAX_F_PER_M * wn_m),
                                ("out", out_routing, OUT_ROUTING_MAX_F),
                                ("dp", dp_routing, DP_ROUTING_MAX_F)):
        nodes[net] |= {"routing_f": routing, "routing_max_f": limit,
                       "verdict": _verdict(routing, limit)}

    # series resistance
    c1_pieces = {p for d in core.c1 for p in d.nodes if allowance._on(p, "x")}
    channel_pieces = {p for d in core.mn + core.mp for p in (d.nodes[0], d.nodes[2])
                      if allowance._on(p, "x")}
    x_ohm = allowance.resistance(extracted, "x", c1_pieces, channel_pieces)
    gn_ohm = allowance.resistance(
        extracted, "gn", allowance._drive(extracted, "gn", "sg13_lv_nmos", "vss", "GN"),
        {d.nodes[1] for d in core.mn})
    gp_ohm = allowance.resistance(
        extracted, "gp", allowance._drive(extracted, "gp", "sg13_lv_pmos", "vdd", "GP"),
        {d.nodes[1] for d in core.mp})
    series = {"x_ohm": x_ohm, "x_max_ohm": X_SERIES_MAX_OHM,
              "x_verdict": _verdict(x_ohm, X_SERIES_MAX_OHM, strict=True),
              "gn_ohm": gn_ohm, "gp_ohm": gp_ohm}

    # each well from its decap and from its feed's end to the bulks of its fingers
    for well in core.wells:
        decap = allowance.well_decap(extracted, well.net)
        series[f"{well.net}_decap_ohm"] = allowance.resistance(
            extracted, well.net, {decap.nodes[0]}, set(well.bulks))
        series[f"{well.net}_feed_ohm"] = allowance.resistance(
            extracted, well.net, well.feed_end, set(well.bulks))
        nodes[well.net] |= {"decap": allowance.DECAPS[well.net], "feed": well.feed_name,
                            "feed_segments": len(well.feed)}

    sizes = {"body": core.body, "wn_m": wn_m, "mn_fingers": len(core.mn), "wp_m": wp_m,
             "mp_fingers": len(core.mp), "nmos_ds_f_per_m": coupling["nmos"],
             "pmos_ds_f_per_m": coupling["pmos"]}
    return {"sizes": sizes, **nodes, "series": series}


def read_first(path: Path) -> dict[str, dict]:
    """A table written by --write, for the figures beside this run's; its wells may differ from
    this run's, or be missing in a file written before they were read."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise NodesError(f"{path}: no first layout's figures; name the file with --first") from None
    except tomllib.TOMLDecodeError as e:
        raise NodesError(f"{path}: not TOML ({e})") from None
    for section in ("sizes", *NODES, "series"):
        if not isinstance(table.get(section), dict):
            raise NodesError(f"{path}: no table [{section}]")
    for section in WELLS:
        if section in table and not isinstance(table[section], dict):
            raise NodesError(f"{path}: [{section}] is not a table")
    return table


# printing
def _number(value: object, scale: float) -> str:
    if value is None:
        return "-"
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise NodesError(f"first layout's figure {value!r} is not a number")
    return f"{value * scale:.3g}"


def _cell(now: dict, first: dict | None, key: str, scale: float) -> str:
    text = _number(now.get(key), scale)
    if first is not None:
        text += f" ({_number(first.get(key), scale)})"
    return text


def table(result: dict[str, dict], first: dict[str, dict] | None) -> str:
    fem = 1e15
    wells = tuple(net for net in WELLS if net in result)
    columns = COLUMNS + wells
    heads = ["node", "total", *(NAMES[c] for c in columns), "other", "routing", "target",
             "verdict"]
    rows = []
    for net in NODES + wells:
        now, then = result[net], first.get(net, {}) if first else None
        row = [NAMES[net], _cell(now, then, "total_f", fem)]
        for other in columns:
            row.append("" if other == net else _cell(now, then, f"{other}_f", fem))
        row.append(_cell(now, then, "other_f", fem))
        if "routing_f" in now:
            row += [_cell(now, then, "routing_f", fem), f"<= {now['routing_max_f'] * fem:.3g}",
                    now["verdict"]]
        else:
            row += ["-", "-", ""]
        rows.append(row)
    widths = [max(len(r[i]) for r in [heads, *rows]) for i in range(len(heads))]
    lines = ["  ".join(text.ljust(w) for text, w in zip(r, widths)).rstrip()
             for r in [heads, *rows]]

    sizes = result["sizes"]
    then_sizes = first["sizes"] if first else None
    lines += ["",
              f"Wn {_cell(sizes, then_sizes, 'wn_m', 1e6)} um in {sizes['mn_fingers']} fingers, "
              f"Wp {_cell(sizes, then_sizes, 'wp_m', 1e6)} um in {sizes['mp_fingers']} fingers; "
              f"k*Wn {sizes['nmos_ds_f_per_m'] * sizes['wn_m'] * fem:.3g} fF, "
              f"k*Wp {sizes['pmos_ds_f_per_m'] * sizes['wp_m'] * fem:.3g} fF"]
    for device in ("nmos", "pmos"):
        key = f"{device}_ds_f_per_m"
        if then_sizes is not None and then_sizes.get(key) != sizes[key]:
            lines.append(f"the figures in parentheses took their routing with {device} k = "
                         f"{_number(then_sizes.get(key), 1e9)} fF/um, this run with "
                         f"{sizes[key] * 1e9:.3g} fF/um")
    lines += ["",
              "series resistance (ohm)"]
    series = result["series"]
    then_series = first["series"] if first else None
    rows = [["X, C_1 to the MN and MP channels", _cell(series, then_series, "x_ohm", 1),
             f"< {series['x_max_ohm']:.3g}", series["x_verdict"]],
            ["GN, divider and decap to the MN gates", _cell(series, then_series, "gn_ohm", 1),
             "-", ""],
            ["GP, divider and decap to the MP gates", _cell(series, then_series, "gp_ohm", 1),
             "-", ""]]
    for net in wells:
        well = result[net]
        rows += [[f"{NAMES[net]}, {well['decap']} to {BULKS[net]} bulks",
                  _cell(series, then_series, f"{net}_decap_ohm", 1), "-", ""],
                 [f"{NAMES[net]}, {well['feed']}'s end to {BULKS[net]} bulks",
                  _cell(series, then_series, f"{net}_feed_ohm", 1), "-", ""]]
    widths = [max(len(r[i]) for r in rows) for i in range(4)]
    lines += ["  ".join(text.ljust(w) for text, w in zip(r, widths)).rstrip() for r in rows]
    return "\n".join(lines) + "\n"


def _shown(path: Path) -> str:
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(Path(path).resolve())


def render(result: dict[str, dict], netlist: Path, pcell: Path, label: str | None) -> str:
    netlist = Path(netlist)
    commit = extract.git_commit(netlist.resolve().parent)
    made_on = extract.today()
    about = f"{label}, " if label else ""
    out = [f"# Generated by {TOOL} from {_shown(netlist)} ({about}checkout at commit {commit}) "
           f"on {made_on}; do not edit, rerun it.\n",
           "# Capacitance in F and resistance in ohm. A coupling with no capacitor is left out.\n",
           f'netlist = "{_shown(netlist)}"\n',
           f'netlist_sha256 = "{hashlib.sha256(netlist.read_bytes()).hexdigest()}"\n',
           f'commit = "{commit}"\n',
           f'made_on = "{made_on}"\n',
           f'pcell = "{_shown(pcell)}"\n']
    for section, values in result.items():
        out.append(f"\n[{section}]\n")
        out.extend(f"{key} = {allowance._toml(value)}\n" for key, value in values.items())
    return "".join(out)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Per-node wiring parasitics of uwb_lna")
    parser.add_argument("netlist", nargs="?", type=Path, default=PEX)
    parser.add_argument("--pcell", type=Path, default=PCELL)
    parser.add_argument("--first", type=Path, default=FIRST)
    parser.add_argument("--write", type=Path)
    parser.add_argument("--label", help="what the netlist is, for the written file's header")
    args = parser.parse_args(argv)

    try:
        coupling = pcell_coupling(args.pcell)
        result = figures(allowance.read(args.netlist), coupling)
        # a file being made for the first time has no figures of its own to show
        making_first = args.write is not None and args.write.resolve() == args.first.resolve()
        first = None if making_first and not args.first.exists() else read_first(args.first)
        text = table(result, first)
    except (AllowanceError, NodesError) as e:
        print(f"nodes: {e}", file=sys.stderr)
        return 1

    print(f"{_shown(args.netlist)}: wiring capacitance in fF"
          + (f", {_shown(args.first)} in parentheses" if first else ""))
    print(text, end="")
    if args.write:
        args.write.write_text(render(result, args.netlist, args.pcell, args.label))
        print(f"wrote {args.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
