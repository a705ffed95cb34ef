import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

import pytest  # noqa: E402

from semblance import ekv, netlist, optimise, request, spice  # noqa: E402
from semblance.oppoint import OperatingPoint, load  # noqa: E402

FIRST_POINT = ROOT / "designs" / "first_point.toml"
BLOCK_POINT = ROOT / "designs" / "uwb_lna.op.toml"
THIRD_POINT = ROOT / "designs" / "third_layout.op.toml"  # the third layout's: wells on X's DC


def write_cell(tmp_path: Path, point: Path = FIRST_POINT) -> tuple[OperatingPoint, Path]:
    """A point's netlist (the first point's by default), written into the test's own folder."""
    op = load(point)
    cell = tmp_path / "uwb_lna.spice"
    cell.write_text(netlist.spice(op, "test"))
    return op, cell


def run_case(tmp_path: Path, case: str, cell: Path, names: list[str]) -> dict[str, float]:
    """A deck of tests/cases with {netlist} filled in, run in a folder of its own."""
    deck = (ROOT / "tests" / "cases" / case).read_text().replace("{netlist}", str(cell))
    return spice.run(deck, tmp_path / case.removesuffix(".sp"), names, timeout_s=120)


def edited_case(tmp_path: Path, source: Path, name: str, *edits: tuple[str, str]) -> Path:
    """A copy of a case file with each (old, new) replaced once, every old occurring."""
    text = source.read_text()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


def edited(tmp_path: Path, text: str, old: str, new: str, name: str = "broken.toml") -> Path:
    """A copy of a file's text with one substring replaced, which must occur."""
    assert old in text, old
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.fixture(scope="module")
def req():
    """The block's design request."""
    return request.load(ROOT / "designs" / "uwb_tag.toml")


@pytest.fixture(scope="module")
def corners(req):
    """The request's corners with the extracted devices."""
    return optimise.corners(ekv.load(optimise.PARAMS), req)
