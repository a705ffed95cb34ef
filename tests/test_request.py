"""The design request designs/uwb_tag.toml and the faults its loader must name."""

import re

import pytest

from conftest import ROOT
from semblance.kit import pdk_root
from semblance.request import RequestError, load

UWB_TAG = ROOT / "designs" / "uwb_tag.toml"
TEXT = UWB_TAG.read_text()


def edited(tmp_path, *edits: tuple[str, str]):
    text = TEXT
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / "request.toml"
    path.write_text(text)
    return path


def with_value(tmp_path, field: str, value: float | str):
    """The request with the first line that sets field changed to value."""
    line = f"{field} = {value!r}"
    text, count = re.subn(rf"^{field} = .*$", line, TEXT, count=1, flags=re.M)
    assert count == 1, field
    path = tmp_path / "request.toml"
    path.write_text(text)
    return path


def test_uwb_tag_loads():
    request = load(UWB_TAG)
    assert request.cell == "uwb_lna"
    assert request.source.r_s_ohm == 50
    assert request.source.l_p_h == pytest.approx(0.5e-9)
    assert request.supply.vdd_v == 1.2
    assert request.transistor.l_min_m == pytest.approx(0.13e-6)
    assert (request.band.f_lo_hz, request.band.f_hi_hz) == (3.1e9, 5e9)
    assert request.spec.gain_min_db == 10
    assert request.spec.s11_max_db == -10
    assert request.spec.nf_max_db == 6.5
    assert request.spec.nf_frequency_hz == 4e9
    assert request.spec.power_max_w == pytest.approx(2.0e-3)
    assert request.load.c_load_f == pytest.approx(20e-15)

    corners = {c.name: (c.process, c.temp_c, c.res, c.cap) for c in request.corner}
    assert corners == {
        "tt": ("tt", 27, "typ", "typ"),
        "ss_hot": ("ss", 125, "wcs", "wcs"),
        "ff_cold": ("ff", -40, "bcs", "bcs"),
        "ss_cold": ("ss", -40, "wcs", "wcs"),
        "ff_hot": ("ff", 125, "bcs", "bcs"),
        "ss_hot_res_bcs": ("ss", 125, "bcs", "bcs"),
        "ff_cold_res_wcs": ("ff", -40, "wcs", "wcs"),
    }
    assert [c.name for c in request.binding_corners] == ["tt", "ss_hot", "ff_cold"]
    assert [c.name for c in request.crossings] == [
        "ss_cold", "ff_hot", "ss_hot_res_bcs", "ff_cold_res_wcs"]


def test_request_is_frozen():
    request = load(UWB_TAG)
    with pytest.raises(ValueError):
        request.supply.vdd_v = 1.5


@pytest.mark.parametrize(
    "edits, field",
    [
        ([("l_p_h = 0.5e-9\n", "")], "source.l_p_h: missing field"),
        ([("[supply]\nvdd_v = 1.2\n", "")], "supply: missing field"),
        ([("r_s_ohm = 50.0", "r_s_ohms = 50.0")], "source.r_s_ohms: unknown field"),
        ([("[load]", "[loads]")], "loads: unknown field"),
        ([('name = "ss_hot"', 'name = "ss_hot"\nvdd_v = 1.2')], "corner[1].vdd_v: unknown field"),
        ([("r_s_ohm = 50.0", 'r_s_ohm = "50"')], "source.r_s_ohm"),
        ([("f_hi_hz = 5e9", "f_hi_hz = 3.1e9")], "band: f_lo_hz"),
        ([("f_lo_hz = 3.1e9", "f_lo_hz = 5e9"), ("f_hi_hz = 5e9", "f_hi_hz = 3.1e9")],
         "band: f_lo_hz"),
        ([("l_min_m = 0.13e-6", "l_min_m = 130")], "transistor.l_min_m: 130 is above"),
        ([("l_min_m = 0.13e-6", "l_min_m = 0.13")], "transistor.l_min_m: 0.13 is above"),
        ([("nf_frequency_hz = 4e9", "nf_frequency_hz = 6e9")], "spec.nf_frequency_hz"),
        ([('name = "ff_hot"', 'name = "ss_hot"')], "corner[4].name: 'ss_hot' is used twice"),
        ([('name = "tt"', 'name = "typical"')], "corner: the binding corners must include tt"),
        ([("binding = true", "binding = false")], "corner: the binding corners must include tt"),
        ([('process = "ss"', 'process = "typical"')], "corner[1].process"),
        ([('res = "wcs"', 'res = "worst"')], "corner[1].res"),
        ([("binding = true", "binding = 1")], "corner[0].binding"),
    ],
)
def test_bad_field_is_named(tmp_path, edits, field):
    path = edited(tmp_path, *edits)
    with pytest.raises(RequestError, match=re.escape(f"{path}: {field}")):
        load(path)


