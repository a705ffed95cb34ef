"""The bias generator as the core's gates see it, per corner: the impedance into GN and GP
over 1-6 GHz, their open-circuit noise at 4 GHz, and the stack current the generator sets.

studies/gate_networks/gate_networks.sp runs on a copy of the block's netlist in which MN and MP
take their gates from VCVS copies of GN and GP, so they keep their bias but do not load the
node under test. Each corner is run twice: the schematic as written (the decaps' quasi-static
PSP, as every bench sees them) and with the decaps in the kit's rfmode=1 (PSP's NQS channel
and gate resistance). params/gate_networks.toml holds both; the design map reads it here.
"""

from __future__ import annotations

import argparse
import hashlib
import math
import sys
import time
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import extract, netlist, oppoint, request, spice, tomlfile

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "studies" / "gate_networks" / "gate_networks.sp"
PARAMS = ROOT / "params" / "gate_networks.toml"
POINTS = 26  # 1 to 6 GHz in 0.2 GHz steps, as the deck's ac lines
F_START_HZ, F_STOP_HZ = 1e9, 6e9
F_NOISE_HZ = 4e9
DECAPS = ("MDN", "MDP")
MODES = ("", "_nqs")  # key suffix: the schematic as written, the decaps in rfmode=1

BOLTZMANN_J_PER_K = 1.380649e-23
EPSILON_0_F_PER_M = 8.8541878128e-12
# thin oxide of the lv nmos: toxo of sg13g2_lv_nmos_psp in the kit's sg13g2_moslv_parm.lib
# (2.2404 nm) times sg13g2_lv_nmos_toxo of mos_tt in cornerMOSlv.lib (1.0), epsroxo 3.9
TOX_NMOS_TT_M = 2.2404e-9
EPSILON_OX = 3.9

OP_NAMES = ["i_stack_a", "i_replica_a", "i_probe_n_a", "i_probe_p_a", "gds_mdn_s", "gds_mdp_s",
            "v_gn_v", "v_gp_v", "v_x_v", "vds_mn_v", "vds_mqn_v", "vsd_mp_v", "vsd_mqp_v",
            "vgs_mn_v", "vgs_mqn_v"]
LISTS = ("z_gn_re_ohm", "z_gn_im_ohm", "z_gp_re_ohm", "z_gp_im_ohm")
SCALARS = ("temp_c", "i_stack_a", "i_replica_a", "replica_ratio", "i_probe_n_a", "i_probe_p_a",
           "v_gn_v", "v_gp_v", "v_x_v", "vds_mn_v", "vds_mqn_v", "vsd_mp_v", "vsd_mqp_v",
           "r_ch_mdn_ohm", "r_ch_mdp_ohm")


class GateNetworkError(ValueError):
    """A gate-network file, deck or netlist that cannot be used; the message says which."""


def frequencies_hz() -> np.ndarray:
    return np.linspace(F_START_HZ, F_STOP_HZ, POINTS)


# the deck's netlist
def _once(text: str, old: str, new: str) -> str:
    if text.count(old) != 1:
        raise GateNetworkError(f"the netlist has {text.count(old)} of {old!r}, expected exactly one")
    return text.replace(old, new)


