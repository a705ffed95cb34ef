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


# wrdata columns
from semblance.spice import read_columns  # noqa: E402

ROWS = " 0.0 1.0e-9 0.0 2.0e-8\n 5.0e-3 1.1e-9 5.0e-3 2.2e-8\n 1.0e-2 1.2e-9 1.0e-2 2.4e-8\n"


def test_columns_read(tmp_path):
    p = tmp_path / "s.dat"
    p.write_text(ROWS)
    scale, a, b = read_columns(p, 2, least_rows=3)
    assert scale == [0.0, 5e-3, 1e-2] and a[2] == 1.2e-9 and b[0] == 2e-8


@pytest.mark.parametrize("text, message", [
    (ROWS + " 1.5e-2 1.3e-9 1.5e-2\n", "3 columns, expected 4"),
    (ROWS.replace("1.1e-9", "1.1e-9x"), "unparsed line"),
    (ROWS.replace("1.1e-9", "nan"), "not finite"),
    (ROWS.replace(" 5.0e-3 2.2e-8", " 6.0e-3 2.2e-8"), "scale columns disagree"),
    (ROWS.split("\n", 1)[0] + "\n", "1 rows, expected at least 3"),
    ("", "0 rows"),
])
def test_bad_columns_fail(tmp_path, text, message):
    p = tmp_path / "s.dat"
    p.write_text(text)
    with pytest.raises(SpiceError, match=message):
        read_columns(p, 2, least_rows=3)


def test_missing_columns_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="no such wrdata file"):
        read_columns(tmp_path / "none.dat", 2)


def test_a_run_holds_ngspice_to_one_thread(tmp_path):
    from semblance.spice import run
    deck = "one thread\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet i_a = -i(V1)\nprint i_a\n.endc\n.end\n"
    assert run(deck, tmp_path, ["i_a"])["i_a"] == pytest.approx(1e-3)
    assert (tmp_path / ".spiceinit").read_text().splitlines()[-1] == "set num_threads=1"


def test_a_time_out_fails_with_the_deck_named(tmp_path):
    from semblance.spice import run
    deck = "long\nV1 a 0 sin(0 1 1g)\nR1 a 0 1k\n.control\ntran 1p 100u\n.endc\n.end\n"
    with pytest.raises(SpiceError, match="deck.sp: ngspice ran past 0.5 s"):
        run(deck, tmp_path, ["x"], timeout_s=0.5)


def test_a_singular_matrix_warning_that_ngspice_steps_past_is_not_an_error():
    log = "Warning: singular matrix:  check node n.x1.nr1#i2\nnf_db = 4.2\n"
    assert parse(log, ["nf_db"], "case") == {"nf_db": 4.2}
    for failed in ("singular matrix:  check node n.x1.nr1#i2\n",
                   "doAnalyses: iteration limit reached\n", "Error: no convergence in op\n"):
        with pytest.raises(SpiceError, match="ngspice error"):
            parse(failed + "nf_db = 4.2\n", ["nf_db"], "case")
