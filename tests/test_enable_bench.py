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


# the wells
WELLS = ["well_n_at_t_on_mv", "well_p_at_t_on_mv"]
OFF = ["well_n_off_max_mv", "well_p_off_max_mv"]
# the ramp stand-in's stack passes 10% of its drop where tanh(40 (V - 0.6)) = -0.8, at 47.71 ns
STACK_ON_NS = (0.6 - math.atanh(0.8) / 40) / 1.2 * 100
RAMP = {"swing": 0.6, "lead": 0, "well_step": 200, "p_early": 0.15}


def test_the_wells_are_read_at_t_on(tmp_path):
    got = run_bench(tmp_path, "enable_wells.spice", ["t_on_ns", *WELLS])
    charged = 1 - math.exp(-(got["t_on_ns"] - HALF_RISE_NS) / 50)
    assert got["well_n_at_t_on_mv"] == pytest.approx(250 * charged, abs=0.5)
    assert got["well_p_at_t_on_mv"] == pytest.approx(300 * charged, abs=0.5)


def test_the_wells_off_the_ramp_take_the_greatest_forward_bias_before_the_stack_draws(tmp_path):
    # BN climbs with the supply to its last sample before the stack draws, BP sits at 150 mV early
    got = run_bench(tmp_path, "enable_wells_ramp.spice", OFF, **RAMP)
    assert got["well_n_off_max_mv"] == pytest.approx(100 * STACK_ON_NS / 100, abs=0.2)
    assert got["well_p_off_max_mv"] == pytest.approx(150, abs=0.01)


@pytest.mark.parametrize("offset_ns, counted", [(-0.5, True), (0.5, False)])
def test_a_forward_step_counts_only_before_the_stack_draws(tmp_path, offset_ns, counted):
    got = run_bench(tmp_path, "enable_wells_ramp.spice", OFF,
                    **(RAMP | {"well_step": round(STACK_ON_NS + offset_ns, 2)}))
    ramp_mv = 100 * STACK_ON_NS / 100
    assert got["well_n_off_max_mv"] == pytest.approx(ramp_mv + 200 * counted, abs=0.2)


@pytest.mark.parametrize("early_v, greatest_mv", [(0.15, 150), (-0.15, -100)])
def test_the_greater_of_an_early_and_a_late_bias_is_taken_even_when_reverse(tmp_path, early_v,
                                                                          greatest_mv):
    got = run_bench(tmp_path, "enable_wells_ramp.spice", ["well_p_off_max_mv"],
                    **(RAMP | {"p_early": early_v}))
    assert got["well_p_off_max_mv"] == pytest.approx(greatest_mv, abs=0.01)


@pytest.mark.parametrize("params, says", [
    ({"lead": 0.1}, "the stack draws 10% of its settled current from the start"),
    ({"swing": 0, "lead": -0.1}, "the stack draws nothing when settled")])
def test_a_stack_without_an_off_state_gives_no_well_figure(tmp_path, params, says):
    with pytest.raises(spice.SpiceError, match="well_n_off_max_mv"):
        run_bench(tmp_path, "enable_wells_ramp.spice", OFF, **(RAMP | params))
    assert says in log(tmp_path)


def test_a_stack_that_never_draws_on_the_ramp_gives_no_well_figure(tmp_path):
    with pytest.raises(spice.SpiceError, match="well_n_off_max_mv"):
        run_bench(tmp_path, "enable_wells_stuck.spice", OFF)
    assert "the stack never reaches 10% of its settled current" in log(tmp_path)


def test_no_t_on_gives_no_wells_at_t_on(tmp_path):
    with pytest.raises(spice.SpiceError, match="well_n_at_t_on_mv, well_p_at_t_on_mv"):
        run_bench(tmp_path, "enable_dead.spice", WELLS)


def test_a_netlist_without_the_well_nets_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no such vector"):
        run_bench(tmp_path, "enable_no_wells.spice", [*WELLS, *OFF])
