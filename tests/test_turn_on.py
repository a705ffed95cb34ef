"""The turn-on estimate (src/semblance/turn_on.py): its formula by hand, its decoupling against a
kit .ac, and its t_on against the enable bench on the block's schematic at tt."""

import math
import subprocess
import sys

import pytest

from conftest import BLOCK_POINT, ROOT, write_cell
from semblance import ekv, oppoint, optimise, request, spice, turn_on

REQUEST = ROOT / "designs" / "uwb_tag.toml"
BENCH = ROOT / "benches" / "enable.sp"


# formula
def test_a_wide_switch_leaves_the_rc_tail_alone():
    # 5 pF through 2 kohm from 1.2 V towards 0, into 0.1 + 0.05 V: tau ln(1.2 / 0.15)
    t = turn_on.t_on_s(5e-12, 1.1, 0.1, 10e-3, 2000, 0.05)
    assert t == pytest.approx(2000 * 5e-12 * math.log(1.2 / 0.15), rel=1e-9)


def test_a_narrow_switch_slews_then_settles():
    # I_sat 50 uA: slew from 1.2 V down to the knee 50 uA x 2 kohm = 0.1 V, then the tail
    t = turn_on.t_on_s(5e-12, 1.1, 0.02, 50e-6, 2000, 0.03)
    slew = 5e-12 * (1.12 - 0.1) / 50e-6
    tail = 2000 * 5e-12 * math.log(0.1 / 0.05)
    assert t == pytest.approx(slew + tail, rel=1e-9)


def test_a_knee_below_the_band_is_slew_alone():
    t = turn_on.t_on_s(5e-12, 1.1, 0.0, 10e-6, 2000, 0.05)
    assert t == pytest.approx(5e-12 * (1.1 - 0.02) / 10e-6, rel=1e-9)


@pytest.mark.parametrize("band, zero", [(1.1001, True), (1.0999, False)])
def test_a_band_wider_than_the_swing_takes_no_time(band, zero):
    t = turn_on.t_on_s(5e-12, 1.1, 0.1, 10e-3, 2000, band)
    assert (t == 0.0) is zero


@pytest.mark.parametrize("args", [
    (0.0, 1.1, 0.1, 1e-3, 2000, 0.05), (5e-12, -1.1, 0.1, 1e-3, 2000, 0.05),
    (5e-12, 1.1, -0.01, 1e-3, 2000, 0.05), (5e-12, 1.1, 0.1, math.nan, 2000, 0.05),
    (5e-12, 1.1, 0.1, 1e-3, math.inf, 0.05), (5e-12, 1.1, 0.1, 1e-3, 2000, 0.0)])
def test_a_bad_input_is_refused(args):
    with pytest.raises(turn_on.TurnOnError):
        turn_on.t_on_s(*args)


def test_a_smaller_switch_current_is_never_faster():
    fast = turn_on.t_on_s(5e-12, 1.1, 0.1, 200e-6, 2000, 0.05)
    slow = turn_on.t_on_s(5e-12, 1.1, 0.1, 100e-6, 2000, 0.05)
    assert slow > fast


# the block's point
@pytest.fixture(scope="module")
def found():
    op = oppoint.load(BLOCK_POINT)
    return turn_on.estimate(op, request.load(REQUEST), ekv.load(optimise.PARAMS),
                            optimise.load_allowances())


def test_gp_is_the_later_gate_at_every_corner(found):
    for name, gates in found.items():
        by_gate = {g.gate: g for g in gates}
        assert by_gate["GP"].t_on_s > by_gate["GN"].t_on_s, name
        assert by_gate["GP"].switch == turn_on.ENABLE_SWITCH


def test_the_estimate_meets_the_enable_row_at_the_three_corners(found):
    for name in ("tt", "ss_hot", "ff_cold"):
        assert max(g.t_on_s for g in found[name]) < 100e-9, name


def test_dividers_have_no_top_resistors_to_estimate():
    op = oppoint.load(ROOT / "designs" / "first_point.toml")
    with pytest.raises(turn_on.TurnOnError, match="dividers"):
        turn_on.estimate(op, request.load(REQUEST), ekv.load(optimise.PARAMS),
                         optimise.load_allowances())


def test_the_command_fails_on_a_missing_point(tmp_path):
    p = subprocess.run([sys.executable, "-m", "semblance.turn_on", str(tmp_path / "none.toml")],
                       capture_output=True, text=True, cwd=ROOT, env={"PYTHONPATH": str(ROOT / "src")})
    assert p.returncode == 1 and "turn-on:" in p.stderr


# second figures: a kit .ac for C_dec, the bench for t_on
DECAP = """decap capacitance at tt
.lib cornerMOSlv.lib mos_tt
VDD vdd 0 1.2
VGP gp 0 dc {v_gp} ac 1
VGN gn 0 dc {v_gn} ac 1
XMDP vdd gp vdd vdd sg13_lv_pmos w={w_p} l={l} ng={ng_p}
XMDN 0 gn 0 0 sg13_lv_nmos w={w_n} l={l} ng={ng_n}
.control
ac lin 1 1meg 1meg
let c_dec_p_pf = -imag(i(VGP))/(2*pi*1e6)*1e12
let c_dec_n_pf = -imag(i(VGN))/(2*pi*1e6)*1e12
print c_dec_p_pf c_dec_n_pf
.endc
.end
"""


def test_the_decoupling_is_the_kits_within_20_percent(tmp_path, found):
    b = oppoint.load(BLOCK_POINT).bias
    deck = DECAP.format(v_gp=b.v_gp_v, v_gn=b.v_gn_v, w_p=b.w_dec_p_m, w_n=b.w_dec_n_m, l=b.l_dec_m,
                        ng_p=b.ng_dec_p, ng_n=b.ng_dec_n)
    got = spice.run(deck, tmp_path / "decap", ["c_dec_p_pf", "c_dec_n_pf"], timeout_s=60)
    tool = {g.gate: g.c_dec_f * 1e12 for g in found["tt"]}
    # 2026-12-23: the kit gives 7.83 pF (GP) and 4.02 pF (GN), the tool 8.29 and 3.34 pF
    assert tool["GP"] == pytest.approx(got["c_dec_p_pf"], rel=0.2)
    assert tool["GN"] == pytest.approx(got["c_dec_n_pf"], rel=0.2)


def test_the_bench_turns_on_within_1_5x_of_the_estimate_at_tt(tmp_path, found):
    # the EN step alone (the deck's first run); 2026-12-23: bench 29.25 ns, estimate 38.91 ns
    _, cell = write_cell(tmp_path, BLOCK_POINT)
    title, body = BENCH.read_text().split("\n", 1)
    assert "foreach run 1 2" in body
    body = body.replace("foreach run 1 2", "foreach run 1")
    header = [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
              f".include {cell}", ".param vdd=1.2", ".temp 27"]
    got = spice.run("\n".join([title, *header, body]), tmp_path / "bench", ["t_on_ns", "i_core_ua"],
                    timeout_s=300)
    estimate_ns = max(g.t_on_s for g in found["tt"]) * 1e9
    assert 1 / 1.5 < estimate_ns / got["t_on_ns"] < 1.5, (estimate_ns, got)
