"""Tests of the testbench figures built on the waveform measurements."""
import numpy as np
import pytest

from measure import MeasurementError
from measure.benches import both_on, pass_codes, rails_settled_at, supply_current

MN1 = "i(@n.xdut.xcore.xoutput.xmn1.nsg13_lv_nmos[ids])"
MP4 = "i(@n.xdut.xcore.xoutput.xmp4.nsg13_lv_pmos[ids])"


def overlap_case(first, second):
    time = np.arange(0, 1000) * 1e-12
    mn1 = np.zeros(time.shape)
    mp4 = np.zeros(time.shape)
    start, length = first
    mn1[start:start + length] = 0.05
    mp4[start:start + length] = -0.05
    start, length = second
    mn1[start:start + length] = 0.05
    mp4[start:start + length] = -0.05
    return {"time": time, MN1: mn1, MP4: mp4}


@pytest.mark.parametrize("first, second", [((100, 30), (500, 200)), ((100, 200), (500, 30))])
def test_both_on_takes_the_longest_overlap_in_either_order(first, second):
    assert both_on(overlap_case(first, second)) == pytest.approx(200e-12)


def test_both_on_needs_both_devices():
    waves = overlap_case((100, 30), (500, 200))
    waves[MP4][500:700] = 0.0
    assert both_on(waves) == pytest.approx(30e-12)


def test_both_on_without_currents_fails():
    waves = overlap_case((100, 30), (500, 200))
    del waves[MN1]
    with pytest.raises(MeasurementError):
        both_on(waves)


def test_rails_ready_waits_for_the_slower_rail():
    time = np.linspace(0, 100e-9, 1001)
    waves = {"time": time, "v(vddh_ip)": 2.4 * time / 100e-9,
             "v(vmid_ip)": 1.2 * np.clip(time / 80e-9, 0, 1)}
    assert rails_settled_at(waves, 2.4, 1.2) == pytest.approx(90e-9, rel=1e-3)
    waves["v(vmid_ip)"] = 1.2 * time / 100e-9
    waves["v(vddh_ip)"] = 2.4 * np.clip(time / 80e-9, 0, 1)
    assert rails_settled_at(waves, 2.4, 1.2) == pytest.approx(90e-9, rel=1e-3)


def test_supply_current_is_what_the_source_delivers():
    waves = {"i(vvddh)": np.array([-0.02, -0.03])}
    assert supply_current(waves, "vvddh") == pytest.approx([0.02, 0.03])
    with pytest.raises(MeasurementError):
        supply_current(waves, "vvmid")


def test_a_failed_group_leaves_its_figures_out():
    from measure.benches import Report
    report = Report()
    with report.group("first"):
        report.figure("kept", 1.5)
    with report.group("second"):
        raise MeasurementError("no edges")
    assert report.missing == ["second"]
    assert report.lines == ["kept = 1.5", "# second: not measured: no edges"]


def core_waves(amplitude=2.0, delay=3e-12, cycles=24):
    period = 1 / 2.4e9
    time = np.linspace(0, cycles * period, cycles * 400 + 1)
    phase = 2 * np.pi * 2.4e9 * time
    gn = 0.6 + 0.6 * np.clip(3 * np.sin(phase), -1, 1)
    gp = 1.8 + 0.6 * np.clip(3 * np.sin(2 * np.pi * 2.4e9 * (time - delay)), -1, 1)
    return {"time": time, "v(load)": amplitude * np.sin(phase + 0.3), "v(gn)": gn, "v(gp)": gp,
            "v(vddh_ip)": np.full(time.shape, 2.4), "v(vmid_ip)": np.full(time.shape, 1.2),
            "i(vvddh)": np.full(time.shape, -0.04), "i(vvmid)": np.full(time.shape, 0.01)}


def figures(report):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in report.lines if " = " in line}