def probe_cell(op: oppoint.OperatingPoint, source: str, nqs: bool = False) -> str:
    """The block's netlist with GN and GP as pins, MN and MP driven from copies of them, and
    probes of the replica's size at the core's own terminal voltages."""
    if op.bias.kind != "generator":
        raise GateNetworkError(f"bias kind '{op.bias.kind}' has no generator to characterise")
    devices = {d.name: d for d in netlist.devices(op)}
    text = netlist.spice(op, source)
    head = f".subckt uwb_lna {' '.join(netlist.PINS)}"
    text = _once(text, head + "\n", head + " GN GP\n")
    text = _once(text, "XMN OUT GN X ", "XMN OUT GNC X ")
    text = _once(text, "XMP DP GP X ", "XMP DP GPC X ")
    if nqs:
        for name in DECAPS:
            line = devices[name].line()
            text = _once(text, line + "\n", line + " rfmode=1\n")

    # The VCVS copies hold MN's and MP's gates at V(GN) and V(GP) without loading them, so the
    # current driven into GN or GP sees the generator and the decaps alone.
    qn, qp = devices["MQN"], devices["MQP"]
    probe_n = qn.line().replace(f"XMQN DQN GN XQ {qn.nets[3]} ", "XPROBE_N PND PNG PNS PNB ")
    probe_p = qp.line().replace(f"XMQP DQP GP XQ {qp.nets[3]} ", "XPROBE_P PPD PPG PPS PPB ")
    well_n, well_p = devices["MN"].nets[3], devices["MP"].nets[3]
    if "PROBE_N" not in probe_n or "PROBE_P" not in probe_p:
        raise GateNetworkError("the replica's MQN or MQP is not wired as the deck expects")
    lines = ["* gate copies, no load on GN and GP",
             "EGN GNC VSS GN VSS 1", "EGP GPC VSS GP VSS 1",
             "* replica-sized probes at MN's and MP's voltages, driven by copies",
             "EPND PND VSS OUT VSS 1", "EPNG PNG VSS GN VSS 1", "EPNS PNS VSS X VSS 1",
             f"EPNB PNB VSS {well_n} VSS 1", probe_n,
             "EPPD PPD VSS DP VSS 1", "EPPG PPG VSS GP VSS 1", "EPPS PPS VSS X VSS 1",
             f"EPPB PPB VSS {well_p} VSS 1", probe_p]
    return _once(text, ".ends uwb_lna", "\n".join(lines) + "\n.ends uwb_lna")


def deck(cell: Path, corner: request.Corner) -> str:
    text = DECK.read_text()
    for key, value in {"{netlist}": str(cell), "{mos}": corner.process, "{res}": corner.res,
                       "{cap}": corner.cap, "{temp}": f"{corner.temp_c:g}"}.items():
        if key not in text:
            raise GateNetworkError(f"{DECK}: no {key} to fill in")
        text = text.replace(key, value)
    return text


def _names() -> list[str]:
    return OP_NAMES + [f"{n}_{p}_{k}" for n in ("z_gn", "z_gp") for p in ("re", "im")
                       for k in range(POINTS)] + ["v2_gn", "v2_gp"]


def run_corner(op: oppoint.OperatingPoint, source: str, corner: request.Corner,
               run_dir: Path) -> dict[str, float | list[float]]:
    """One corner's row of params/gate_networks.toml, from two ngspice runs."""
    row: dict[str, float | list[float]] = {"temp_c": float(corner.temp_c)}
    for suffix in MODES:
        folder = run_dir / f"{corner.name}{suffix or '_qs'}"
        folder.mkdir(parents=True, exist_ok=True)
        cell = folder / "uwb_lna_gates.spice"
        cell.write_text(probe_cell(op, source, nqs=bool(suffix)))
        # the deck runs in its own folder, beside its netlist
        got = spice.run(deck(Path(cell.name), corner), folder, _names(), timeout_s=120)
        for gate in ("gn", "gp"):
            for part in ("re", "im"):
                row[f"z_{gate}_{part}_ohm{suffix}"] = [got[f"z_{gate}_{part}_{k}"] for k in range(POINTS)]
            row[f"v2_{gate}_v2_per_hz{suffix}"] = got[f"v2_{gate}"]
        if not suffix:
            ratio = op.core.i_core_a / (netlist.GEN_MIRROR * netlist.GEN_I_REF_A)
            row.update({name: got[name] for name in OP_NAMES
                        if not name.startswith(("gds_", "vgs_"))})
            row["replica_ratio"] = ratio
            row["r_ch_mdn_ohm"] = 1 / got["gds_mdn_s"]
            row["r_ch_mdp_ohm"] = 1 / got["gds_mdp_s"]
    return row


# params/gate_networks.toml
def _value(v: float | str | list[float]) -> str:
    if isinstance(v, str):
        return f'"{v}"'
    if isinstance(v, list):
        return "[" + ", ".join(_value(x) for x in v) + "]"
    if not math.isfinite(v):
        raise GateNetworkError(f"{v!r} cannot be written")
    text = f"{v:.6g}"
    return text if ("e" in text or "." in text or "n" in text) else text + ".0"


