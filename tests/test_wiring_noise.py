"""The wiring-noise study's netlist variants and the second method for the wiring paths."""

import importlib.util
import re

import pytest

from conftest import ROOT
from semblance import allowance, spice

CASE = ROOT / "tests" / "cases" / "pex_small.spice"


def _load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "studies" / "wiring_noise" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


nf_wiring = _load("nf_wiring")
r_by_spice = _load("r_by_spice")


def wiring(text):
    return {t[0]: float(t[3]) for t in map(str.split, text.splitlines())
            if t and re.fullmatch(r"Rw\d+", t[0])}


def test_one_net_keeps_its_resistors_and_the_rest_go_to_a_milliohm():
    text = CASE.read_text()
    before = wiring(text)
    kept = wiring(nf_wiring.variant(text, "vss"))
    assert kept["Rw21"] == before["Rw21"] == 2 and kept["Rw24"] == 4
    assert kept["Rw0"] == kept["Rw17"] == nf_wiring.SHORT_OHM
    assert set(wiring(nf_wiring.variant(text, None)).values()) == {nf_wiring.SHORT_OHM}
    # the capacitors and devices stay as they were
    untouched = [l for l in nf_wiring.variant(text, None).splitlines() if not l.startswith("Rw")]
    assert untouched == [l for l in text.splitlines() if not l.startswith("Rw")]


def test_a_net_without_wiring_or_a_resistor_across_nets_is_refused(tmp_path):
    text = CASE.read_text()
    assert {"gn", "vss", "out", "x"} <= nf_wiring.wiring_nets(text, CASE)
    no_x = "".join(l for l in text.splitlines(keepends=True) if not re.match(r"Rw\d+ x", l))
    with pytest.raises(nf_wiring.StudyError, match="no wiring resistor \\(Rw\\) on x"):
        nf_wiring.wiring_nets(no_x, CASE)
    across = text.replace("Rw30 dp__t1 dp__t2 9", "Rw30 dp__t1 VSS__t4 9")
    with pytest.raises(nf_wiring.StudyError, match="Rw30 dp__t1 VSS__t4 9.*within one net"):
        nf_wiring.wiring_nets(across, CASE)
    with pytest.raises(nf_wiring.StudyError, match="no extracted netlist"):
        nf_wiring.study(tmp_path / "none.spice", ("tt",), tmp_path)


def test_every_path_by_the_matrix_and_by_ngspice(tmp_path):
    figures = r_by_spice.check(allowance.read(CASE), tmp_path)
    assert set(figures) >= set(allowance.WIRING_NOISE)
    assert figures["vss_rp_ohm"][1] == pytest.approx(2 * 12 / 14, rel=1e-4)
    for by_matrix, by_spice in figures.values():
        assert by_matrix == pytest.approx(by_spice, rel=1e-4)


@pytest.mark.parametrize("by_matrix, by_spice, fails", [
    (1.0099, 1.0, False), (1.0, 1.0099, False), (1.0101, 1.0, True), (1.0, 1.0102, True),
    (2.0, 1.0, True), (1.0, 2.0, True), (1.0, float("nan"), True), (1.0, 0.0, True),
])
def test_the_two_methods_agree_within_a_percent(by_matrix, by_spice, fails):
    if fails:
        with pytest.raises(r_by_spice.CheckError, match="out_ohm"):
            r_by_spice.agree(by_matrix, by_spice, "out_ohm")
    else:
        r_by_spice.agree(by_matrix, by_spice, "out_ohm")


def test_a_deck_ngspice_cannot_run_fails(tmp_path):
    extracted = allowance.read(CASE)
    net, first, second = allowance.path_ends(extracted)["out_ohm"]
    deck = r_by_spice.deck(extracted, net, first, second).replace("I1 0 a 1", "I1 0 a one")
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, ["r_ohm"], timeout_s=60)