def test_core_power_of_a_known_sine():
    from measure.benches import core_figures
    values = figures(core_figures(core_waves(), 2.4, 1.2))
    # 2 V peak into 50 ohm is 40 mW, 16.02 dBm; VDDH delivers 96 mW and VMID takes 12 mW back
    assert values["pout_mw"] == pytest.approx(40.0, rel=1e-3)
    assert values["pout_dbm"] == pytest.approx(16.021, abs=0.01)
    assert values["pout_drift_db"] == pytest.approx(0.0, abs=1e-3)
    assert values["power_mw"] == pytest.approx(96.0, rel=1e-3)
    assert values["power_vmid_mw"] == pytest.approx(-12.0, rel=1e-3)


def test_core_skew_is_signed_and_per_edge():
    from measure.benches import core_figures
    values = figures(core_figures(core_waves(delay=3e-12), 2.4, 1.2))
    assert values["skew_rise_ps"] == pytest.approx(3.0, abs=0.2)
    assert values["skew_fall_ps"] == pytest.approx(3.0, abs=0.2)
    values = figures(core_figures(core_waves(delay=-5e-12), 2.4, 1.2))
    assert values["skew_rise_ps"] == pytest.approx(-5.0, abs=0.2)


def test_core_needs_the_load_and_enough_cycles():
    from measure.benches import core_figures
    waves = core_waves()
    del waves["v(load)"]
    with pytest.raises(MeasurementError):
        core_figures(waves, 2.4, 1.2)
    with pytest.raises(MeasurementError):
        core_figures(core_waves(cycles=7), 2.4, 1.2)
def retiming_case(high_delay, low_delay):
    """A 2.4 GHz clock, a retimed signal that rises at 1 ns and falls at 2 ns, and two inverted copies."""
    from measure.benches import PERIOD
    time = np.arange(0, 3000) * 1e-12
    clock = np.where((time % PERIOD) < PERIOD / 2, 1.0, 0.0)
    edges = np.arange(0, 3e-9, PERIOD)
    rise_edge, fall_edge = edges[edges > 0.9e-9][0], edges[edges > 1.9e-9][0]
    retimed = np.where((time > rise_edge + 50e-12) & (time < fall_edge + 50e-12), 1.0, 0.0)
    high = np.where((time > rise_edge + high_delay) & (time < fall_edge + high_delay), 0.0, 1.0)
    low = np.where((time > rise_edge + low_delay) & (time < fall_edge + low_delay), 0.0, 1.0)
    return time, clock, retimed, high, low


@pytest.mark.parametrize("high_delay, low_delay", [(150e-12, 180e-12), (180e-12, 150e-12)])
def test_retimed_delays_count_from_the_retiming_edge_in_either_order(high_delay, low_delay):
    from measure.benches import retimed_delays
    time, clock, retimed, high, low = retiming_case(high_delay, low_delay)
    print(f"retimed delays: high {high_delay * 1e12:.0f} ps, low {low_delay * 1e12:.0f} ps")
    delays = retimed_delays(time, (clock, 0.5), (retimed, 0.5), [(high, 0.5), (low, 0.5)])
    assert delays.shape == (2, 2)
    assert delays[:, 0] == pytest.approx([high_delay] * 2, abs=2e-12)
    assert delays[:, 1] == pytest.approx([low_delay] * 2, abs=2e-12)


def test_retimed_delays_need_an_answering_edge():
    from measure.benches import retimed_delays
    time, clock, retimed, high, low = retiming_case(150e-12, 180e-12)
    with pytest.raises(MeasurementError):
        retimed_delays(time, (clock, 0.5), (retimed, 0.5), [(high, 0.5), (np.ones_like(low), 0.5)])
    with pytest.raises(MeasurementError):
        retimed_delays(time, (clock, 0.5), (np.zeros_like(retimed), 0.5), [(high, 0.5), (low, 0.5)])


def test_pass_codes_are_read_by_name_in_either_order(tmp_path):
    path = tmp_path / "trim_passes.txt"
    path.write_text("pass_a_code 18\npass_b_code 13\n")
    assert pass_codes(path) == (18, 13)
    path.write_text("pass_b_code 13\npass_a_code 18\n")
    assert pass_codes(path) == (18, 13)


