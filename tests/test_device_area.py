import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import device_area  # noqa: E402

NETLIST = """\
.subckt leaf a b vss
XR1 a b vss rppd w=2u l=10u b=0 ; 20 um2
XC1 a vss cap_cmim w=10u l=10u
XM1 a b vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=1p as=1p pd=5u ps=5u
XCW a vss cparasitic c=10f
.ends leaf

* two leaves in series, one more resistor and a driver
.subckt top a b vss vdd
XL1 a n vss leaf
XL2 n b vss leaf m=2
XR2 a b vss rhigh w=0.5u
+ l=40u
XI1 n a vdd vss sg13g2_inv_1
.ends top
"""

LEF = """MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END sg13g2_inv_1
"""


def write(folder, netlist=NETLIST, lef=LEF):
    (folder / "cells.spice").write_text(netlist)
    (folder / "cells.lef").write_text(lef)
    return folder / "cells.spice", folder / "cells.lef"


def areas(folder, cell, netlist=NETLIST):
    spice, lef = write(folder, netlist)
    return device_area.area(cell, device_area.read_netlists([spice]), device_area.read_lef_sizes([lef]))


# KNOWN ANSWERS
def test_leaf_devices_are_width_times_length(tmp_path):
    leaf = areas(tmp_path, "leaf")
    assert leaf == pytest.approx({"resistors": 20.0, "capacitors": 100.0, "mos": 2.0, "cells": 0.0})


def test_hierarchy_multiplier_continuation_and_cells(tmp_path):
    top = areas(tmp_path, "top")
    assert top["resistors"] == pytest.approx(3 * 20.0 + 20.0)
    assert top["capacitors"] == pytest.approx(300.0)
    assert top["mos"] == pytest.approx(6.0)
    assert top["cells"] == pytest.approx(1.44 * 3.78)


def test_report_applies_the_allowance(tmp_path, capsys):
    spice, lef = write(tmp_path)
    assert device_area.main([str(spice), "--lef", str(lef), "--cell", "leaf", "--allowance", "2.5"]) == 0
    assert "| leaf | 20 | 100 | 2 | 0 | 122 | 305 |" in capsys.readouterr().out
    assert device_area.main([str(spice), "--lef", str(lef), "--cell", "leaf", "--allowance", "2.5",
                             "--capacitor-allowance", "1.2"]) == 0
    assert "| leaf | 20 | 100 | 2 | 0 | 122 | 175 |" in capsys.readouterr().out


def test_project_netlists_resolve(tmp_path):
    _, lef = write(tmp_path)
    subcircuits = device_area.read_netlists(sorted((ROOT / "circuits").glob("*.spice")))
    total = device_area.area("rowiqtrim", subcircuits, device_area.read_lef_sizes([lef]))
    assert total["cells"] == pytest.approx(20 * 1.44 * 3.78)
    assert min(total.values()) > 0


# GARBLED AND MISSING INPUT
@pytest.mark.parametrize("line", [
    "XM2 a b vss vss sg13_lv_nmos w=4u ng=1",
    "XM2 a b vss vss sg13_lv_nmos w=4x l=1u",
    "XM2 a b vss vss sg13_lv_nmos w=-4u l=1u",
    "XR3 a b vss rmystery w=1u l=1u",
    "R3 a b 1k",
    "XR3 a b vss rppd w=1u l=1u m=0.5",
])
def test_garbled_device_fails(tmp_path, line):
    netlist = NETLIST.replace(".ends leaf", line + "\n.ends leaf")
    with pytest.raises(device_area.AreaError):
        areas(tmp_path, "top", netlist)


def test_unterminated_subcircuit_fails(tmp_path):
    with pytest.raises(device_area.AreaError):
        areas(tmp_path, "leaf", NETLIST.replace(".ends top\n", ""))


def test_missing_inputs_fail(tmp_path, capsys):
    spice, lef = write(tmp_path)
    assert device_area.main([str(tmp_path / "none.spice"), "--cell", "leaf"]) == 1
    assert device_area.main([str(spice), "--cell", "top"]) == 1          # no LEF for the driver
    assert device_area.main([str(spice), "--lef", str(lef), "--cell", "middle"]) == 1
    assert device_area.main([str(spice), "--cell", "leaf", "--allowance", "0.5"]) == 1
    assert device_area.main([str(spice), "--cell", "leaf", "--capacitor-allowance", "0.9"]) == 1
    assert "device_area:" in capsys.readouterr().err
