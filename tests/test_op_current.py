"""One ngspice .op of the built schematic at tt: the core current against the hand calculation."""

from pathlib import Path

import pytest

from semblance import netlist, spice
from semblance.oppoint import load

ROOT = Path(__file__).resolve().parents[1]
TOLERANCE = 0.20  # docs/first-point.md: the hand calculation's core current within 20%


def within(measured: float, predicted: float, tolerance: float) -> bool:
    return abs(measured / predicted - 1) <= tolerance


def test_within_catches_a_factor_of_two():
    i_a = 0.65e-3
    assert within(i_a * 1.199, i_a, TOLERANCE)
    assert within(i_a * 0.801, i_a, TOLERANCE)
    assert not within(i_a * 1.201, i_a, TOLERANCE)
    assert not within(i_a * 0.799, i_a, TOLERANCE)
    assert not within(2 * i_a, i_a, TOLERANCE)
    assert not within(i_a / 2, i_a, TOLERANCE)


def test_core_current_at_tt_matches_the_hand_calculation(tmp_path):
    op = load(ROOT / "designs" / "first_point.toml")
    cell = tmp_path / "uwb_lna.spice"
    cell.write_text(netlist.spice(op, "test"))
    deck = (ROOT / "tests" / "cases" / "op_core_tt.sp").read_text().replace("{netlist}", str(cell))
    got = spice.run(deck, tmp_path / "run", ["i_stack_a", "i_stack_p_a", "i_vdd_a"], timeout_s=120)
    # one current flows through both core devices
    assert got["i_stack_a"] == pytest.approx(got["i_stack_p_a"], rel=1e-3)
    assert within(got["i_stack_a"], op.core.i_core_a, TOLERANCE), got
    # the dividers draw 2 x 40 uA beside the stack
    assert got["i_vdd_a"] - got["i_stack_a"] == pytest.approx(2 * op.bias.i_divider_a, rel=0.1)