@pytest.mark.parametrize("text", ["", "pass_a_code 18\n", "pass_a_code 18\npass_b_code x\n",
                                  "pass_a_code 18\npass_b_code 40\n", "pass_a_code 18 pass_b_code 13\n"])
def test_pass_codes_need_both_readable_codes(tmp_path, text):
    path = tmp_path / "trim_passes.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        pass_codes(path)


def test_pass_codes_need_the_file(tmp_path):
    with pytest.raises(MeasurementError):
        pass_codes(tmp_path / "trim_passes.txt")


# A search on a 1 ns CLK rising at 0.25 ns past each whole nanosecond, the code changing 0.35 ns after
# the edges at 5.25, 9.25, ... and TRIM_DONE after the edge at 41.25 ns
SEARCH_TIME = np.arange(0, 44001) * 1e-12
SEARCH_CHANGES = [4e-9 * index + 5.6e-9 for index in range(9)]
SEARCH_DONE = 41.6e-9


def level_steps(edges, first=0.0):
    """A 0/1 waveform that starts at first and toggles at each edge, with 10 ps ramps."""
    value = np.full(SEARCH_TIME.shape, first)
    for edge in sorted(edges):
        ramp = np.clip((SEARCH_TIME - edge) / 10e-12 + 0.5, 0.0, 1.0)
        value = value + (1.0 - 2.0 * value[np.searchsorted(SEARCH_TIME, edge - 20e-12)]) * ramp
    return value


def search_clock():
    return np.where((SEARCH_TIME - 0.25e-9) % 1e-9 < 0.5e-9, 1.0, 0.0)


def test_decision_margin_runs_from_the_last_detector_edge_to_the_sample():
    from measure.benches import decision_timing
    # pd_a settles 0.4 ns and 1.0 ns before the samples at 7.25 and 11.25 ns, and changes 0.3 ns after
    # the one at 19.25 ns; pd_b settles 0.8 and 1.2 ns before those at 23.25 and 31.25 ns
    pd_a = level_steps([6.85e-9, 10.25e-9, 19.55e-9])
    pd_b = level_steps([22.45e-9, 30.05e-9])
    late, margin, toggling = decision_timing(SEARCH_TIME, search_clock(), [pd_a, pd_b], SEARCH_CHANGES,
                                             SEARCH_DONE, 0.5)
    print(f"late decisions {late}, margin {margin * 1e9:.3f} ns")
    assert late == 1
    assert margin == pytest.approx(-0.3e-9, abs=2e-12)


@pytest.mark.parametrize("edges, expected", [([6.85e-9, 10.75e-9], 0.4e-9), ([6.35e-9, 11.05e-9], 0.2e-9)])
def test_decision_margin_is_the_least_in_either_order(edges, expected):
    from measure.benches import decision_timing
    pd_b = level_steps([])
    late, margin, toggling = decision_timing(SEARCH_TIME, search_clock(), [level_steps(edges), pd_b], SEARCH_CHANGES,
                                   SEARCH_DONE, 0.5)
    assert late == 0
    assert margin == pytest.approx(expected, abs=2e-12)


def test_a_detector_on_the_other_pass_counts_for_nothing():
    from measure.benches import decision_timing
    # pd_b changes after pass A's sample at 19.25 ns, and pd_a after pass B's at 31.25 ns
    pd_a = level_steps([6.85e-9, 31.55e-9])
    pd_b = level_steps([19.55e-9, 22.45e-9])
    late, margin, toggling = decision_timing(SEARCH_TIME, search_clock(), [pd_a, pd_b], SEARCH_CHANGES,
                                             SEARCH_DONE, 0.5)
    assert late == 0
    assert margin == pytest.approx(0.4e-9, abs=2e-12)


def test_code_changes_merge_bits_that_move_together():
    from measure.benches import code_changes
    bit0 = level_steps([5.6e-9, 9.6e-9])
    bit1 = level_steps([5.65e-9, 13.6e-9])
    changes = code_changes(SEARCH_TIME, [bit0, bit1], 0.5, 1e-9, 12e-9)
    assert changes == pytest.approx([5.6e-9, 9.6e-9], abs=2e-12)


