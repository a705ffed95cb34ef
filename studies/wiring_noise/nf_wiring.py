"""NF at 4 GHz of the extracted uwb_lna with its wiring resistors as extracted, all set to
1 mohm, and all at 1 mohm but one net's (make study-wiring-noise)."""

from __future__ import annotations

import argparse
import importlib.util
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from semblance import spice  # noqa: E402

PEX = ROOT / "build" / "third_layout" / "build" / "signoff" / "uwb_lna" / "netlists" / "uwb_lna.spice"
RUN = ROOT / "build" / "study_wiring_noise"
SHORT_OHM = 1e-3
# the nets the probe split, then the divider heads' feeds where they have wiring, then the
# rest of the block's wiring together
NETS = ("gn", "vss", "out", "gp", "dp", "vdd", "body", "x")
FEEDS = ("gnt", "gpb")
REST = "rest"
WORKERS = 2

_spec = importlib.util.spec_from_file_location("nf", ROOT / "studies" / "noise" / "nf.py")
nf = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(nf)


class StudyError(ValueError):
    """A netlist the study cannot vary: the message names the file and what is missing."""


def _group(net: str) -> str:
    return net if net in NETS + FEEDS else REST


def wiring_nets(text: str, path: Path) -> set[str]:
    """The groups that own at least one wiring resistor; every one of NETS must be there."""
    found = set()
    for line in text.splitlines():
        t = line.split()
        if t and re.fullmatch(r"Rw\d+", t[0]):
            if len(t) != 4 or t[1].split("__")[0].lower() != t[2].split("__")[0].lower():
                raise StudyError(f"{path}: '{line}' is not a wiring resistor within one net")
            found.add(_group(t[1].split("__")[0].lower()))
    missing = [net for net in NETS if net not in found]
    if missing:
        raise StudyError(f"{path}: no wiring resistor (Rw) on {', '.join(missing)}")
    return found


def variant(text: str, kept: str | None) -> str:
    """Every Rw at SHORT_OHM except those of the group kept (None keeps none)."""
    out = []
    for line in text.splitlines():
        t = line.split()
        if t and re.fullmatch(r"Rw\d+", t[0]) and _group(t[1].split("__")[0].lower()) != kept:
            line = f"{t[0]} {t[1]} {t[2]} {SHORT_OHM:g}"
        out.append(line)
    return "\n".join(out) + "\n"


def noise_figure(cell: Path, corner: str, run_dir: Path) -> float:
    mos, res, cap, temp = nf.CORNERS[corner]
    deck = nf.DECK.format(corner=corner, view=cell.stem, mos=mos, res=res, cap=cap, cell=cell,
                          temp=temp)
    return spice.run(deck, run_dir, ["nf_db"], timeout_s=300)["nf_db"]


def study(pex: Path, corners: tuple[str, ...], run: Path) -> dict[str, dict[str, float]]:
    """NF in dB by corner and variant: as_extracted, no_wiring_r and one net's R kept each."""
    try:
        text = pex.read_text()
    except FileNotFoundError:
        raise StudyError(f"{pex}: no extracted netlist (make third-layout)") from None
    groups = wiring_nets(text, pex)
    variants = {"as_extracted": text, "no_wiring_r": variant(text, None)}
    variants |= {f"only_{net}": variant(text, net) for net in (*NETS, *FEEDS, REST)
                 if net in groups}
    run.mkdir(parents=True, exist_ok=True)
    for name, body in variants.items():
        (run / f"{name}.spice").write_text(body)

    jobs = [(corner, name) for corner in corners for name in variants]
    with ThreadPoolExecutor(WORKERS) as pool:
        figures = list(pool.map(lambda job: noise_figure(run / f"{job[1]}.spice", job[0],
                                                         run / f"{job[1]}_{job[0]}"), jobs))
    result: dict[str, dict[str, float]] = {corner: {} for corner in corners}
    for (corner, name), nf_db in zip(jobs, figures):
        result[corner][name] = nf_db
    return result


def f_of(nf_db: float) -> float:
    return 10 ** (nf_db / 10)


def report(result: dict[str, dict[str, float]]) -> str:
    lines = []
    for corner, figures in result.items():
        base = f_of(figures["no_wiring_r"])
        lines.append(f"{corner}: NF as extracted {figures['as_extracted']:.3f} dB "
                     f"(F {f_of(figures['as_extracted']):.4f}), wiring R at {SHORT_OHM:g} ohm "
                     f"{figures['no_wiring_r']:.3f} dB (F {base:.4f}), "
                     f"dF {f_of(figures['as_extracted']) - base:.4f}")
        total = 0.0
        for name, nf_db in figures.items():
            if name.startswith("only_"):
                delta = f_of(nf_db) - base
                total += delta
                lines.append(f"  {name[5:]:5s} NF {nf_db:.3f} dB  dF {delta:+.4f}")
        lines.append(f"  sum of the nets' dF {total:.4f}")
    return "\n".join(lines)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(PEX))
    parser.add_argument("--corners", default="ss_hot,tt")
    args = parser.parse_args()
    corners = tuple(args.corners.split(","))
    for corner in corners:
        if corner not in nf.CORNERS:
            print(f"nf_wiring: no corner {corner} in studies/noise/nf.py", file=sys.stderr)
            return 1
    try:
        result = study(Path(args.netlist), corners, RUN)
    except (StudyError, spice.SpiceError) as e:
        print(f"nf_wiring: {e}", file=sys.stderr)
        return 1
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
