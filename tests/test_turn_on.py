"""The turn-on estimate (src/semblance/turn_on.py): its formula by hand, its decoupling against a
kit .ac, and its t_on against the enable bench on the schematics of the block and of the
forward-biased pick."""

import math
import subprocess
import sys

import pytest

from conftest import BLOCK_POINT, ROOT, THIRD_POINT, edited, write_cell
from semblance import ekv, oppoint, optimise, request, spice, turn_on

REQUEST = ROOT / "designs" / "uwb_tag.toml"
FBB_POINT = ROOT / "designs" / "pick.op.toml"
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
    for name, part in found.items():
        by_gate = {g.gate: g for g in part.gates}
        assert by_gate["GP"].t_on_s > by_gate["GN"].t_on_s, name
        assert by_gate["GP"].switch == turn_on.ENABLE_SWITCH


def test_the_estimate_meets_the_enable_row_at_the_three_corners(found):
    for name in ("tt", "ss_hot", "ff_cold"):
        assert found[name].t_on_s < 100e-9, name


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
    tool = {g.gate: g.c_dec_f * 1e12 for g in found["tt"].gates}
    # 2026-12-23: the kit gives 7.83 pF (GP) and 4.02 pF (GN), the tool 8.29 and 3.34 pF
    assert tool["GP"] == pytest.approx(got["c_dec_p_pf"], rel=0.2)
    assert tool["GN"] == pytest.approx(got["c_dec_n_pf"], rel=0.2)


# the wells
def test_a_well_reaches_43_percent_after_0_56_rc():
    assert turn_on.well_time_s(25e3, 2e-12, 0.43) == pytest.approx(0.562 * 25e3 * 2e-12, rel=1e-3)


@pytest.mark.parametrize("share, refused", [(0.0, False), (0.999, False), (1.0, True), (-0.001, True),
                                            (math.nan, True)])
def test_a_share_must_lie_in_zero_to_one(share, refused):
    if refused:
        with pytest.raises(turn_on.TurnOnError, match="share"):
            turn_on.well_time_s(25e3, 2e-12, share)
    else:
        assert turn_on.well_time_s(25e3, 2e-12, share) >= 0


@pytest.mark.parametrize("r, c", [(0.0, 2e-12), (25e3, -2e-12), (math.inf, 2e-12)])
def test_a_bad_feed_or_decap_is_refused(r, c):
    with pytest.raises(turn_on.TurnOnError):
        turn_on.well_time_s(r, c, 0.43)


def _half_of_both(share_n: float, share_p: float) -> float:
    # 2 dB from both wells at X up to 4 dB with both in place: the lesser share counts
    return 2 + 2 * min(share_n, share_p)


@pytest.mark.parametrize("wells", [((10e3, 1e-12), (20e3, 1e-12)), ((20e3, 1e-12), (10e3, 1e-12))])
def test_the_slower_well_sets_the_wells_time(wells):
    # 3 dB needs half of each offset: the 20 ns well gets there at 20 ns ln 2
    t = turn_on.wells_time_s(_half_of_both, wells, 3.0)
    assert t == pytest.approx(20e-9 * math.log(2), rel=1e-6)


@pytest.mark.parametrize("target, zero", [(1.999, True), (2.001, False)])
def test_wells_that_cost_under_the_band_at_x_take_no_time(target, zero):
    assert (turn_on.wells_time_s(_half_of_both, ((10e3, 1e-12),) * 2, target) == 0.0) is zero


def test_wells_that_never_reach_the_band_are_refused():
    with pytest.raises(turn_on.TurnOnError, match="never"):
        turn_on.wells_time_s(_half_of_both, ((10e3, 1e-12),) * 2, 4.001)


@pytest.mark.parametrize("gate_ns, well_ns", [(30, 40), (40, 30)])
def test_t_on_is_the_later_of_the_gates_and_the_wells(gate_ns, well_ns):
    gate = turn_on.GateTurnOn("GP", "MSWP", 8e-12, 1.1, 0.1, 1e-3, 6e-4, 2000, 0.06, gate_ns * 1e-9)
    well = turn_on.WellTurnOn("BN", "RWN", 25e3, 2e-12, 0.35, 0.5, well_ns * 1e-9)
    assert turn_on.CornerTurnOn([gate], [well]).t_on_s == pytest.approx(40e-9)


