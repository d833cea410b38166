"""Tests of the core testbench's rail excursions, gate edges, saves and drain-stress attempts."""
import re
from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError
from measure.attempts import best, read_result
from measure.benches import CORE_PORTS, core_domains
from measure.netlist import device_list
from measure.saves import save_lines
from measure.signal import edge_times
from measure.stress import rail_excursions, worst_excursion

ROOT = Path(__file__).resolve().parent.parent


def rails_case():
    time = np.linspace(0, 1e-9, 11)
    vmid = np.full(11, 1.2)
    vmid[4] = 1.25
    gn = np.full(11, 0.6)
    gn[4] = 1.28
    gn[7] = -0.05
    gp = np.full(11, 1.8)
    gp[2] = 1.17
    return {"time": time, "v(vmid_ip)": vmid, "v(vddh_ip)": np.full(11, 2.4), "v(gn)": gn, "v(gp)": gp}


def test_excursions_are_taken_against_the_rails_own_waveforms():
    gn, gp = rail_excursions(rails_case(), {"gn": ("0", "vmid_ip"), "gp": ("vmid_ip", "vddh_ip")})
    assert (gn.above, gn.above_time) == (pytest.approx(0.03), pytest.approx(0.4e-9))
    assert (gn.below, gn.below_time) == (pytest.approx(0.05), pytest.approx(0.7e-9))
    assert gp.below == pytest.approx(0.03)
    assert gp.above == pytest.approx(-0.6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_excursion_in_either_order(order):
    domains = [("gn", ("0", "vmid_ip")), ("gp", ("vmid_ip", "vddh_ip"))][::order]
    worst = worst_excursion(rail_excursions(rails_case(), dict(domains)))
    assert (worst.node, worst.worst) == ("gn", pytest.approx(0.05))


def test_excursion_of_a_missing_node_fails():
    with pytest.raises(MeasurementError):
        rail_excursions(rails_case(), {"gx": ("0", "vmid_ip")})
    with pytest.raises(MeasurementError):
        worst_excursion([])


def test_every_inner_core_node_has_a_domain():
    devices = device_list([ROOT / "circuits" / "core.sp"], "core", "xcore", CORE_PORTS)
    domains = core_domains(devices)
    assert domains["xcore.y"] == ("0", "vmid_ip")
    assert domains["xcore.xfinal_high.n3"] == ("vmid_ip", "vddh_ip")
    assert domains["out"] == ("0", "vddh_ip")


def test_core_deck_saves_every_inner_node_and_current():
    devices = device_list([ROOT / "circuits" / "core.sp"], "core", "xcore", CORE_PORTS)
    wanted = {line.split(None, 1)[1] for line in save_lines(devices)}
    deck = (ROOT / "benches" / "core.sp").read_text().lower()
    saved = set(re.findall(r"^\s*save\s+(\S+)", deck, re.MULTILINE))
    saved |= {item for line in re.findall(r"^\.save\s+(.*)$", deck, re.MULTILINE) for item in line.split()}
    assert wanted <= saved, sorted(wanted - saved)


def ramp(rise, fall, period=400e-12, cycles=4, low=0.0, high=1.0):
    time = np.arange(0, cycles * period, 0.5e-12)
    phase = np.mod(time, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - period / 2) / fall, 0, 1)
    return time, low + (high - low) * np.where(phase < period / 2, up, 1 - down)


def test_edge_times_of_known_ramps():
    time, value = ramp(50e-12, 25e-12, low=1.2, high=2.4)
    rise, fall = edge_times(time, value, 1.2, 2.4, 0, time[-1])
    assert rise == pytest.approx(30e-12, rel=0.02)
    assert fall == pytest.approx(15e-12, rel=0.02)


def test_edge_times_without_full_edges_fail():
    time, value = ramp(50e-12, 25e-12)
    with pytest.raises(MeasurementError):
        edge_times(time, 0.5 * value, 0.0, 1.0, 0, time[-1])
    with pytest.raises(MeasurementError):
        edge_times(time, value, 1.0, 0.0, 0, time[-1])


LOG = """pout_dbm = 11.7
efficiency_pct = 28.5
skew_rise_ps = -1.0
skew_fall_ps = 2.5
drain_stress_v = 1.853
drain_stress_settled_v = 1.75
# drain stress worst: xcore.xoutput.xmn2 vds 1.8528 V at 0.9583 ns
"""


def test_attempt_log_reads_figures_and_worst_device():
    figures, worst = read_result(LOG)
    assert figures["skew_fall_ps"] == pytest.approx(2.5)
    assert worst == ("xcore.xoutput.xmn2", pytest.approx(1.8528), pytest.approx(0.9583))


def test_attempt_log_missing_or_garbled_fails():
    with pytest.raises(MeasurementError):
        read_result(LOG.replace("# drain stress worst", "# gate stress worst"))
    with pytest.raises(MeasurementError):
        read_result(LOG.replace("pout_dbm = 11.7\n", ""))
    with pytest.raises(MeasurementError):
        read_result(LOG.replace("11.7", "eleven"))
    with pytest.raises(MeasurementError):
        read_result(LOG.replace("1.853", "1.653"))


@pytest.mark.parametrize("order", [1, -1])
def test_best_attempt_is_judged_at_its_worst_corner(order):
    results = [((2, "tt", "1p", "0"), {"drain_stress_settled_v": 1.2}, ("mn2", 1.5, 1.0)),
               ((2, "fast_cold", "1p", "0"), {"drain_stress_settled_v": 1.3}, ("mp3", 1.9, 1.0)),
               ((2, "tt", "3p", "0"), {"drain_stress_settled_v": 1.6}, ("mn2", 1.7, 1.0)),
               ((2, "fast_cold", "3p", "0"), {"drain_stress_settled_v": 1.4}, ("mn2", 1.8, 1.0))][::order]
    (_, corner, cs, _), _, (device, value, _) = best(results)
    assert (corner, cs, device, value) == ("fast_cold", "3p", "mn2", 1.8)
    (_, corner, cs, _), figures, _ = best(results, settled=True)
    assert (corner, cs, figures["drain_stress_settled_v"]) == ("fast_cold", "1p", 1.3)
    with pytest.raises(MeasurementError):
        best([])
