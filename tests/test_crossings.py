"""The crossing study's deck (studies/crossings/sparam_corner.sp): on the first point's
schematic against signoff's own schematic run at ss_hot, then on the block's point at the
passive crossings and at the review's cases with the bias generator drawn."""

import tomllib

import pytest

from conftest import BLOCK_POINT, FIRST_POINT, ROOT, write_cell
from semblance import spice

TEMPLATE = ROOT / "studies" / "crossings" / "sparam_corner.sp"
LIMITS = ROOT / "signoff" / "uwb_lna.limits.toml"
NAMES = ["i_core_ua", "s11_max_db", "gain_min_db", "gate_span_mv", "gn_margin_mv",
         "gp_margin_mv", "mn_vds_margin_mv", "mp_vds_margin_mv"]


def run_corner(tmp_path, mos: str, res_cap: str, temp_c: int,
               template=TEMPLATE, point=FIRST_POINT) -> dict[str, float]:
    _, cell = write_cell(tmp_path, point)
    deck = template.read_text()
    for key, value in {"@MOS@": mos, "@RES@": res_cap, "@CAP@": res_cap,
                       "@TEMP@": str(temp_c)}.items():
        assert key in deck, key
        deck = deck.replace(key, value)
    deck = deck.replace("../cells/uwb_lna.spice", str(cell))
    return spice.run(deck, tmp_path / f"{mos}_{res_cap}_{temp_c}", NAMES, timeout_s=120)


def spec_limits() -> dict[str, float]:
    rows = {r["name"]: r for r in tomllib.loads(LIMITS.read_text())["spec"]}
    return {"s11_max_db": rows["s11"]["max"], "gain_min_db": rows["gain"]["min"]}


def test_deck_gives_signoffs_schematic_figures_at_ss_hot(tmp_path):
    # signoff sim ... sparam --schematic --corner ss_hot (docs/first-point.md section 7)
    got = run_corner(tmp_path, "ss", "wcs", 125)
    assert got["s11_max_db"] == pytest.approx(-10.34, abs=0.02)
    assert got["gain_min_db"] == pytest.approx(10.16, abs=0.02)
    assert got["i_core_ua"] == pytest.approx(631.2, rel=0.005)


def test_ff_transistors_with_wcs_passives_at_minus_40_c_meet_s11_and_gain(tmp_path):
    got, lim = run_corner(tmp_path, "ff", "wcs", -40, point=BLOCK_POINT), spec_limits()
    assert got["s11_max_db"] <= lim["s11_max_db"], got
    assert got["gain_min_db"] >= lim["gain_min_db"], got


def test_ss_transistors_with_bcs_passives_at_125_c_meet_s11(tmp_path):
    got, lim = run_corner(tmp_path, "ss", "bcs", 125, point=BLOCK_POINT), spec_limits()
    assert got["s11_max_db"] <= lim["s11_max_db"], got


@pytest.mark.xfail(strict=True, reason="listed miss (uwb_lna:spec:gain_crossing): ss with res and "
                   "cap bcs at 125 C gives 9.72 dB on attempt 4's schematic")
def test_ss_transistors_with_bcs_passives_at_125_c_meet_gain(tmp_path):
    got, lim = run_corner(tmp_path, "ss", "bcs", 125, point=BLOCK_POINT), spec_limits()
    assert got["gain_min_db"] >= lim["gain_min_db"], got


def test_ff_125_c_crossing_drives_both_devices_under_vdsat(tmp_path):
    # DR16's case on the schematic: the held gates push the stack into triode
    got = run_corner(tmp_path, "ff", "bcs", 125)
    assert got["mn_vds_margin_mv"] < 0 and got["mp_vds_margin_mv"] < 0, got
    assert got["i_core_ua"] > 1000, got


# The review's cases on attempt 4's point, forward body bias and the clamp drawn (make
# study-crossings, 2026-12-24, docs/crossings.md)
@pytest.mark.parametrize("res_cap, least_mv", [("typ", 10.0), ("wcs", 12.0), ("bcs", 6.0)])
def test_ss_minus_40_c_keeps_both_gates_off_their_rails(tmp_path, res_cap, least_mv):
    # GN, GP to rail: typ 19.1, 14.6 mV; wcs 24.7, 18.8 mV; bcs 13.0, 10.0 mV (the third layout's
    # loop rested on its rails there, 0.2 to 5 mV)
    got = run_corner(tmp_path, "ss", res_cap, -40, point=BLOCK_POINT)
    assert got["gn_margin_mv"] > least_mv, got
    assert got["gp_margin_mv"] > least_mv, got


@pytest.mark.parametrize("res_cap", ["bcs", "wcs"])
def test_ff_125_c_drives_mp_under_vdsat_on_the_block(tmp_path, res_cap):
    # bcs: MN 40.2 mV, MP -50.5 mV at 1183 uA; wcs: MN 38.5 mV, MP -52.4 mV at 1002 uA
    got = run_corner(tmp_path, "ff", res_cap, 125, point=BLOCK_POINT)
    assert got["mp_vds_margin_mv"] < 0 < got["mn_vds_margin_mv"] < 50, got


def miss(row: str, text: str):
    return pytest.mark.xfail(strict=True, reason=f"listed miss (uwb_lna:spec:{row}): {text}")


@pytest.mark.parametrize("mos, res_cap, temp_c, name", [
    pytest.param("ss", "typ", -40, "s11_max_db"),
    pytest.param("ss", "typ", -40, "gain_min_db"),
    pytest.param("ss", "wcs", -40, "s11_max_db"),
    pytest.param("ss", "wcs", -40, "gain_min_db"),
    pytest.param("ss", "bcs", -40, "s11_max_db"),
    pytest.param("ss", "bcs", -40, "gain_min_db", marks=miss(
        "gain_crossing", "ss, res and cap bcs, -40 C gives gain 9.81 dB on the schematic")),
    pytest.param("ff", "bcs", 125, "s11_max_db"),
    pytest.param("ff", "bcs", 125, "gain_min_db", marks=miss(
        "gain_crossing", "ff, res and cap bcs, 125 C gives gain 9.99 dB on the schematic")),
    pytest.param("ff", "wcs", 125, "s11_max_db"),
    pytest.param("ff", "wcs", 125, "gain_min_db"),
])
def test_review_crossing_on_the_block_meets_the_spec(tmp_path, mos, res_cap, temp_c, name):
    got, lim = run_corner(tmp_path, mos, res_cap, temp_c, point=BLOCK_POINT), spec_limits()
    if name == "s11_max_db":
        assert got[name] <= lim[name], got
    else:
        assert got[name] >= lim[name], got


def test_a_template_without_its_corner_field_fails(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text(TEMPLATE.read_text().replace("@TEMP@", "27"))
    with pytest.raises(AssertionError, match="@TEMP@"):
        run_corner(tmp_path, "ss", "wcs", 125, template=broken)