def render(rows: dict[str, dict], op_file: Path, i_core_design_a: float, command: str) -> str:
    digest = hashlib.sha256(op_file.read_bytes()).hexdigest()
    made_on, commit = extract.today(), extract.git_commit(ROOT)
    shown = op_file.resolve().relative_to(ROOT) if op_file.resolve().is_relative_to(ROOT) else op_file
    out = [f"# Generated by `{command}` (make gate-networks) on {made_on} at commit {commit};\n",
           "# do not edit, rerun it. Impedance into GN and GP with MN's and MP's gates taken off\n",
           "# them, open-circuit noise at 4 GHz and the stack current, per corner of the request.\n",
           "# Keys without a suffix are the schematic as written; *_nqs keys have the decaps MDN\n",
           "# and MDP in the kit's rfmode=1. The deck is studies/gate_networks/gate_networks.sp.\n",
           f'op_file = "{shown}"\n',
           f'op_sha256 = "{digest}"\n',
           f'commit = "{commit}"\n',
           f'made_on = "{made_on}"\n',
           f"i_core_design_a = {_value(i_core_design_a)}\n",
           f"f_noise_hz = {_value(F_NOISE_HZ)}\n"]
    f_hz = [float(f) for f in frequencies_hz()]
    for name, row in rows.items():
        out.append(f'\n[[corner]]\nname = "{name}"\n')
        out.append(f"f_hz = {_value(f_hz)}\n")
        out.extend(f"{key} = {_value(value)}\n" for key, value in row.items())
    return "".join(out)


@dataclass(frozen=True)
class CornerNetwork:
    name: str
    values: dict[str, float]
    f_hz: np.ndarray
    z_gn_ohm: np.ndarray  # complex, per frequency
    z_gp_ohm: np.ndarray
    z_gn_nqs_ohm: np.ndarray
    z_gp_nqs_ohm: np.ndarray

    def __getattr__(self, key: str) -> float:
        try:
            return self.values[key]
        except KeyError:
            raise AttributeError(key) from None


@dataclass(frozen=True)
class GateNetworks:
    path: Path
    op_file: str
    op_sha256: str
    i_core_design_a: float
    corners: dict[str, CornerNetwork]

    def corner(self, name: str) -> CornerNetwork:
        if name not in self.corners:
            raise GateNetworkError(f"{self.path}: no corner '{name}' (has {', '.join(self.corners)}); "
                                   "rerun make gate-networks")
        return self.corners[name]


def _number(path: Path, where: str, key: str, raw: object) -> float:
    if isinstance(raw, bool) or not isinstance(raw, (int, float)):
        raise GateNetworkError(f"{path}: {where}.{key} = {raw!r} is not a number")
    if not math.isfinite(raw):
        raise GateNetworkError(f"{path}: {where}.{key} = {raw!r} is not finite")
    return float(raw)


def _field(path: Path, table: dict, where: str, key: str) -> object:
    if key not in table:
        raise GateNetworkError(f"{path}: {where} has no {key}")
    return table[key]


def _series(path: Path, table: dict, where: str, key: str, length: int | None) -> np.ndarray:
    raw = _field(path, table, where, key)
    if not isinstance(raw, list) or not raw:
        raise GateNetworkError(f"{path}: {where}.{key} is not a list of numbers")
    values = np.array([_number(path, where, key, x) for x in raw])
    if length is not None and len(values) != length:
        raise GateNetworkError(f"{path}: {where}.{key} has {len(values)} values, f_hz has {length}")
    return values


