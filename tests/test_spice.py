"""Reading ngspice's output: an error, a gap, a nan or a garbled figure is never a number."""

import pytest

from semblance.spice import SpiceError, parse

GOOD = "Circuit: x\ni_a = 6.2e-04\nv_b = 1.1e+00\n"


def test_good_log_reads():
    assert parse(GOOD, ["i_a", "v_b"], "t") == {"i_a": 6.2e-4, "v_b": 1.1}


def test_missing_line_fails():
    with pytest.raises(SpiceError, match="no line for v_c"):
        parse(GOOD, ["i_a", "v_c"], "t")


def test_nan_fails():
    with pytest.raises(SpiceError, match="i_a = nan"):
        parse("i_a = nan\n", ["i_a"], "t")


def test_garbled_value_fails():
    with pytest.raises(SpiceError, match="is not a number"):
        parse("i_a = 6.2e-0x4\n", ["i_a"], "t")


def test_ngspice_error_fails():
    with pytest.raises(SpiceError, match="ngspice error"):
        parse("Error: no such vector i_a\ni_a = 1\n", ["i_a"], "t")


def test_nonzero_exit_fails():
    with pytest.raises(SpiceError, match="exited 1"):
        parse(GOOD, ["i_a"], "t", returncode=1)


def test_twice_printed_fails():
    with pytest.raises(SpiceError, match="printed twice"):
        parse("i_a = 1\ni_a = 2\n", ["i_a"], "t")
