"""Runs ngspice on one deck in its own run folder, one thread, and reads `name = number` lines
or the columns that wrdata writes.

A missing value, an ngspice error, a nan or a time-out raises SpiceError naming the deck
and its log; a figure is never read as zero.
"""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import kit as kitcards

_LINE = re.compile(r"^\s*([A-Za-z_][\w.\[\]()@#-]*)\s*=\s*(\S+)\s*$")
# A singular matrix that ngspice reports as a warning and steps past (gmin or source stepping)
# is not an error; one that stops the analysis is, and so is a run out of iterations.
_ERROR = re.compile(r"^\s*(error|fatal)\b|could not find|not found|unknown (subckt|model)|"
                    r"^(?!\s*(warning|note):).*(singular matrix|iteration limit|no convergence)|"
                    r"timestep too small|no such vector", re.I)


class SpiceError(RuntimeError):
    """An ngspice run that did not give every figure asked for."""


def run(deck: str, run_dir: Path, names: list[str], timeout_s: float = 300.0,
        kit: str = "ihp-sg13g2") -> dict[str, float]:
    """Writes deck into run_dir, runs it, and returns the figures in names."""
    run_dir.mkdir(parents=True, exist_ok=True)
    # ngspice built with OpenMP runs two threads whatever OMP_NUM_THREADS says; two of them
    # side by side on two cores then spin for seconds, so every run is held to one thread.
    init = kitcards.spiceinit(kit).read_text()
    (run_dir / ".spiceinit").write_text(init.rstrip("\n") + "\n\nset num_threads=1\n")
    deck_path = run_dir / "deck.sp"
    log_path = run_dir / "deck.log"
    deck_path.write_text(deck)
    env = dict(os.environ, PDK=kit, PDK_ROOT=str(kitcards.pdk_root()), OMP_NUM_THREADS="1")
    exe = shutil.which("ngspice")
    if exe is None:
        raise SpiceError("ngspice is not on PATH")
    # log straight to a file
    try:
        with log_path.open("w") as log_file:
            p = subprocess.run([exe, "-b", deck_path.name], cwd=run_dir, env=env,
                               stdout=log_file, stderr=subprocess.STDOUT, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck_path}: ngspice ran past {timeout_s:g} s (log {log_path})") from None
    log = log_path.read_text(errors="replace")
    return parse(log, names, f"{deck_path} (log {log_path})", p.returncode)


def parse(log: str, names: list[str], where: str, returncode: int = 0) -> dict[str, float]:
    """The figures in names from an ngspice log; any error, gap or nan raises."""
    if returncode != 0:
        raise SpiceError(f"{where}: ngspice exited {returncode}")
    for line in log.splitlines():
        if _ERROR.search(line):
            raise SpiceError(f"{where}: ngspice error: {line.strip()}")
    found: dict[str, float] = {}
    for line in log.splitlines():
        m = _LINE.match(line)
        if not m or m.group(1) not in names:
            continue
        name, text = m.group(1), m.group(2)
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"{where}: {name} = {text} is not a number") from None
        if not math.isfinite(value):
            raise SpiceError(f"{where}: {name} = {text}")
        if name in found:
            raise SpiceError(f"{where}: {name} is printed twice")
        found[name] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise SpiceError(f"{where}: no line for {', '.join(missing)}")
    return found


def read_columns(path: Path, vectors: int, least_rows: int = 2) -> list[list[float]]:
    """The scale and the vectors of a wrdata file of real vectors, [scale, v1, ...].

    wrdata puts the scale before every vector, so a row holds 2 * vectors numbers and the
    scale columns must agree. A short row, a word, a nan or too few rows raises.
    """
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SpiceError(f"{path}: no such wrdata file (did the deck write it?)") from None
    columns: list[list[float]] = [[] for _ in range(vectors + 1)]
    for k, line in enumerate(text.splitlines(), start=1):
        cells = line.split()
        if not cells:
            continue
        if len(cells) != 2 * vectors:
            raise SpiceError(f"{path}:{k}: {len(cells)} columns, expected {2 * vectors}")
        try:
            row = [float(c) for c in cells]
        except ValueError:
            raise SpiceError(f"{path}:{k}: unparsed line: {line.strip()!r}") from None
        if not all(math.isfinite(v) for v in row):
            raise SpiceError(f"{path}:{k}: not finite: {line.strip()!r}")
        scale = row[0::2]
        if any(abs(x - scale[0]) > 1e-9 * max(1.0, abs(scale[0])) for x in scale):
            raise SpiceError(f"{path}:{k}: scale columns disagree: {line.strip()!r}")
        columns[0].append(scale[0])
        for j, v in enumerate(row[1::2], start=1):
            columns[j].append(v)
    if len(columns[0]) < least_rows:
        raise SpiceError(f"{path}: {len(columns[0])} rows, expected at least {least_rows}")
    return columns
