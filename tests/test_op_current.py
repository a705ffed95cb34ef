"""One ngspice .op of the built schematic at tt: the core current against the hand calculation."""

import pytest
from conftest import run_case, write_cell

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
    op, cell = write_cell(tmp_path)
    got = run_case(tmp_path, "op_core_tt.sp", cell, ["i_stack_a", "i_stack_p_a", "i_vdd_a"])
    # one current flows through both core devices
    assert got["i_stack_a"] == pytest.approx(got["i_stack_p_a"], rel=1e-3)
    assert within(got["i_stack_a"], op.core.i_core_a, TOLERANCE), got
    # the dividers draw 2 x 40 uA beside the stack
    assert got["i_vdd_a"] - got["i_stack_a"] == pytest.approx(2 * op.bias.i_divider_a, rel=0.1)