def load(path: str | Path = PARAMS, corners: tuple[str, ...] = ()) -> GateNetworks:
    """The gate networks of path; corners, if given, must all be there."""
    path = Path(path)
    data = tomlfile.read(path, GateNetworkError, "no gate-network file (run make gate-networks)")
    op_file = str(_field(path, data, "the file", "op_file"))
    op_sha256 = str(_field(path, data, "the file", "op_sha256"))
    i_core = _number(path, "the file", "i_core_design_a", _field(path, data, "the file", "i_core_design_a"))
    rows = data.get("corner")
    if not isinstance(rows, list) or not rows:
        raise GateNetworkError(f"{path}: no [[corner]] tables")

    found: dict[str, CornerNetwork] = {}
    for index, row in enumerate(rows):
        where = f"corner[{index}]"
        name = _field(path, row, where, "name")
        if not isinstance(name, str) or not name:
            raise GateNetworkError(f"{path}: {where}.name is not a name")
        if name in found:
            raise GateNetworkError(f"{path}: corner '{name}' is given twice")
        where = f"corner '{name}'"
        f_hz = _series(path, row, where, "f_hz", None)
        if len(f_hz) < 2 or np.any(np.diff(f_hz) <= 0):
            raise GateNetworkError(f"{path}: {where}.f_hz must rise through at least two points")
        series = {f"{key}{suffix}": _series(path, row, where, f"{key}{suffix}", len(f_hz))
                  for key in LISTS for suffix in MODES}
        keys = SCALARS + tuple(f"v2_{g}_v2_per_hz{s}" for g in ("gn", "gp") for s in MODES)
        values = {key: _number(path, where, key, _field(path, row, where, key)) for key in keys}
        for key in ("v2_gn_v2_per_hz", "v2_gp_v2_per_hz", "i_stack_a", "r_ch_mdn_ohm", "r_ch_mdp_ohm"):
            if values[key] <= 0:
                raise GateNetworkError(f"{path}: {where}.{key} = {values[key]!r} must be positive")
        found[name] = CornerNetwork(
            name, values, f_hz,
            series["z_gn_re_ohm"] + 1j * series["z_gn_im_ohm"],
            series["z_gp_re_ohm"] + 1j * series["z_gp_im_ohm"],
            series["z_gn_re_ohm_nqs"] + 1j * series["z_gn_im_ohm_nqs"],
            series["z_gp_re_ohm_nqs"] + 1j * series["z_gp_im_ohm_nqs"])

    networks = GateNetworks(path, op_file, op_sha256, i_core, found)
    for name in corners:
        networks.corner(name)
    return networks


@lru_cache(maxsize=4)
def _cached(path: str) -> GateNetworks:
    return load(path)


def _interpolated(network: CornerNetwork, z: np.ndarray, f_hz: float, gate: str) -> complex:
    low, high = network.f_hz[0], network.f_hz[-1]
    if not math.isfinite(f_hz) or not low <= f_hz <= high:
        raise GateNetworkError(f"{gate} at {f_hz!r} Hz lies outside the grid {low:g} .. {high:g} Hz "
                               f"of corner '{network.name}'")
    # linear in Re and Im; the 0.2 GHz grid keeps 1/f's curvature under 1 %
    return complex(np.interp(f_hz, network.f_hz, z.real), np.interp(f_hz, network.f_hz, z.imag))


def z_gn_ohm(corner_name: str, f_hz: float, nqs: bool = False, path: str | Path = PARAMS) -> complex:
    """The impedance into GN, MN's gate off it, at f_hz."""
    network = _cached(str(path)).corner(corner_name)
    return _interpolated(network, network.z_gn_nqs_ohm if nqs else network.z_gn_ohm, f_hz, "Z_GN")


def z_gp_ohm(corner_name: str, f_hz: float, nqs: bool = False, path: str | Path = PARAMS) -> complex:
    """The impedance into GP, MP's gate off it, at f_hz."""
    network = _cached(str(path)).corner(corner_name)
    return _interpolated(network, network.z_gp_nqs_ohm if nqs else network.z_gp_ohm, f_hz, "Z_GP")


# hand figures
def mos_cap_z_ohm(c_f: float, r_ch_ohm: float, f_hz: float) -> complex:
    """A MOS capacitor with its channel tied at both ends: C in series with R_ch / 12, the
    distributed channel's low-frequency limit."""
    for name, value in (("C", c_f), ("R_ch", r_ch_ohm), ("f", f_hz)):
        if not math.isfinite(value) or value <= 0:
            raise GateNetworkError(f"{name} = {value!r} must be a positive number")
    return r_ch_ohm / 12 + 1 / (2j * math.pi * f_hz * c_f)


def mdn_hand_z_ohm(op: oppoint.OperatingPoint, r_ch_ohm: float, f_hz: float) -> complex:
    """MDN by hand: Cox W L from the kit's tt oxide, R_ch as given (the .op's 1/gds at VDS = 0)."""
    cox_f_per_m2 = EPSILON_OX * EPSILON_0_F_PER_M / TOX_NMOS_TT_M
    return mos_cap_z_ohm(cox_f_per_m2 * op.bias.w_dec_n_m * op.bias.l_dec_m, r_ch_ohm, f_hz)