def test_a_point_without_forward_body_bias_has_no_wells():
    op, req = oppoint.load(THIRD_POINT), request.load(REQUEST)
    params, allowances = ekv.load(optimise.PARAMS), optimise.load_allowances()
    tt = next(c for c in optimise.corners(params, req) if c.name == "tt")
    points = optimise.built_at(op, tt, req, allowances)
    assert not turn_on.at_corner(op, tt, req, allowances, points).wells


THREE = ("tt", "ss_hot", "ff_cold")


@pytest.fixture(scope="module")
def fbb():
    """The pick's turn-on at the three corners of the enable row."""
    op, req = oppoint.load(FBB_POINT), request.load(REQUEST)
    params, allowances = ekv.load(optimise.PARAMS), optimise.load_allowances()
    cs = {c.name: c for c in optimise.corners(params, req)}
    points = optimise.built_at(op, cs["tt"], req, allowances)
    return {name: turn_on.at_corner(op, cs[name], req, allowances, points) for name in THREE}


def test_both_wells_of_the_pick_charge_through_their_drawn_feeds(fbb):
    for name, part in fbb.items():
        assert [w.well for w in part.wells] == ["BN", "BP"], name
        for w in part.wells:
            # three 16.11 um segments of 0.5 um rppd and a 2 pF cap_cmim at tt
            assert 0.8 < w.r_feed_ohm / 25.2e3 < 1.25 and 0.8 < w.c_well_f / 2e-12 < 1.25, (name, w)
            # the loop holds the stack's current while the wells charge, so even wells still
            # at X keep the gain within 1 dB of its settled figure
            assert w.share == 0 and w.t_on_s == 0, (name, w)
        assert part.t_on_s >= max(w.t_on_s for w in part.wells)


def test_an_fbb_point_without_its_well_feed_is_refused(monkeypatch):
    op, req = oppoint.load(FBB_POINT), request.load(REQUEST)
    params, allowances = ekv.load(optimise.PARAMS), optimise.load_allowances()
    tt = next(c for c in optimise.corners(params, req) if c.name == "tt")
    points = optimise.built_points(op)
    drawn = turn_on.netlist.devices
    for missing in ("RWN", "CWP"):
        monkeypatch.setattr(turn_on.netlist, "devices",
                            lambda o, m=missing: [d for d in drawn(o) if not d.name.startswith(m)])
        with pytest.raises(turn_on.TurnOnError, match=f"no {missing}"):
            turn_on.wells_at_corner(op, tt, req, allowances, points, (1.1, 0.1))


@pytest.mark.parametrize("old, new, says", [
    ("v_well_p_v = 0.35\n", "", "v_well_p_v"),
    ("v_well_n_v = 0.35", 'v_well_n_v = "0.35 V"', "v_well_n_v")])
def test_the_command_fails_on_a_garbled_fbb_point(tmp_path, old, new, says):
    point = edited(tmp_path, FBB_POINT.read_text(), old, new)
    p = subprocess.run([sys.executable, "-m", "semblance.turn_on", str(point)],
                       capture_output=True, text=True, cwd=ROOT, env={"PYTHONPATH": str(ROOT / "src")})
    assert p.returncode == 1 and "turn-on:" in p.stderr and says in p.stderr, p.stderr


CORNER_LIBS = {"tt": ("mos_tt", "res_typ", "cap_typ", 27), "ss_hot": ("mos_ss", "res_wcs", "cap_wcs", 125),
               "ff_cold": ("mos_ff", "res_bcs", "cap_bcs", -40)}


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_the_bench_turns_the_pick_on_within_1_5x_of_the_estimate(tmp_path, fbb, corner):
    # the EN step alone; 2026-12-24 before the clamp: bench 27.25 / 28.75 / 24.00 ns; the
    # estimate with the loop holding the current 31.68 / 32.24 / 28.12 ns
    _, cell = write_cell(tmp_path, FBB_POINT)
    mos, res, cap, temp = CORNER_LIBS[corner]
    title, body = BENCH.read_text().split("\n", 1)
    body = body.replace("foreach run 1 2", "foreach run 1")
    header = [f".lib cornerMOSlv.lib {mos}", f".lib cornerRES.lib {res}", f".lib cornerCAP.lib {cap}",
              f".include {cell}", ".param vdd=1.2", f".temp {temp}"]
    got = spice.run("\n".join([title, *header, body]), tmp_path / "bench",
                    ["t_on_ns", "well_n_at_t_on_mv", "well_p_at_t_on_mv"], timeout_s=300)
    estimate_ns = fbb[corner].t_on_s * 1e9
    assert 1 / 1.5 < estimate_ns / got["t_on_ns"] < 1.5, (estimate_ns, got)
