#!/usr/bin/env python3
"""Two-tone IIP3 from the records that benches/iip3.sp writes into its run folder."""

# Standard library only, because signoff runs this with whichever python3 is on PATH.

from __future__ import annotations

import cmath
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

# Power is per tone. The input is the power available from the 50 ohm source,
# Vpk^2/(8*50) of v(emf), and the output is Vpk^2/(2*50) of v(out), dBm into 50 ohm.
F1_HZ = 3.9e9
F2_HZ = 4.1e9
SETTLE_S = 10e-9
RECORD_S = 10e-9
SOURCE_OHM = 50.0
HEADER = ["time", "v(out)", "v(emf)"]
LEVELS = ("low", "high")

# limits of the measure
FLOOR_DB = 100.0
CLEAR_DB = 20.0
AGREE_DB = 1.0
FUND_SLOPE = (0.9, 1.1)
IM3_SLOPE = (2.7, 3.3)
LEAST_SPAN_DB = 6.0


class MeasureError(RuntimeError):
    """A record that gives no trustworthy IIP3."""


@dataclass
class Record:
    time: list[float]
    out: list[float]
    emf: list[float]


@dataclass
class Level:
    p_in_dbm: float
    p_fund_dbm: float
    p_im3_dbm: float

    @property
    def iip3_dbm(self) -> float:
        return self.p_in_dbm + (self.p_fund_dbm - self.p_im3_dbm) / 2


