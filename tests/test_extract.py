"""Tests of the naming of the extracted core after its schematic."""
import pytest

from layout.extract import layout_devices, match_names, renamed, schematic_devices

SCHEMATIC = """* Two inverters in a core
.subckt core a y vdd vss
xfirst a mid vdd vss stage
xsecond mid y vdd vss stage
.ends core
.subckt stage in out vdd vss
xn out in vss vss sg13_lv_nmos w=2u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=4u l=0.13u
.ends stage
"""


def drawn(second_width="2e-06"):
    # Fingers merged, inner net named by the extractor, the second NMOS drawn with drain and source swapped
    return layout_devices([
        "X0 a_10_20# a vss vss sg13_lv_nmos w=2e-06 l=0.13u",
        "X1 a_10_20# a vdd vdd sg13_lv_pmos w=4e-06 l=0.13u",
        f"X2 vss a_10_20# y vss sg13_lv_nmos w={second_width} l=0.13u",
        "X3 y a_10_20# vdd vdd sg13_lv_pmos w=4e-06 l=0.13u",
    ])


def schematic(tmp_path):
    path = tmp_path / "core.sp"
    path.write_text(SCHEMATIC)
    return schematic_devices(path)


def test_every_device_and_inner_net_takes_its_schematic_name(tmp_path):
    devices, nets = match_names(drawn(), schematic(tmp_path), ["a", "y", "vdd", "vss"])
    assert devices == {"X0": "xfirst.xn", "X1": "xfirst.xp", "X2": "xsecond.xn", "X3": "xsecond.xp"}
    assert nets["a_10_20#"] == "mid"
    line = renamed("X2 vss a_10_20# y vss sg13_lv_nmos w=2e-06 l=0.13u", devices, nets)
    assert line == "xsecond.xn vss mid y vss sg13_lv_nmos w=2e-06 l=0.13u"


def test_a_device_of_another_size_stops_the_naming(tmp_path):
    with pytest.raises(SystemExit):
        match_names(drawn(second_width="3e-06"), schematic(tmp_path), ["a", "y", "vdd", "vss"])


def test_a_missing_device_stops_the_naming(tmp_path):
    with pytest.raises(SystemExit):
        match_names(drawn()[:3], schematic(tmp_path), ["a", "y", "vdd", "vss"])
