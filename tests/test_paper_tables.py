"""The reference paper's Tables 1-5 against the committed fixture paper_65nm.toml."""

import tomllib

import pytest

import paper_tables
from conftest import ROOT

TEXT = (ROOT / "tests" / "fixtures" / "ic-based-uwb-lna-design.txt").read_text(encoding="utf-8")
FIXTURE = ROOT / "tests" / "fixtures" / "paper_65nm.toml"


def test_fixture_is_regenerated_exactly():
    data = paper_tables.parse(TEXT)
    assert paper_tables.render(data) == FIXTURE.read_text(encoding="utf-8")
    assert tomllib.loads(FIXTURE.read_text(encoding="utf-8")) == data


def test_spot_values():
    data = tomllib.loads(FIXTURE.read_text(encoding="utf-8"))
    high_bandwidth = data["design"]["high_bandwidth"]
    low_noise = data["design"]["low_noise"]
    assert data["device"]["nmos"]["ispec_sq_a"] == 1.5e-6
    assert data["device"]["pmos"]["alpha_n"] == 3e-3
    assert high_bandwidth["results"]["r_ohm"][0] == 605
    assert high_bandwidth["results"]["nf_db"][1] == "4.5 to 6.2"
    assert low_noise["constraints"]["nf_max_db"] == 4
    assert low_noise["results"]["s11_db"][0] == "<= -15"


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("Table 4. Design inputs and constraints of the low-noise LNA.", "", "Table 4"),
        ("\nBandwidth\n", "\n", "Table 2, Bandwidth"),
        ("1.5  μ A", "1.5  μ V", "Table 1, Ispec"),
        ("380 mV", "3x0 mV", "Table 1, VT0"),
    ],
)
def test_garbled_text_is_refused(old: str, new: str, message: str):
    assert TEXT.count(old) >= 1
    with pytest.raises(ValueError, match=message):
        paper_tables.parse(TEXT.replace(old, new))
