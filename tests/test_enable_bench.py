"""benches/enable.sp on behavioural stand-ins for uwb_lna (tests/cases/enable_*.spice)."""

import math

import pytest

from conftest import ROOT
from semblance import spice

BENCH = ROOT / "benches" / "enable.sp"
CASES = ROOT / "tests" / "cases"
NAMES = ["i_core_ua", "g_ac_db", "t_on_ns", "t_on_vdd_ramp_ns"]

# The stand-ins' gain rises as 1 - exp(-t/tau) and enters the -1 dB band after
# tau ln(1/(1 - 10^(-1/20))) = 2.2187 tau. EN starts at 10 ns and takes 100 ps, which
# delays the RC by half the rise. The bench reports the end of the first 250 ps period
# read in band, so it lands up to two periods after a hand crossing.
BAND = 10 ** (-1 / 20)
ENTRY = math.log(1 / (1 - BAND))
HALF_RISE_NS = 0.05
ROUNDING_NS = 0.5


def run_bench(tmp_path, standin: str, names=NAMES, **params) -> dict[str, float]:
    title, body = BENCH.read_text().split("\n", 1)
    header = [".param vdd=1.2", *(f".param {k}={v}" for k, v in params.items()),
              f".include {CASES / standin}"]
    deck = "\n".join([title, *header, body])
    return spice.run(deck, tmp_path / "run", names, timeout_s=120)


def log(tmp_path) -> str:
    return (tmp_path / "run" / "deck.log").read_text()


def test_rc_settling_gives_the_hand_t_on_and_the_ac_gain(tmp_path):
    got = run_bench(tmp_path, "enable_rc.spice")
    assert got["t_on_ns"] == pytest.approx(HALF_RISE_NS + 20 * ENTRY, rel=0.02)  # 44.4 ns
    bond_wire = complex(100, 2 * math.pi * 4e9 * 0.5e-9)
    assert got["g_ac_db"] == pytest.approx(20 * math.log10(400 / abs(bond_wire)), abs=0.01)
    assert got["i_core_ua"] == pytest.approx(100, rel=1e-3)


@pytest.mark.parametrize("final_db", [-0.95, 0.95])
def test_a_final_gain_just_inside_the_band_passes(tmp_path, final_db):
    got = run_bench(tmp_path, "enable_final.spice", ["t_on_ns"], final_db=final_db)
    hand = HALF_RISE_NS + 5 * ENTRY  # 11.1 ns
    assert hand <= got["t_on_ns"] <= hand + ROUNDING_NS


@pytest.mark.parametrize("final_db", [-1.05, 1.05])
def test_a_final_gain_just_outside_the_band_fails(tmp_path, final_db):
    with pytest.raises(spice.SpiceError, match="t_on_ns"):
        run_bench(tmp_path, "enable_final.spice", ["t_on_ns"], final_db=final_db)
    assert "enable: the gain is outside 1 dB of the .ac gain at the end of the run" in log(tmp_path)


def test_a_gain_that_leaves_the_band_late_sets_t_on(tmp_path):
    # the dip climbs back through -1 dB at 160 + 10 (0.8913 - 0.7)/0.3 = 166.4 ns
    got = run_bench(tmp_path, "enable_relapse.spice", ["t_on_ns"])
    hand = 160 + 10 * (BAND - 0.7) / 0.3 - 10
    assert hand <= got["t_on_ns"] <= hand + ROUNDING_NS


def test_a_supply_ramp_gives_the_hand_t_on(tmp_path):
    # the RC lags the 100 ns ramp by tau = 10 ns, so -1 dB falls at 89.1 + 10 ns
    got = run_bench(tmp_path, "enable_supply.spice", ["t_on_ns", "t_on_vdd_ramp_ns"])
    hand = 100 * BAND + 10
    assert hand <= got["t_on_vdd_ramp_ns"] <= hand + ROUNDING_NS
    # EN switches the gain within a period of its edge
    assert 0 < got["t_on_ns"] <= ROUNDING_NS


@pytest.mark.parametrize("figure", ["t_on_ns", "t_on_vdd_ramp_ns"])
def test_a_bias_that_never_charges_fails(tmp_path, figure):
    with pytest.raises(spice.SpiceError, match=figure):
        run_bench(tmp_path, "enable_dead.spice", [figure])
    assert "the gain never settles within 1 dB of the .ac gain" in log(tmp_path)


@pytest.mark.parametrize("figure", ["t_on_ns", "t_on_vdd_ramp_ns"])
def test_a_gain_already_on_before_the_edge_fails(tmp_path, figure):
    with pytest.raises(spice.SpiceError, match=figure):
        run_bench(tmp_path, "enable_always.spice", [figure])
    assert "the gain is within 1 dB of the .ac gain before the edge" in log(tmp_path)


def test_an_undriven_output_fails_without_a_gain(tmp_path):
    with pytest.raises(spice.SpiceError, match="g_ac_db, t_on_ns, t_on_vdd_ramp_ns"):
        run_bench(tmp_path, "enable_open.spice")
    assert "enable: the .ac gain at 4 GHz is zero" in log(tmp_path)


def test_a_garbled_standin_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="exited 1"):
        run_bench(tmp_path, "enable_garbled.spice")
    assert "syntax error" in log(tmp_path)


def test_a_missing_standin_fails(tmp_path):
    assert not (CASES / "enable_missing.spice").exists()
    with pytest.raises(spice.SpiceError):
        run_bench(tmp_path, "enable_missing.spice")
