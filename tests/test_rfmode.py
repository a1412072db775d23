"""RF model check on known netlists."""

import pytest

from phasor import rfmode
from phasor.measure import MeasureError

SCHEMATIC = """\
* cells
.subckt vga a b ibias tx en vdd vss sgnd bgnd
XM1 xtx gtx sgnd vss sg13_lv_nmos w=12e-6 l=0.13e-6 ng=8 m=8 rfmode=1
XM2 b ctx xtx vss sg13_lv_nmos w=12e-6 l=0.13e-6 ng=8 m=8 rfmode=1
XM15 xtx ntx vss vss sg13_lv_nmos w=8e-6 l=0.13e-6 ng=2 m=1
XC1 a gtx cap_cmim w=26e-6 l=26e-6 m=1
.ends
.subckt dacs iref vdd vss
XMREF iref iref vss vss sg13_lv_nmos w=6u l=4u ng=1 m=1
.ends
"""

EXTRACTED = """\
.subckt vga a b sgnd vss
X0 xtx gtx sgnd vss sg13_lv_nmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0 rfmode=1
X1 sgnd gtx xtx vss sg13_lv_nmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u
+ l=0.13u pre_layout=0 rfmode=1
X2 b__label1xt3 ctx xtx vss sg13_lv_nmos w=1.5u l=0.13u pre_layout=0 rfmode=1
X3 xtx ntx vss vss sg13_lv_nmos w=4u l=0.13u pre_layout=0
Cw0 a gtx 1e-15
.ends vga
"""


def check(tmp_path, capsys, text, cell="vga", nets="a,b,sgnd"):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    status = rfmode.main(["--cell", cell, "--nets", nets, "--netlist", str(path)])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return status, figures


def test_schematic_counts_every_finger(tmp_path, capsys):
    status, figures = check(tmp_path, capsys, SCHEMATIC)
    assert status == 0
    assert figures == {"vga_rf_fingers": 128, "vga_rf_fingers_without_rfmode": 0}


def test_extracted_fingers_and_rc_pieces(tmp_path, capsys):
    status, figures = check(tmp_path, capsys, EXTRACTED)
    assert status == 0
    assert figures == {"vga_rf_fingers": 3, "vga_rf_fingers_without_rfmode": 0}


def test_finger_without_rfmode_is_counted(tmp_path, capsys):
    text = EXTRACTED.replace("w=1.5u l=0.13u pre_layout=0 rfmode=1\nX3", "w=1.5u l=0.13u pre_layout=0\nX3")
    status, figures = check(tmp_path, capsys, text)
    assert status == 0
    assert figures == {"vga_rf_fingers": 3, "vga_rf_fingers_without_rfmode": 1}


def test_schematic_device_without_rfmode_is_counted(tmp_path, capsys):
    text = SCHEMATIC.replace("ng=8 m=8 rfmode=1\nXM2", "ng=8 m=8 rfmode=0\nXM2")
    status, figures = check(tmp_path, capsys, text)
    assert status == 0
    assert figures["vga_rf_fingers_without_rfmode"] == 64


def test_missing_netlist_fails(tmp_path, capsys):
    status = rfmode.main(["--cell", "vga", "--nets", "a,b", "--netlist", str(tmp_path / "none.spice")])
    assert status == 1
    assert "vga_rf_fingers" not in capsys.readouterr().out


@pytest.mark.parametrize("text", [
    "",
    "\x89PNG garbage",
    SCHEMATIC.replace(".subckt vga", ".subckt vga_old"),
    SCHEMATIC.replace(".ends\n.subckt dacs", ".subckt dacs", 1).replace(".ends\n", ""),
    SCHEMATIC.replace("ng=8 m=8 rfmode=1\nXM2", "ng=eight m=8 rfmode=1\nXM2"),
    SCHEMATIC.replace("XM1 xtx gtx sgnd vss sg13_lv_nmos", "XM1 xtx gtx sg13_lv_nmos"),
    ".subckt vga a b\nXC1 a b cap_cmim w=1u l=1u\n.ends\n",
])
def test_garbled_netlist_fails(tmp_path, capsys, text):
    status, figures = check(tmp_path, capsys, text)
    assert status == 1
    assert figures == {}


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert rfmode.main(["--cell", "vga", "--nets", "a,b"]) == 1


def test_rf_nets_select_the_transistors():
    total, without, missing = rfmode.rf_fingers(SCHEMATIC, "vga", ["xtx"])
    assert (total, without) == (130, 2)
    assert [device[0] for device in missing] == ["XM15"]
