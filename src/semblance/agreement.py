"""The tool's predictions at an operating point against ngspice on the netlist it writes."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ekv, model, netlist, optimise, request as requests, spice
from .oppoint import OperatingPoint

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "agreement.sp"
F_LOW_HZ = model.F_LOW_HZ
F_RF_HZ = 4e9
CORNER = "tt"


class AgreementError(RuntimeError):
    """A prediction or a simulation that cannot be compared."""


@dataclass(frozen=True)
class Tolerance:
    kind: str  # "rel": |simulated / predicted - 1|; "db" and "diff": |simulated - predicted|
    limit: float
    unit: str


TOLERANCES = {
    "gm_n_s": Tolerance("rel", 0.05, "S"),
    "gm_p_s": Tolerance("rel", 0.05, "S"),
    "r_in_low_ohm": Tolerance("rel", 0.05, "ohm"),
    "r_in_rf_ohm": Tolerance("rel", 0.05, "ohm"),
    "av_db": Tolerance("db", 0.3, "dB"),
    "f_high_hz": Tolerance("rel", 0.10, "Hz"),
    # each device's VGS at its body bias (DR20)
    "vgs_n_v": Tolerance("diff", 0.010, "V"),
    "vsg_p_v": Tolerance("diff", 0.010, "V"),
}
SHOWN = ("i_stack_a", "v_x_v")
SIMULATED = tuple(TOLERANCES) + SHOWN


@dataclass(frozen=True)
class Figure:
    name: str
    predicted: float
    simulated: float
    tolerance: Tolerance

    @property
    def error(self) -> float:
        if self.tolerance.kind == "rel":
            return self.simulated / self.predicted - 1
        return self.simulated - self.predicted

    @property
    def passes(self) -> bool:
        return abs(self.error) <= self.tolerance.limit

    def line(self) -> str:
        t = self.tolerance
        if t.kind == "rel":
            limit = f"{t.limit:.0%}"
            error = f"ratio {self.simulated / self.predicted:.3f}"
        elif t.kind == "db":
            limit = f"{t.limit:g} {t.unit}"
            error = f"diff {self.error:+.2f} {t.unit}"
        else:
            limit = f"{t.limit * 1e3:g} m{t.unit}"
            error = f"diff {self.error * 1e3:+.1f} m{t.unit}"
        verdict = "pass" if self.passes else "FAIL, outside its tolerance"
        return (f"{self.name:<14} predicted {self.predicted:<11.4g} ngspice {self.simulated:<11.4g} "
                f"{error:<18} limit {limit:<8} {verdict}")


def compare(predicted: dict[str, float], simulated: dict[str, float],
            tolerances: dict[str, Tolerance]) -> list[Figure]:
    """One Figure a tolerance; a missing or non-finite figure on either side raises."""
    out = []
    for name, tolerance in tolerances.items():
        for side, values in (("predicted", predicted), ("simulated", simulated)):
            v = values.get(name)
            if v is None or isinstance(v, bool) or not math.isfinite(v):
                raise AgreementError(f"no {side} {name} ({v!r})")
        if tolerance.kind == "rel" and not predicted[name] > 0:
            raise AgreementError(f"predicted {name} = {predicted[name]!r} is not positive")
        out.append(Figure(name, float(predicted[name]), float(simulated[name]), tolerance))
    return out


# prediction
def predict(op: OperatingPoint, req: requests.DesignRequest, params: ekv.Params) -> dict[str, float]:
    """The stage model at the point, tt, under its bias's law, with the generator's gate
    networks and no wiring allowances."""
    cs = optimise.corners(params, req)
    tt = next((c for c in cs if c.name == CORNER), None)
    if tt is None:
        raise AgreementError(f"the request has no {CORNER} corner")
    none = model.Allowances.none()
    gates = optimise.gate_networks(cs, req, none)[CORNER]
    law = model.BIAS_LAW[op.bias.kind]
    points = optimise.built_at(op, tt, req, none, {CORNER: gates})
    got = {k: float(v[0]) for k, v in model.evaluate(points, tt, law, req, none, gates=gates).items()}
    gm_in, r = got["gm_in_s"], op.core.r_load_ohm
    return {
        "gm_n_s": got["gm_n_s"], "gm_p_s": got["gm_p_s"],
        "r_in_low_ohm": got["r_in_ohm"], "r_in_rf_ohm": got["r_in_rf_ohm"],
        "av_db": got["av_db"],
        "f_high_hz": float(model.f_high_hz(points, tt, law, req, none, gates)[0]),
        "i_stack_a": got["i_core_a"], "v_x_v": got["v_x_v"],
        "vgs_n_v": got["v_gn_v"] - got["v_x_v"], "vsg_p_v": got["v_x_v"] - got["v_gp_v"],
        # the R << ro forms of eqs. (37) and (40), printed beside
        "r_in_short_ohm": 1 / gm_in, "av_short_db": 20 * math.log10(gm_in * r / 2),
    }


# simulation
def core_models(text: str) -> dict[str, str]:
    """The kit model of XMN and XMP in a written netlist."""
    out = {}
    for name in ("XMN", "XMP"):
        m = re.search(rf"^{name} (\S+ ){{4}}(\S+)", text, re.M)
        if m is None:
            raise AgreementError(f"the netlist has no {name} line")
        out[name] = m.group(2)
    return out


def deck(cell: Path, text: str, req: requests.DesignRequest) -> str:
    """The bench with its fills; the netlist lies beside the deck."""
    models = core_models(text)
    fills = {"netlist": cell.name, "vdd": f"{req.supply.vdd_v:g}",
             "c_load": f"{req.load.c_load_f:g}", "model_mn": models["XMN"],
             "model_mp": models["XMP"], "f_low": f"{F_LOW_HZ:g}", "f_rf": f"{F_RF_HZ:g}"}
    out = DECK.read_text()
    for key, value in fills.items():
        out = out.replace("{" + key + "}", value)
    left = re.findall(r"\{\w+\}", out)
    if left:
        raise AgreementError(f"{DECK}: nothing fills {', '.join(left)}")
    return out


def simulate(text: str, req: requests.DesignRequest, run_dir: Path) -> dict[str, float]:
    run_dir.mkdir(parents=True, exist_ok=True)
    cell = run_dir / "uwb_lna.spice"
    cell.write_text(text)
    return spice.run(deck(cell, text, req), run_dir, list(SIMULATED), timeout_s=120, kit=req.kit)


# report
def report(op_name: str, figures: list[Figure], predicted: dict[str, float],
           simulated: dict[str, float]) -> str:
    lines = [f"agreement: {op_name} at {CORNER} 27 C, the tool (its bias's law, no wiring) against "
             f"ngspice .op and .ac of the written netlist",
             f"Rin and Av at {F_LOW_HZ / 1e6:g} MHz (low), Rin also at {F_RF_HZ / 1e9:g} GHz (rf); "
             "Rin is the real part of Z(X)"]
    lines += [f.line() for f in figures]
    lines.append("shown, not compared:")
    for name in SHOWN:
        lines.append(f"  {name:<12} predicted {predicted[name]:.4g}, ngspice {simulated[name]:.4g}")
    lines.append(f"  R << ro forms: Rin 1/Gm {predicted['r_in_short_ohm']:.1f} ohm (ratio "
                 f"{simulated['r_in_low_ohm'] / predicted['r_in_short_ohm']:.3f}), Av Gm R "
                 f"{predicted['av_short_db']:.2f} dB (diff {simulated['av_db'] - predicted['av_short_db']:+.2f} dB)")
    failed = [f.name for f in figures if not f.passes]
    lines.append(f"agreement: FAIL: {', '.join(failed)} outside tolerance" if failed else
                 f"agreement: PASS, {len(figures)} figures within tolerance")
    return "\n".join(lines)


def run(op: OperatingPoint, op_name: str, req: requests.DesignRequest, params: ekv.Params,
        run_dir: Path, text: str | None = None) -> tuple[bool, str]:
    """(every figure within tolerance, the report). text replaces the written netlist."""
    predicted = predict(op, req, params)
    if not all(np.isfinite(v) for v in predicted.values()):
        raise AgreementError(f"the prediction at {op_name} is not finite: {predicted}")
    simulated = simulate(text if text is not None else netlist.spice(op, op_name), req, run_dir)
    figures = compare(predicted, simulated, TOLERANCES)
    return all(f.passes for f in figures), report(op_name, figures, predicted, simulated)
