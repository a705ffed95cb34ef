"""The gate-finger and load-end resistances on a hand-written extracted netlist."""

import importlib.util

import pytest

from conftest import ROOT
from semblance.allowance import AllowanceError, read

TOOL = ROOT / "studies" / "parasitics" / "gate_fingers.py"
CASE = ROOT / "tests" / "cases" / "gate_fingers_small.spice"

_spec = importlib.util.spec_from_file_location("gate_fingers", TOOL)
gate_fingers = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gate_fingers)


def _case(tmp_path, old="", new=""):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "case.spice"
    path.write_text(text.replace(old, new, 1))
    return read(path)


def test_each_finger_from_the_decap(tmp_path):
    gates = gate_fingers.fingers(_case(tmp_path))
    assert gates["gn"]["fingers"] == 2
    assert gates["gn"]["least_ohm"] == pytest.approx(13.0)
    assert gates["gn"]["greatest_ohm"] == pytest.approx(15.0)
    assert gates["gn"]["mean_ohm"] == pytest.approx(14.0)
    assert gates["gn"]["together_ohm"] == pytest.approx(10.0 + 1 / (1 / 5 + 1 / 3))
    assert gates["gp"]["greatest_ohm"] == pytest.approx(7.0)


def test_the_worst_finger_in_either_order(tmp_path):
    swapped = _case(tmp_path, "Rw2 gn__a gn__f1 5\nRw3 gn__a gn__f2 3", "Rw2 gn__a gn__f1 3\nRw3 gn__a gn__f2 5")
    assert gate_fingers.fingers(swapped)["gn"]["greatest_ohm"] == pytest.approx(15.0)
    assert gate_fingers.fingers(swapped)["gn"]["least_ohm"] == pytest.approx(13.0)


def test_load_ends_to_the_pins(tmp_path):
    assert gate_fingers.loads(_case(tmp_path)) == pytest.approx({"RN": 2.0, "RP": 4.0})


def test_a_finger_cut_off_the_decap_fails(tmp_path):
    with pytest.raises(AllowanceError, match="not connected by Rw"):
        gate_fingers.fingers(_case(tmp_path, "Rw3 gn__a gn__f2 3\n", ""))


def test_a_missing_decap_fails(tmp_path):
    with pytest.raises(AllowanceError, match="GN decap"):
        gate_fingers.fingers(_case(tmp_path, "XMDN VSS gn__d VSS VSS", "XMDN VSS gn__d x VSS"))


def test_a_missing_load_fails(tmp_path):
    with pytest.raises(AllowanceError, match="0 rppd between dp and vss"):
        gate_fingers.loads(_case(tmp_path, "XRP dp VSS__e VSS rppd", "XRP dp x VSS rppd"))


def test_a_missing_netlist_fails_on_the_command_line(tmp_path, capsys):
    assert gate_fingers.main([str(tmp_path / "none.spice")]) == 1
    assert "no such netlist" in capsys.readouterr().err