def thermal_v2_per_hz(re_z_ohm: float, temp_c: float) -> float:
    return 4 * BOLTZMANN_J_PER_K * (temp_c + 273.15) * re_z_ohm


# the run
def characterise(op_file: Path, request_file: Path, run_dir: Path) -> dict[str, dict]:
    op = oppoint.load(op_file)
    req = request.load(request_file)
    source = str(op_file)
    return {corner.name: run_corner(op, source, corner, run_dir) for corner in req.corner}


def report(rows: dict[str, dict], op: oppoint.OperatingPoint) -> str:
    i_core_design_a = op.core.i_core_a
    k = int(np.argmin(abs(frequencies_hz() - F_NOISE_HZ)))
    lines = [f"{'corner':<16} {'Z_GN 4G ohm':>16} {'Z_GP 4G ohm':>16} {'vn_GN nV/rtHz':>13} "
             f"{'vn_GP':>7} {'I_stack uA':>10} {'/design':>7} {'V(GN)':>6} {'V(GP)':>6} {'V(X)':>6}"]
    for name, r in rows.items():
        zn = complex(r["z_gn_re_ohm"][k], r["z_gn_im_ohm"][k])
        zp = complex(r["z_gp_re_ohm"][k], r["z_gp_im_ohm"][k])
        lines.append(f"{name:<16} {zn.real:7.3f}{zn.imag:+8.3f}j {zp.real:7.3f}{zp.imag:+8.3f}j "
                     f"{math.sqrt(r['v2_gn_v2_per_hz']) * 1e9:13.3f} {math.sqrt(r['v2_gp_v2_per_hz']) * 1e9:7.3f} "
                     f"{r['i_stack_a'] * 1e6:10.1f} {r['i_stack_a'] / i_core_design_a:7.4f} "
                     f"{r['v_gn_v']:6.3f} {r['v_gp_v']:6.3f} {r['v_x_v']:6.3f}")
    if "tt" in rows:
        r = rows["tt"]
        hand = mdn_hand_z_ohm(op, r["r_ch_mdn_ohm"], frequencies_hz()[k])
        lines.append(f"tt, 4 GHz: MDN by hand {hand.real:.3f}{hand.imag:+.3f}j ohm "
                     f"(R_ch {r['r_ch_mdn_ohm']:.1f} ohm)")
        for suffix, label in zip(MODES, ("schematic", "rfmode=1")):
            z = complex(r[f"z_gn_re_ohm{suffix}"][k], r[f"z_gn_im_ohm{suffix}"][k])
            for gate in ("gn", "gp"):
                re_z = r[f"z_{gate}_re_ohm{suffix}"][k]
                ratio = r[f"v2_{gate}_v2_per_hz{suffix}"] / thermal_v2_per_hz(re_z, r["temp_c"])
                lines.append(f"tt, 4 GHz, {label}: v2_{gate} / 4kT Re(Z_{gate.upper()}) = {ratio:.3g}")
            lines.append(f"tt, 4 GHz, {label}: Z_GN {z.real:.3f}{z.imag:+.3f}j ohm, "
                         f"over the hand figure Re {z.real / hand.real:.3g}, Im {z.imag / hand.imag:.3g}")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="semblance-gate-network", description=__doc__.split("\n")[0])
    ap.add_argument("op", nargs="?", default="designs/uwb_lna.op.toml")
    ap.add_argument("--request", default="designs/uwb_tag.toml")
    ap.add_argument("--out", default=str(PARAMS))
    ap.add_argument("--run-dir", default="build/gate_networks")
    a = ap.parse_args(argv)
    start = time.monotonic()
    try:
        op_file = Path(a.op)
        rows = characterise(op_file, Path(a.request), Path(a.run_dir))
        op = oppoint.load(op_file)
        text = render(rows, op_file, op.core.i_core_a, "python -m semblance.gate_network " + " ".join(argv or sys.argv[1:]))
        Path(a.out).write_text(text)
        load(a.out, tuple(rows))
    except (GateNetworkError, oppoint.OpError, request.RequestError, spice.SpiceError) as e:
        print(f"gate-network: {e}", file=sys.stderr)
        return 1
    print(report(rows, op))
    print(f"gate-network: wrote {a.out} in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