def test_decision_timing_needs_every_decision_and_a_readable_detector():
    from measure.benches import decision_timing
    pd_a = level_steps([6.85e-9])
    pd_b = level_steps([22.45e-9])
    with pytest.raises(MeasurementError):
        decision_timing(SEARCH_TIME, search_clock(), [pd_a, pd_b], SEARCH_CHANGES[:-1], SEARCH_DONE, 0.5)
    with pytest.raises(MeasurementError):
        decision_timing(SEARCH_TIME, search_clock(), [pd_a, pd_b], SEARCH_CHANGES[::-1], SEARCH_DONE, 0.5)
    with pytest.raises(MeasurementError):
        decision_timing(SEARCH_TIME, search_clock(), [level_steps([]), level_steps([])], SEARCH_CHANGES,
                        SEARCH_DONE, 0.5)
    garbled = pd_a.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasurementError):
        decision_timing(SEARCH_TIME, search_clock(), [garbled, pd_b], SEARCH_CHANGES, SEARCH_DONE, 0.5)
    with pytest.raises(MeasurementError):
        decision_timing(SEARCH_TIME, np.zeros_like(SEARCH_TIME), [pd_a, pd_b], SEARCH_CHANGES, SEARCH_DONE, 0.5)


def test_a_toggle_after_the_sample_that_returns_counts_for_nothing():
    from measure.benches import decision_timing
    # pd_a settles 0.6 ns before the sample at 7.25 ns, then toggles twice before the code changes at 9.6 ns
    pd_a = level_steps([6.65e-9, 8.05e-9, 8.45e-9])
    late, margin, toggling = decision_timing(SEARCH_TIME, search_clock(), [pd_a, level_steps([])], SEARCH_CHANGES,
                                   SEARCH_DONE, 0.5)
    assert late == 0
    assert margin == pytest.approx(0.6e-9, abs=2e-12)


def test_a_detector_toggling_into_the_next_change_sits_on_its_threshold():
    from measure.benches import decision_timing
    # pd_a toggles every 0.4 ns from 7.4 ns to 9.4 ns, past the sample at 7.25 ns and into the change at
    # 9.6 ns; the same toggles ending 1 ns before the change make a late decision
    toggles = [7.4e-9 + 0.4e-9 * index for index in range(6)]
    late, margin, toggling = decision_timing(SEARCH_TIME, search_clock(), [level_steps([6.85e-9] + toggles),
                                             level_steps([22.45e-9])], SEARCH_CHANGES, SEARCH_DONE, 0.5)
    assert (late, toggling) == (0, 1)
    assert margin == pytest.approx(0.8e-9, abs=2e-12)
    late, margin, toggling = decision_timing(SEARCH_TIME, search_clock(), [level_steps([6.85e-9] + toggles[:3]),
                                             level_steps([22.45e-9])], SEARCH_CHANGES, SEARCH_DONE, 0.5)
    assert (late, toggling) == (1, 0)
    assert margin == pytest.approx(-0.15e-9, abs=2e-12)


def test_a_detector_glitching_through_its_sample_sits_on_its_threshold():
    from measure.benches import decision_timing
    # pd_a settles at 6.85 ns, then leaves its level from 7.15 to 7.33 ns, across the sample at 7.25 ns;
    # the same two edges 0.3 ns apart, from 7.15 to 7.45 ns, make a late decision
    pd_b = level_steps([22.45e-9])
    late, margin, toggling = decision_timing(SEARCH_TIME, search_clock(), [level_steps([6.85e-9, 7.15e-9, 7.33e-9]),
                                             pd_b], SEARCH_CHANGES, SEARCH_DONE, 0.5)
    assert (late, toggling) == (0, 1)
    assert margin == pytest.approx(0.8e-9, abs=2e-12)
    late, margin, toggling = decision_timing(SEARCH_TIME, search_clock(), [level_steps([6.85e-9, 7.15e-9, 7.45e-9]),
                                             pd_b], SEARCH_CHANGES, SEARCH_DONE, 0.5)
    assert (late, toggling) == (1, 0)
    assert margin == pytest.approx(-0.2e-9, abs=2e-12)
