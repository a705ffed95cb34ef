"""The two-tone IIP3 measure (benches/iip3_post.py) on synthetic records, the bench on a cubic
stand-in, and the bench against a single-tone HD3 run on the block's schematic at tt."""

import importlib.util
import math
import random
import subprocess
import sys

import pytest

from conftest import BLOCK_POINT, ROOT, write_cell
from semblance import spice

BENCH = ROOT / "benches" / "iip3.sp"
SCRIPT = ROOT / "benches" / "iip3_post.py"
CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("iip3_post", SCRIPT)
post = sys.modules["iip3_post"] = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(post)

STEP_S = 5e-12
STOP_S = 20e-9
LOW_V = 6.32456e-3  # -40 dBm available per tone
HIGH_V = 20e-3      # -30 dBm
LOWER_HZ = 2 * post.F1_HZ - post.F2_HZ
UPPER_HZ = 2 * post.F2_HZ - post.F1_HZ


def available_dbm(peak_v: float) -> float:
    return 10 * math.log10(peak_v ** 2 / 400 / 1e-3)


def cubic_iip3_dbm(cube: float) -> float:
    # y = g (x - cube x^3): the intercept amplitude is sqrt(4 / (3 cube)) whatever g
    return available_dbm(math.sqrt(4 / (3 * cube)))


# synthetic records
def write_record(path, emf_v, output, step_s=STEP_S, stop_s=STOP_S):
    """A wrdata file of two tones of emf_v at the EMF, with output(t, emf) as v(out)."""
    lines = ["time v(out) v(emf)"]
    for n in range(round(stop_s / step_s) + 1):
        t = n * step_s
        emf = emf_v * (math.sin(2 * math.pi * post.F1_HZ * t) + math.sin(2 * math.pi * post.F2_HZ * t))
        lines.append(f"{t:.12e} {output(t, emf):.12e} {emf:.12e}")
    path.write_text("\n".join(lines) + "\n")


def write_cubic(folder, cube, noise_v=0.0):
    draw = random.Random(1)
    for name, emf_v in (("low", LOW_V), ("high", HIGH_V)):
        write_record(folder / f"iip3_{name}.txt", emf_v,
                     lambda t, e: 4 * (e - cube * e ** 3) + noise_v * draw.gauss(0, 1))


def write_tones(folder, fund_v, im3_v):
    """Records whose tones and IM3 are set directly, level by level."""
    for name, emf_v, fund, im3 in zip(("low", "high"), (LOW_V, HIGH_V), fund_v, im3_v):
        def output(t, e, fund=fund, im3=im3):
            return sum(amplitude * math.sin(2 * math.pi * f * t) for amplitude, f in
                       ((fund, post.F1_HZ), (fund, post.F2_HZ), (im3, LOWER_HZ), (im3, UPPER_HZ)))
        write_record(folder / f"iip3_{name}.txt", emf_v, output)


def test_a_cubic_gives_the_hand_iip3(tmp_path):
    write_cubic(tmp_path, 10.0)
    got = post.measure(tmp_path)
    assert got["iip3_dbm"] == pytest.approx(cubic_iip3_dbm(10.0), abs=0.1)  # -4.77 dBm
    assert got["p_in_low_dbm"] == pytest.approx(-40, abs=0.01)
    assert got["p_in_high_dbm"] == pytest.approx(-30, abs=0.01)
    assert got["p_fund_low_dbm"] == pytest.approx(10 * math.log10((4 * LOW_V) ** 2 / 100 / 1e-3), abs=0.01)


@pytest.mark.parametrize("cube, noise_v, says", [
    (0.0, 1e-4, "stands less than 20 dB above"),
    (1e-4, 0.0, "under the 100 dB floor"),
])
def test_im3_at_the_noise_floor_fails(tmp_path, cube, noise_v, says):
    write_cubic(tmp_path, cube, noise_v)
    with pytest.raises(post.MeasureError, match=says):
        post.measure(tmp_path)


def test_a_garbled_record_fails(tmp_path):
    write_cubic(tmp_path, 10.0)
    path = tmp_path / "iip3_high.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(post.MeasureError, match="row 501 is not numbers"):
        post.measure(tmp_path)


def test_a_missing_record_fails_with_a_message(tmp_path):
    write_cubic(tmp_path, 10.0)
    (tmp_path / "iip3_high.txt").unlink()
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 1
    assert "iip3_high.txt: no record" in done.stderr
    assert "iip3_dbm" not in done.stdout


@pytest.mark.parametrize("step_s, stop_s, says", [
    (STEP_S, 15e-9, "short of"),
    (3e-12, STOP_S, "no bin is exact"),
])
def test_a_short_or_inexact_record_fails(tmp_path, step_s, stop_s, says):
    write_record(tmp_path / "iip3_low.txt", LOW_V, lambda t, e: 4 * (e - 10 * e ** 3), step_s, stop_s)
    with pytest.raises(post.MeasureError, match=says):
        post.measure(tmp_path)


