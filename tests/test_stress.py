"""Tests of the netlist flattening, raw reader and stress measurement."""
from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError
from measure.netlist import Device, device_list, spice_number
from measure.rawfile import read_raw
from measure.saves import save_lines
from measure.stress import device_stress

CASES = Path(__file__).parent / "cases"


def write_raw(path, names, rows, binary=True):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    if binary:
        header.append("Binary:")
        data = "\n".join(header).encode() + b"\n" + np.asarray(rows, dtype="<f8").tobytes()
    else:
        header.append("Values:")
        lines = []
        for index, row in enumerate(rows):
            lines.append(f" {index}\t{row[0]!r}")
            lines += [f"\t{value!r}" for value in row[1:]]
        data = ("\n".join(header + lines) + "\n").encode()
    path.write_bytes(data)


@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    rows = [[0.0, 1.0, -2.0], [1e-12, 1.5, -2.5], [2e-12, 0.25, 3.0]]
    write_raw(tmp_path / "a.raw", ["time", "v(out)", "v(xdut.gn)"], rows, binary)
    waves = read_raw(tmp_path / "a.raw")
    assert waves["v(out)"] == pytest.approx([1.0, 1.5, 0.25])
    assert waves["v(xdut.gn)"] == pytest.approx([-2.0, -2.5, 3.0])


def test_raw_cut_short_fails(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "v(out)"], [[0.0, 1.0], [1.0, 2.0]])
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "b.raw").write_bytes(data[:-5])
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "b.raw")


def test_raw_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "none.raw")
    (tmp_path / "c.raw").write_text("Title: x\nNo. Variables: two\n")
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "c.raw")


def test_spice_numbers():
    assert spice_number("4u") == pytest.approx(4e-6)
    assert spice_number("1.5meg") == pytest.approx(1.5e6)
    assert spice_number("0.13um") == pytest.approx(0.13e-6)
    with pytest.raises(MeasurementError):
        spice_number("wide")


def test_flatten_names_every_device():
    devices = device_list([CASES / "stress_top.sp"], "top", "xdut", ["a", "y", "vdd", "0"])
    assert [device.path for device in devices] == [
        "xdut.xfirst.xn1", "xdut.xfirst.xp1", "xdut.xsecond.xn1", "xdut.xsecond.xp1"]
    first_n, _, second_n, second_p = devices
    assert (first_n.drain, first_n.gate, first_n.source) == ("xdut.mid", "a", "0")
    assert (second_p.drain, second_p.source, second_p.kind) == ("y", "vdd", "p")
    assert second_n.width_um == pytest.approx(4.0)
    assert second_n.current_vector == "@n.xdut.xsecond.xn1.nsg13_lv_nmos[ids]"


def test_flatten_with_wrong_port_count_fails():
    with pytest.raises(MeasurementError):
        device_list([CASES / "stress_top.sp"], "top", "xdut", ["a", "y", "vdd"])
    with pytest.raises(MeasurementError):
        device_list([CASES / "stress_top.sp"], "nothere", "xdut", [])


def test_saves_skip_currents_of_small_devices():
    devices = device_list([CASES / "stress_top.sp"], "top", "xdut", ["a", "y", "vdd", "0"])
    lines = save_lines(devices)
    assert ".save v(xdut.mid)" in lines and ".save v(0)" not in lines
    assert ".save @n.xdut.xfirst.xn1.nsg13_lv_nmos[ids]" in lines
    assert not any("xp1" in line and "ids" in line for line in lines)


def stress_case(order):
    time = np.linspace(0, 1e-9, 11)
    waves = {"time": time, "v(d1)": np.full(11, 1.0), "v(g1)": np.full(11, 0.5),
             "v(d2)": np.full(11, 0.2), "v(g2)": np.full(11, 0.4)}
    waves["v(g1)"][3] = 1.6
    waves["v(d2)"][6] = 1.5
    waves["v(d2)"][8] = 1.9
    current = np.zeros(11)
    current[6] = 5e-3
    current[8] = 0.5e-3
    waves["@n.m2.nsg13_lv_nmos[ids]"] = current
    devices = [Device("m1", "n", "sg13_lv_nmos", "d1", "g1", "0", "0", 1.0),
               Device("m2", "n", "sg13_lv_nmos", "d2", "g2", "0", "0", 10.0)]
    return waves, devices[::order]


@pytest.mark.parametrize("order", [1, -1])
def test_stress_picks_the_worst_in_either_order(order):
    waves, devices = stress_case(order)
    gate, drain, off = device_stress(waves, devices)
    assert (gate.value, gate.device, gate.terminal) == (pytest.approx(1.6), "m1", "gs")
    assert gate.time == pytest.approx(0.3e-9)
    assert (drain.value, drain.device, drain.time) == (pytest.approx(1.5), "m2", pytest.approx(0.6e-9))
    assert (off.value, off.device, off.time) == (pytest.approx(1.9), "m2", pytest.approx(0.8e-9))


def test_stress_sign_of_gate_drain():
    waves, devices = stress_case(1)
    waves["v(g2)"][2] = -1.4
    gate, _, _ = device_stress(waves, devices[1:])
    assert (gate.value, gate.terminal, gate.time) == (pytest.approx(1.6), "gd", pytest.approx(0.2e-9))


def test_stress_with_missing_node_or_current_fails():
    waves, devices = stress_case(1)
    del waves["v(d1)"]
    with pytest.raises(MeasurementError):
        device_stress(waves, devices)
    waves, devices = stress_case(1)
    del waves["@n.m2.nsg13_lv_nmos[ids]"]
    with pytest.raises(MeasurementError):
        device_stress(waves, devices)