@pytest.mark.parametrize("kit", ["nokit", "sky130A"])
def test_every_kit_but_sg13g2_is_refused(tmp_path, kit):
    # sky130A is installed on this machine, so only the kit check can refuse it
    assert (pdk_root() / "sky130A").is_dir()
    path = with_value(tmp_path, "kit", kit)
    with pytest.raises(RequestError, match=re.escape(f"{path}: kit: '{kit}' is not supported")):
        load(path)


def test_kit_is_looked_for_under_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(RequestError, match=re.escape(str(tmp_path / "pdk" / "ihp-sg13g2"))):
        load(UWB_TAG)

    (tmp_path / "pdk" / "ihp-sg13g2").mkdir(parents=True)
    assert load(UWB_TAG).kit == "ihp-sg13g2"


@pytest.mark.parametrize("vdd_v, rated", [
    (1.08, True), (1.32, True), (1.0799, False), (1.3201, False), (3.3, False)])
def test_supply_is_held_to_the_lv_devices_rating(tmp_path, vdd_v, rated):
    path = with_value(tmp_path, "vdd_v", vdd_v)
    if rated:
        assert load(path).supply.vdd_v == vdd_v
    else:
        with pytest.raises(RequestError, match=re.escape(
                f"{path}: supply.vdd_v: {vdd_v:g} V lies outside 1.08 .. 1.32 V")):
            load(path)


@pytest.mark.parametrize("l_min_m, drawable", [(0.13e-6, True), (0.129e-6, False), (0.0, False)])
def test_least_length_is_the_kits_least_lv_length(tmp_path, l_min_m, drawable):
    path = with_value(tmp_path, "l_min_m", l_min_m)
    if drawable:
        assert load(path).transistor.l_min_m == l_min_m
    else:
        with pytest.raises(RequestError, match=re.escape(
                f"{path}: transistor.l_min_m: {l_min_m * 1e6:g} um is below 0.13 um")):
            load(path)


# field, dotted path, bound, side of the bound that is allowed
BOUNDS = [
    ("r_s_ohm", "source.r_s_ohm", 1.0, "above"),
    ("r_s_ohm", "source.r_s_ohm", 1000.0, "below"),
    ("l_p_h", "source.l_p_h", 1e-12, "above"),
    ("l_p_h", "source.l_p_h", 1e-7, "below"),
    ("l_min_m", "transistor.l_min_m", 10e-6, "below"),
    ("f_lo_hz", "band.f_lo_hz", 1e6, "above"),
    ("f_hi_hz", "band.f_hi_hz", 1e12, "below"),
    ("gain_min_db", "spec.gain_min_db", 0.0, "above"),
    ("gain_min_db", "spec.gain_min_db", 40.0, "below"),
    ("s11_max_db", "spec.s11_max_db", -40.0, "above"),
    ("s11_max_db", "spec.s11_max_db", -1.0, "below"),
    ("nf_max_db", "spec.nf_max_db", 0.0, "above"),
    ("nf_max_db", "spec.nf_max_db", 20.0, "below"),
    ("power_max_w", "spec.power_max_w", 1e-6, "above"),
    ("power_max_w", "spec.power_max_w", 1.0, "below"),
    ("c_load_f", "load.c_load_f", 1e-16, "above"),
    ("c_load_f", "load.c_load_f", 1e-11, "below"),
    ("temp_c", "corner[0].temp_c", -60.0, "above"),
    ("temp_c", "corner[0].temp_c", 200.0, "below"),
]


@pytest.mark.parametrize("field, dotted, bound, allowed", BOUNDS)
def test_bound_is_held(tmp_path, field, dotted, bound, allowed):
    step = abs(bound) * 1e-6 if bound else 1e-6
    past = bound - step if allowed == "above" else bound + step
    load(with_value(tmp_path, field, bound))
    with pytest.raises(RequestError, match=re.escape(f"{dotted}: {past:g} is")):
        load(with_value(tmp_path, field, past))


@pytest.mark.parametrize("frequency_hz, inside", [
    (3.1e9, True), (5e9, True), (3.0999e9, False), (5.0001e9, False)])
def test_nf_frequency_lies_in_band(tmp_path, frequency_hz, inside):
    path = with_value(tmp_path, "nf_frequency_hz", frequency_hz)
    if inside:
        load(path)
    else:
        with pytest.raises(RequestError, match=re.escape("spec.nf_frequency_hz: ")):
            load(path)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(RequestError, match="no such design request"):
        load(tmp_path / "absent.toml")


def test_garbled_toml_is_refused(tmp_path):
    path = tmp_path / "request.toml"
    path.write_text(TEXT.replace("[band]", "[band"))
    with pytest.raises(RequestError, match="not valid TOML"):
        load(path)
