"""Finger merging of the extracted core, on small netlists with known answers."""

import importlib.util
import pathlib

import pytest

CASES = pathlib.Path(__file__).parent / "cases" / "merge"
SPEC = importlib.util.spec_from_file_location(
    "merge_fingers", pathlib.Path(__file__).parent.parent / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)


def devices(lines):
    found = {}
    for line in lines:
        device = merge_fingers.parse_mos(line)
        if device is not None:
            found[device["name"]] = device
    return found


def test_fingers_merge_into_each_schematic_device():
    lines = merge_fingers.merge(CASES / "extracted.spice", CASES / "schematic.spice")
    merged = devices(lines)
    assert sorted(merged) == ["XM1a", "XM1b", "XM2"]
    first = merged["XM1a"]["params"]
    assert (first["ng"], first["w"], first["rfmode"], first["pre_layout"]) == ("2", "3e-6", "1", "0")
    # drain a carries 0.3p on every finger, whichever way round it was drawn
    assert merge_fingers.number(first["ad"]) == pytest.approx(0.6e-12)
    assert merge_fingers.number(first["as"]) == pytest.approx(0.4e-12)
    assert merge_fingers.number(first["pd"]) == pytest.approx(4e-6)
    assert "rfmode" not in merged["XM2"]["params"]
    # the dummy is dropped, and capacitors are kept as they were
    assert not any(line.startswith("X5 ") for line in lines)
    assert "Cw0 a b 1.5e-15" in lines and "X6 a vss cap_cmim l=5u w=5u" in lines


def test_a_missing_finger_fails():
    with pytest.raises(merge_fingers.MergeError, match="want 4 fingers"):
        merge_fingers.merge(CASES / "extracted_missing_finger.spice", CASES / "schematic.spice")


def test_a_finger_on_the_wrong_net_fails():
    with pytest.raises(merge_fingers.MergeError, match="match no schematic device"):
        merge_fingers.merge(CASES / "extracted_wrong_net.spice", CASES / "schematic.spice")


def test_missing_and_garbled_netlists_fail(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(CASES / "schematic.spice"),
                               str(tmp_path / "out.spice")]) == 1
    assert merge_fingers.main([str(CASES / "extracted_garbled.spice"), str(CASES / "schematic.spice"),
                               str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