def read_record(path: Path) -> Record:
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no record (did the deck's wrdata run?)") from None
    rows = [line.split() for line in lines if line.strip()]
    if not rows or rows[0] != HEADER:
        raise MeasureError(f"{path}: the header is not {' '.join(HEADER)}")
    record = Record([], [], [])
    for number, cells in enumerate(rows[1:], start=2):
        if len(cells) != len(HEADER):
            raise MeasureError(f"{path}: row {number} has {len(cells)} columns, not {len(HEADER)}")
        try:
            time, out, emf = (float(cell) for cell in cells)
        except ValueError:
            raise MeasureError(f"{path}: row {number} is not numbers: {' '.join(cells)}") from None
        if not all(math.isfinite(value) for value in (time, out, emf)):
            raise MeasureError(f"{path}: row {number} is not finite: {' '.join(cells)}")
        record.time.append(time)
        record.out.append(out)
        record.emf.append(emf)
    return record


def window(record: Record, path: Path) -> tuple[list[float], list[float], float]:
    """The last RECORD_S of a record, without its end point, and the bin width."""
    time = record.time
    if len(time) < 3 or time[-1] < SETTLE_S + RECORD_S * (1 - 1e-9):
        end = time[-1] if time else 0.0
        raise MeasureError(f"{path}: the record ends at {end:g} s, short of {SETTLE_S + RECORD_S:g} s")

    # uniform grid
    step = (time[-1] - time[0]) / (len(time) - 1)
    if any(abs(later - earlier - step) > 1e-3 * step for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: the time steps are not uniform (linearize the record)")
    count = round(RECORD_S / step)
    if abs(count * step - RECORD_S) > 1e-6 * RECORD_S:
        raise MeasureError(f"{path}: {RECORD_S:g} s is not a whole number of {step:g} s steps, so no bin is exact")
    if count + 1 > len(time):
        raise MeasureError(f"{path}: {len(time)} samples, fewer than the {count + 1} of the record")

    bin_hz = 1 / (count * step)
    for tone in (F1_HZ, F2_HZ):
        if abs(tone / bin_hz - round(tone / bin_hz)) > 1e-6:
            raise MeasureError(f"{path}: {tone:g} Hz is not on an exact bin of {bin_hz:g} Hz")
    return record.out[-count - 1:-1], record.emf[-count - 1:-1], bin_hz


def amplitude(samples: list[float], k: int) -> float:
    """Peak amplitude of bin k of a rectangular-window DFT."""
    n = len(samples)
    total = sum(value * cmath.exp(-2j * math.pi * k * i / n) for i, value in enumerate(samples))
    return 2 * abs(total) / n


def dbm(peak_v: float, ohm: float) -> float:
    return 10 * math.log10(peak_v ** 2 / (2 * ohm) / 1e-3) if peak_v > 0 else -math.inf


def measure_level(path: Path) -> Level:
    out, emf, bin_hz = window(read_record(path), path)
    k1, k2 = round(F1_HZ / bin_hz), round(F2_HZ / bin_hz)
    spacing = k2 - k1
    lower, upper = k1 - spacing, k2 + spacing

    # input: two equal tones and nothing else
    emf_1, emf_2 = amplitude(emf, k1), amplitude(emf, k2)
    if min(emf_1, emf_2) <= 0 or abs(20 * math.log10(emf_1 / emf_2)) > 0.1:
        raise MeasureError(f"{path}: the EMF tones are {emf_1:g} V and {emf_2:g} V, not equal")
    power = sum(value ** 2 for value in emf) / len(emf)
    if abs(power / ((emf_1 ** 2 + emf_2 ** 2) / 2) - 1) > 0.01:
        raise MeasureError(f"{path}: the EMF holds more than the tones at {F1_HZ:g} and {F2_HZ:g} Hz")

    # Every product of the two tones near 4 GHz falls on k1 + m*spacing, so the bins halfway
    # between them hold only leakage and noise. Each IM3 must stand clear of those.
    fund = [amplitude(out, k) for k in (k1, k2)]
    im3 = [amplitude(out, k) for k in (lower, upper)]
    quiet = [amplitude(out, k) for k in (lower - spacing // 2, lower + spacing // 2,
                                         upper - spacing // 2, upper + spacing // 2)]
    if min(fund) <= 0:
        raise MeasureError(f"{path}: no output at the tones")
    p_fund = sum(dbm(value, SOURCE_OHM) for value in fund) / 2
    for value in im3:
        below = p_fund - dbm(value, SOURCE_OHM)
        if below > FLOOR_DB:
            raise MeasureError(f"{path}: IM3 is {below:.1f} dB below the tones, under the {FLOOR_DB:g} dB floor")
    if min(im3) < 10 ** (CLEAR_DB / 20) * max(quiet):
        raise MeasureError(f"{path}: IM3 stands less than {CLEAR_DB:g} dB above the bins between the products")

    return Level(p_in_dbm=dbm(math.sqrt(emf_1 * emf_2), 4 * SOURCE_OHM),
                 p_fund_dbm=p_fund,
                 p_im3_dbm=sum(dbm(value, SOURCE_OHM) for value in im3) / 2)


def check_levels(low: Level, high: Level) -> None:
    span = high.p_in_dbm - low.p_in_dbm
    if span < LEAST_SPAN_DB:
        raise MeasureError(f"the levels are {span:.2f} dB apart, less than {LEAST_SPAN_DB:g} dB")
    fund_slope = (high.p_fund_dbm - low.p_fund_dbm) / span
    im3_slope = (high.p_im3_dbm - low.p_im3_dbm) / span
    if not FUND_SLOPE[0] <= fund_slope <= FUND_SLOPE[1]:
        raise MeasureError(f"the fundamental rises {fund_slope:.3f} dB/dB, outside {FUND_SLOPE[0]:g} to {FUND_SLOPE[1]:g}")
    if not IM3_SLOPE[0] <= im3_slope <= IM3_SLOPE[1]:
        raise MeasureError(f"IM3 rises {im3_slope:.3f} dB/dB, outside {IM3_SLOPE[0]:g} to {IM3_SLOPE[1]:g}")
    apart = abs(high.iip3_dbm - low.iip3_dbm)
    if apart > AGREE_DB:
        raise MeasureError(f"the levels give IIP3 {low.iip3_dbm:.2f} and {high.iip3_dbm:.2f} dBm, "
                           f"{apart:.2f} dB apart, more than {AGREE_DB:g} dB")


def measure(folder: Path) -> dict[str, float]:
    levels = {name: measure_level(folder / f"iip3_{name}.txt") for name in LEVELS}
    check_levels(levels["low"], levels["high"])
    figures = {"iip3_dbm": levels["low"].iip3_dbm, "iip3_high_dbm": levels["high"].iip3_dbm}
    for name, level in levels.items():
        figures |= {f"p_in_{name}_dbm": level.p_in_dbm, f"p_fund_{name}_dbm": level.p_fund_dbm,
                    f"p_im3_{name}_dbm": level.p_im3_dbm}
    return figures


def main(argv: list[str]) -> int:
    if len(argv) > 1:
        folder = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("iip3: give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = measure(folder)
    except MeasureError as error:
        print(f"iip3: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