# With the fundamental at exactly 1 dB/dB over the 10 dB between the levels, IM3 rising
# 30 - 2d dB moves the high level's IIP3 d dB above the low one's, and its slope stays
# within 2.7 to 3.3 for d near 1.
@pytest.mark.parametrize("apart_db, passes", [(0.95, True), (1.05, False)])
def test_the_two_levels_agree_within_1_db(tmp_path, apart_db, passes):
    fund = (0.02, 0.02 * 10 ** 0.5)
    im3 = (2e-6, 2e-6 * 10 ** ((30 - 2 * apart_db) / 20))
    write_tones(tmp_path, fund, im3)
    if passes:
        got = post.measure(tmp_path)
        assert got["iip3_high_dbm"] - got["iip3_dbm"] == pytest.approx(apart_db, abs=0.01)
    else:
        with pytest.raises(post.MeasureError, match="more than 1 dB"):
            post.measure(tmp_path)


@pytest.mark.parametrize("fund_rise_db, im3_rise_db, says", [
    (8.9, 26.7, "the fundamental rises 0.890"),
    (10.0, 33.1, "IM3 rises 3.310"),
])
def test_slopes_off_1_and_3_fail(tmp_path, fund_rise_db, im3_rise_db, says):
    write_tones(tmp_path, (0.02, 0.02 * 10 ** (fund_rise_db / 20)), (2e-6, 2e-6 * 10 ** (im3_rise_db / 20)))
    with pytest.raises(post.MeasureError, match=says):
        post.measure(tmp_path)


# the bench
def run_bench(tmp_path, header):
    title, body = BENCH.read_text().split("\n", 1)
    folder = tmp_path / "bench"
    got = spice.run("\n".join([title, *header, body]), folder, ["i_core_ua"], timeout_s=300)
    return got | post.measure(folder)


def test_the_bench_on_a_cubic_standin_gives_the_hand_iip3(tmp_path):
    # the stand-in's cubic is in V(RFIN), which the 50 ohm source and the bond wire divide
    # from the EMF by |100 + j 2 pi 4 GHz 0.5 nH| / 50
    got = run_bench(tmp_path, [".param vdd=1.2", f".include {CASES / 'iip3_cubic.spice'}"])
    divider = abs(complex(100, 2 * math.pi * 4e9 * 0.5e-9)) / 50
    hand = available_dbm(math.sqrt(4 / (3 * 13.5)) * divider)  # 0.01 dBm
    assert got["iip3_dbm"] == pytest.approx(hand, abs=0.1)
    assert got["i_core_ua"] == pytest.approx(100, rel=1e-3)


def test_the_bench_agrees_with_a_single_tone_hd3_at_tt(tmp_path):
    # A single tone of EMF amplitude A at 1 GHz, where the gain is 1.3 dB above the one at
    # 4 GHz, and HD3 at 3 GHz. For y = a1 x + a3 x^3, HD3/fund = (a3/a1) A^2/4 and the two-tone
    # IM3 is three times HD3, so IIP3 = P_in + (P_fund - P_hd3)/2 - 10 log10(3)/2.
    # 2026-12-23, this test: the bench gave 1.11 dBm; at -30.00 dBm available, HD3 stood
    # 70.55 dB below the fundamental, which converts to 2.89 dBm.
    _, cell = write_cell(tmp_path, BLOCK_POINT)
    header = [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
              f".include {cell}", ".param vdd=1.2", ".temp 27"]
    two_tone = run_bench(tmp_path, header)

    body = BENCH.read_text().split("\n", 1)[1]
    assert "sin(0 6.32456m 3.9g 0 0 0)" in body and "sin(0 6.32456m 4.1g 0 0 0)" in body
    single = body.replace("sin(0 6.32456m 3.9g 0 0 0)", "sin(0 20m 1g 0 0 0)")
    single = single.replace("sin(0 6.32456m 4.1g 0 0 0)", "")
    single = single.replace("foreach level 1 2", "foreach level 1")
    spice.run("\n".join(["uwb_lna single-tone HD3", *header, single]), tmp_path / "hd3", ["i_core_ua"],
              timeout_s=300)
    record = post.read_record(tmp_path / "hd3" / "iip3_low.txt")
    count = round(post.RECORD_S / STEP_S)
    out, emf = record.out[-count - 1:-1], record.emf[-count - 1:-1]
    fund, hd3 = post.amplitude(out, 10), post.amplitude(out, 30)
    p_in = available_dbm(post.amplitude(emf, 10))
    hand = p_in + 20 * math.log10(fund / hd3) / 2 - 10 * math.log10(3) / 2
    assert abs(two_tone["iip3_dbm"] - hand) <= 3, (two_tone, hand)
