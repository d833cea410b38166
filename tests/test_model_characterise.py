"""Tests of the model characterisation's measurements and files."""
import math

import numpy as np
import pytest

from measure import MeasurementError
from model import characterise, decks

PERIOD = 416.667e-12
VDD, VMID = 2.4, 1.2
STEP = 0.25e-12


def waveform(time, edges, low, high, durations):
    """Trapezoid wave from (mid-swing time, direction) edges; durations gives each direction's 0 to 100% time."""
    points_t, points_v = [time[0]], [low if edges[0][1] > 0 else high]
    for moment, direction in edges:
        duration = durations[direction]
        start, end = (low, high) if direction > 0 else (high, low)
        points_t += [moment - duration / 2, moment + duration / 2]
        points_v += [start, end]
    points_t.append(time[-1])
    points_v.append(points_v[-1])
    return np.interp(time, points_t, points_v)


def shifted(edges, rise_delay, fall_delay, invert):
    """Edges of a stage: each input edge delayed by the delay of the output edge it makes."""
    result = []
    for moment, direction in edges:
        out = -direction if invert else direction
        result.append((moment + (rise_delay if out > 0 else fall_delay), out))
    return result


PATH_STAGES = {
    # node: (input node, output rising delay, output falling delay, inverting, high domain)
    "buffered": ("rfin", 70e-12, 70e-12, False, False),
    "delay_out": ("buffered", 110e-12, 112e-12, True, False),
    "rx_low_out": ("delay_out", 40e-12, 40e-12, True, False),
    "car_low": ("rx_low_out", 80e-12, 80e-12, False, False),
    "gn": ("car_low", 190e-12, 193e-12, True, False),
    "fixed_out": ("buffered", 100e-12, 100e-12, True, False),
    "rx_high_out": ("fixed_out", 50e-12, 50e-12, True, True),
    "car_high": ("rx_high_out", 90e-12, 90e-12, False, True),
    "gp": ("car_high", 185e-12, 200e-12, True, True),
}
# Gate edges, 0 to 100%: 20 to 80% is 0.6 of each
GATE_EDGES = {"gn": {1: 30e-12, -1: 40e-12}, "gp": {1: 35e-12, -1: 45e-12}}


def path_case(stop=6e-9, late_gp_before=0.0, late_gn_before=0.0, drift_from=4.7e-9):
    time = np.arange(0, stop, STEP)
    edges = {"rfin": []}
    for cycle in range(int(stop / PERIOD) + 1):
        start = 0.15e-9 + cycle * PERIOD
        edges["rfin"] += [(start, 1), (start + PERIOD / 2, -1)]
    for node, (source, rise, fall, invert, _) in PATH_STAGES.items():
        edges[node] = shifted(edges[source], rise, fall, invert)
    # An earlier, unsettled stretch moves the gate edges before drift_from
    edges["gp"] = [(moment + (late_gp_before if moment < drift_from else 0.0), direction)
                   for moment, direction in edges["gp"]]
    edges["gn"] = [(moment + (late_gn_before if moment < drift_from else 0.0), direction)
                   for moment, direction in edges["gn"]]
    waves = {"time": time}
    for node, node_edges in edges.items():
        high_domain = node in PATH_STAGES and PATH_STAGES[node][4]
        low, high = (VMID, VDD) if high_domain else (0.0, VMID)
        durations = GATE_EDGES.get(node, {1: 20e-12, -1: 20e-12})
        waves[f"v({node})"] = waveform(time, node_edges, low, high, durations)
    # ngspice gives a delivering source a negative current
    waves["i(vvddh)"] = np.full(time.size, -2e-3)
    waves["i(vvmid)"] = np.full(time.size, 1e-3)
    waves["i(vvddh_core)"] = np.full(time.size, -20e-3)
    waves["i(vvmid_core)"] = np.full(time.size, -5e-3)
    return waves


def test_path_delays_edges_and_power_known_answer():
    result = characterise.path_figures(path_case(), VDD, VMID)
    assert result["gn_rise_delay_ps"] == pytest.approx(490, abs=0.05)
    assert result["gn_fall_delay_ps"] == pytest.approx(495, abs=0.05)
    assert result["gp_rise_delay_ps"] == pytest.approx(495, abs=0.05)
    assert result["gp_fall_delay_ps"] == pytest.approx(510, abs=0.05)
    assert result["car_to_gn_ps"] == pytest.approx(193, abs=0.05)
    assert result["path_line_rise_ps"] == pytest.approx(110, abs=0.05)
    assert result["path_line_fall_ps"] == pytest.approx(112, abs=0.05)
    assert result["gn_rise_time_ps"] == pytest.approx(18, abs=0.05)
    assert result["gn_fall_time_ps"] == pytest.approx(24, abs=0.05)
    assert result["gp_rise_time_ps"] == pytest.approx(21, abs=0.05)
    assert result["gp_fall_time_ps"] == pytest.approx(27, abs=0.05)
    # VDDH delivers 2 mA, VMID takes 1 mA back: the paths dissipate 4.8 - 1.2 mW
    assert result["p_paths_vddh_mw"] == pytest.approx(4.8)
    assert result["p_paths_vmid_mw"] == pytest.approx(-1.2)
    assert result["p_paths_mw"] == pytest.approx(3.6)
    assert result["p_core_vddh_mw"] == pytest.approx(48.0)
    assert result["path_drift_ps"] == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("late_gp, late_gn", [(3e-12, 1e-12), (1e-12, 3e-12)])
def test_path_drift_takes_the_larger_change_in_either_order(late_gp, late_gn):
    result = characterise.path_figures(path_case(late_gp_before=late_gp, late_gn_before=late_gn), VDD, VMID)
    assert result["path_drift_ps"] == pytest.approx(3, abs=0.05)
    assert result["gp_rise_delay_ps"] == pytest.approx(495, abs=0.05)


def test_path_without_a_gate_or_with_too_few_cycles_fails():
    waves = path_case()
    del waves["v(gp)"]
    with pytest.raises(MeasurementError):
        characterise.path_figures(waves, VDD, VMID)
    with pytest.raises(MeasurementError):
        characterise.path_figures(path_case(stop=1.5e-9), VDD, VMID)


def test_path_with_a_stuck_gate_fails():
    waves = path_case()
    waves["v(gn)"] = np.full(waves["time"].size, VMID)
    with pytest.raises(MeasurementError):
        characterise.path_figures(waves, VDD, VMID)


def line_case(codes=3):
    schedule = decks.code_schedule(codes, 2)
    stop = (schedule[-1] + 2 * decks.PERIOD_PS) * 1e-12
    time = np.arange(0, stop, STEP)
    buffered, line = [], []
    for cycle in range(int(stop / PERIOD)):
        start = decks.CARRIER_START_PS * 1e-12 + cycle * PERIOD
        for moment, direction in ((start + 119e-12, 1), (start + 327e-12, -1)):
            code = max([index for index, begin in enumerate(schedule) if begin * 1e-12 - 300e-12 < moment] or [0])
            delay = (85e-12 + 2.5e-12 * code) if direction > 0 else (80e-12 + 2e-12 * code)
            buffered.append((moment, direction))
            line.append((moment + delay, -direction))
    durations = {1: 20e-12, -1: 20e-12}
    return schedule, {"time": time, "v(buffered)": waveform(time, buffered, 0, VMID, durations),
                      "v(delay_out)": waveform(time, line, 0, VMID, durations)}


def test_line_delays_known_answer():
    schedule, waves = line_case()
    result = characterise.line_figures(waves, VMID, schedule)
    assert sorted(result) == sorted(f"line_{edge}_{code:02d}_ps" for edge in ("rise", "fall") for code in range(3))
    for code in range(3):
        # delay_out rises after buffered falls
        assert result[f"line_rise_{code:02d}_ps"] == pytest.approx(80 + 2 * code, abs=0.05)
        assert result[f"line_fall_{code:02d}_ps"] == pytest.approx(85 + 2.5 * code, abs=0.05)


def test_line_past_the_run_fails():
    schedule, waves = line_case()
    with pytest.raises(MeasurementError):
        characterise.line_figures(waves, VMID, schedule + [schedule[-1] + 2 * decks.PERIOD_PS])


def charge_waves(cout=1.3e-12, pad=0.1e-12, settled=True):
    time = np.arange(0, 400e-12, 0.5e-12)
    volts = np.interp(time, [0, 50e-12, 250e-12, 400e-12], [0, 0, VDD, VDD])
    slope = np.gradient(volts, time)
    waves = {"time": time, "v(out_off)": volts, "v(pad)": volts,
             "i(vout_off)": -cout * slope, "i(vpad)": -pad * slope}
    if not settled:
        waves["i(vout_off)"] = waves["i(vout_off)"] - 1e-3
    return waves


STACK_CURRENTS = {"ron_current_n": -0.0147, "ron_current_p": 0.0072, "full_current_n": -0.101, "full_current_p": 0.064}


def test_stack_known_answer():
    result = characterise.stack_figures(STACK_CURRENTS, charge_waves(), VDD)
    assert result["ron_n_ohm"] == pytest.approx(0.05 / 0.0147)
    assert result["ron_p_ohm"] == pytest.approx(0.05 / 0.0072)
    assert result["i_full_n_ma"] == pytest.approx(101)
    assert result["i_full_p_ma"] == pytest.approx(64)
    assert result["cout_pf"] == pytest.approx(1.3, rel=1e-3)
    assert result["pad_pf"] == pytest.approx(0.1, rel=1e-3)


@pytest.mark.parametrize("name", sorted(STACK_CURRENTS))
def test_stack_current_the_wrong_way_fails(name):
    currents = dict(STACK_CURRENTS)
    currents[name] = -currents[name]
    with pytest.raises(MeasurementError):
        characterise.stack_figures(currents, charge_waves(), VDD)


def test_unsettled_or_missing_charge_fails():
    with pytest.raises(MeasurementError):
        characterise.stack_figures(STACK_CURRENTS, charge_waves(settled=False), VDD)
    waves = charge_waves()
    del waves["i(vpad)"]
    with pytest.raises(MeasurementError):
        characterise.stack_figures(STACK_CURRENTS, waves, VDD)
    with pytest.raises(MeasurementError):
        characterise.stack_figures(STACK_CURRENTS, charge_waves(), 2.52)


# Enable run: retiming clock rises, latch carrier edges (falling first) and the clear, in s
CLOCK_RISES = (1.0e-9, 2.2e-9, 3.3e-9, 4.6e-9, 5.8e-9)
LATCH_EDGES = (1.5e-9, 4.1e-9, 5.1e-9, 6.6e-9)
CLEAR_AT = 8.7e-9
# Clock edge to shifter output for a rising and a falling en_r, and each latch's delays
SHIFT = {"high": (160e-12, 175e-12), "low": (150e-12, 170e-12)}
LATCH = {"low": {"open_rise": 150e-12, "open_fall": 140e-12, "d_rise": 205e-12, "d_fall": 155e-12},
         "high": {"open_rise": 176e-12, "open_fall": 171e-12, "d_rise": 261e-12, "d_fall": 225e-12}}
CLEAR = {"low": 396e-12, "high": 257e-12}
GATE = {"low": 217e-12, "high": 512e-12}


def latch_output(inputs, carrier, delays):
    """Output edges of a latch open while its carrier is low, for (time, direction) edges of its inverted input."""
    output = []
    for moment, direction in inputs:
        edge = "rise" if direction < 0 else "fall"
        before = [level for change, level in carrier if change < moment]
        if before and before[-1] < 0:
            output.append((moment + delays[f"d_{edge}"], -direction))
        else:
            opening = min(change for change, level in carrier if level < 0 and change > moment)
            output.append((opening + delays[f"open_{edge}"], -direction))
    return output


def enable_case(clock_rises=CLOCK_RISES, latch_edges=LATCH_EDGES, clear_at=CLEAR_AT):
    time = np.arange(0, 11.5e-9, STEP)
    durations = {1: 20e-12, -1: 20e-12}
    clock = [edge for rise in clock_rises for edge in ((rise, 1), (rise + 0.2e-9, -1))] + [(6.5e-9, 1)]
    retimed = [(rise + 100e-12, 1 if index % 2 == 0 else -1) for index, rise in enumerate(clock_rises)]
    carrier = [(moment, -1 if index % 2 == 0 else 1) for index, moment in enumerate(latch_edges)]
    en = [(moment, 1 if index % 2 == 0 else -1) for index, moment in enumerate((0.3e-9, 1.8e-9, 2.9e-9, 4.2e-9,
                                                                                 5.4e-9, 6.7e-9))]
    waves = {"time": time,
             "v(retime_clock)": waveform(time, clock, 0, VMID, durations),
             # The clear also takes en_r down, with no clock edge before it
             "v(en_r)": waveform(time, retimed + [(clear_at + 180e-12, -1)], 0, VMID, durations),
             "v(en)": waveform(time, en, 0, VMID, durations),
             "v(en_late)": waveform(time, [(0.55e-9, 1), (clear_at, -1)], 0, VMID, durations)}
    for side, gate, low, high in (("low", "gn", 0.0, VMID), ("high", "gp", VMID, VDD)):
        rise, fall = SHIFT[side]
        inputs = [(clock_rise + (rise if direction > 0 else fall), -direction)
                  for clock_rise, (_, direction) in zip(clock_rises, retimed)]
        cleared = clear_at + CLEAR[side]
        waves[f"v(en_{side[0]}_n)"] = waveform(time, inputs, low, high, durations)
        waves[f"v(car_{side})"] = waveform(time, carrier, low, high, durations)
        waves[f"v(en_{side[0]}q)"] = waveform(time, latch_output(inputs, carrier, LATCH[side]) + [(cleared, -1)],
                                              low, high, durations)
        waves[f"v({gate})"] = waveform(time, [(cleared + GATE[side], 1)], low, high, durations)
    return waves


def test_enable_delays_known_answer():
    result = characterise.enable_figures(enable_case(), VDD, VMID)
    # Three rising and two falling retimed edges, each answered by its shifter's own delay
    assert result["shift_high_rise_ps"] == pytest.approx(160, abs=0.5)
    assert result["shift_high_fall_ps"] == pytest.approx(175, abs=0.5)
    assert result["shift_low_rise_ps"] == pytest.approx(150, abs=0.5)
    assert result["shift_low_fall_ps"] == pytest.approx(170, abs=0.5)
    assert result["shift_high_ps"] == pytest.approx((3 * 160 + 2 * 175) / 5, abs=0.5)
    assert result["shift_low_ps"] == pytest.approx((3 * 150 + 2 * 170) / 5, abs=0.5)
    for side in ("low", "high"):
        for key, value in LATCH[side].items():
            assert result[f"latch_{side}_{key}_ps"] == pytest.approx(value * 1e12, abs=0.5)
        assert result[f"clear_{side}_ps"] == pytest.approx(CLEAR[side] * 1e12, abs=0.5)
    assert result["enable_to_gn_ps"] == pytest.approx(217, abs=0.5)
    assert result["enable_to_gp_ps"] == pytest.approx(512, abs=0.5)
    assert result["release_delay_ps"] == pytest.approx(2000, abs=0.5)


def test_enable_with_an_extra_retimed_edge_fails():
    with pytest.raises(MeasurementError):
        characterise.enable_figures(enable_case(CLOCK_RISES + (6.2e-9,)), VDD, VMID)


def test_enable_without_an_opening_after_an_input_fails():
    # Carriers open from 1.5 to 6.6 ns: the second fall passes from its input, so no fall waits for an opening
    with pytest.raises(MeasurementError, match="open_fall"):
        characterise.enable_figures(enable_case(latch_edges=(1.5e-9, 6.6e-9)), VDD, VMID)


def test_latch_output_after_a_closing_edge_fails():
    time = np.arange(0, 2e-9, STEP)
    durations = {1: 20e-12, -1: 20e-12}
    d_n = waveform(time, [(0.6e-9, -1)], 0, VMID, durations)
    carrier = waveform(time, [(0.5e-9, -1), (0.7e-9, 1)], 0, VMID, durations)
    q = waveform(time, [(0.8e-9, 1)], 0, VMID, durations)
    with pytest.raises(MeasurementError, match="closing edge"):
        characterise.latch_delays(time, d_n, q, carrier, VMID / 2, 2e-9)


def test_enable_with_a_latch_output_low_at_the_clear_fails():
    # en_late falls before the third rise has reached the latch outputs
    with pytest.raises(MeasurementError, match="already low"):
        characterise.enable_figures(enable_case(clear_at=6.0e-9), VDD, VMID)


def test_enable_with_two_clears_fails():
    waves = enable_case()
    waves["v(en_late)"] = waveform(waves["time"], [(0.55e-9, 1), (7.0e-9, -1), (7.5e-9, 1), (CLEAR_AT, -1)], 0,
                                   VMID, {1: 20e-12, -1: 20e-12})
    with pytest.raises(MeasurementError, match="falls 2 times"):
        characterise.enable_figures(waves, VDD, VMID)


def open_case(vmid_current):
    time = np.arange(0, 5e-9, 1e-12)
    return {"time": time, "v(vddh_ip)": np.full(time.size, VDD), "v(vmid_ip)": np.full(time.size, VMID),
            "i(vvddh)": np.full(time.size, -20e-3), "i(vvmid)": np.full(time.size, vmid_current)}


def test_open_core_power_counts_a_returning_vmid():
    result = characterise.open_power(open_case(4e-3))
    assert result["p_core_open_mw"] == pytest.approx(48 - 4.8)
    assert result["p_core_open_vmid_mw"] == pytest.approx(-4.8)
    assert result["p_core_open_drift_mw"] == pytest.approx(0, abs=1e-9)
    assert characterise.open_power(open_case(-4e-3))["p_core_open_mw"] == pytest.approx(48 + 4.8)


def test_figures_from_a_log():
    text = "Doing analysis\nron_current_n = -0.0147\nfull_current_n = 1e-3\nother = x\n"
    assert characterise.figures(text, ["ron_current_n", "full_current_n"]) == {"ron_current_n": -0.0147,
                                                                              "full_current_n": 0.001}


@pytest.mark.parametrize("text", ["ron_current_n = \n", "ron_current_n = abc\n", "ron_current_n = nan\n", "\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(MeasurementError):
        characterise.figures(text, ["ron_current_n"])


def test_log_errors():
    assert characterise.log_errors("Circuit: x\nNote: fine\nron = 3\n") == []
    assert characterise.log_errors("Error: unknown subckt: xclear\n") == ["Error: unknown subckt: xclear"]
    assert characterise.log_errors("doAnalyses: TRAN:  Timestep too small; time = 1e-9") != []


def test_parameter_file_holds_every_key_in_order(tmp_path):
    values = {name: float(index) for index, name in enumerate(characterise.PARAMETERS)}
    path = tmp_path / "model.params"
    characterise.write_parameters(path, values)
    lines = [line for line in path.read_text().split("\n") if line and not line.startswith("#")]
    assert [line.split()[0] for line in lines] == characterise.PARAMETERS
    assert "line_fall_31_ps" in characterise.PARAMETERS and "pad_pf" in characterise.PARAMETERS
    assert [float(line.split()[1]) for line in lines] == [float(index) for index in range(len(lines))]


@pytest.mark.parametrize("change", ["missing", "nan"])
def test_parameter_file_refuses_a_missing_or_unusable_value(tmp_path, change):
    values = {name: 1.0 for name in characterise.PARAMETERS}
    if change == "missing":
        del values["cout_pf"]
    else:
        values["cout_pf"] = math.nan
    with pytest.raises(MeasurementError):
        characterise.write_parameters(tmp_path / "model.params", values)


def test_model_power():
    assert characterise.model_power("model: loaded x\npout_dbm = 11.3032\npower_mw = 57.6\n") == 11.3032
    for text in ("power_mw = 57.6\n", "pout_dbm = 11.3\npout_dbm = 11.4\n", "pout_dbm = -\n"):
        with pytest.raises(MeasurementError):
            characterise.model_power(text)


def test_code_schedule_steps_every_bit_in_order():
    sources = decks.code_sources(4, 2)
    starts = decks.code_schedule(4, 2)
    assert starts[1] - starts[0] == pytest.approx(2 * decks.PERIOD_PS)
    # Bit 0 turns on for code 1 and off for code 2, each change LINE_CODE_LEAD_PS ahead of its code
    change = starts[1] - decks.LINE_CODE_LEAD_PS
    assert f"{change:.3f}p {{vmid}} {change + decks.CODE_EDGE_PS:.3f}p 0" in sources.split("\n")[0]
    assert "vcode1 code1_inverted 0 pwl(0 {vmid} " in sources


@pytest.mark.parametrize("flat_edge", ["rise", "fall"])
def test_line_summary_finds_a_falling_step_on_either_edge(flat_edge):
    values = {}
    for edge in ("rise", "fall"):
        for code in range(4):
            values[f"line_{edge}_{code:02d}_ps"] = 80.0 + (2.0 if edge == "rise" else 1.5) * code
    values[f"line_{flat_edge}_03_ps"] = values[f"line_{flat_edge}_02_ps"] - 0.25
    summary = characterise.line_summary(values, codes=4)
    assert summary["line_smallest_step_ps"] == pytest.approx(-0.25)
    assert summary["line_lsb_rise_ps"] == pytest.approx(2.0)
    assert summary["line_lsb_fall_ps"] == pytest.approx(1.5)
    assert summary["line_range_rise_ps"] == pytest.approx(3.75 if flat_edge == "rise" else 6.0)


def test_line_summary_of_a_short_table_fails():
    with pytest.raises(KeyError):
        characterise.line_summary({"line_rise_00_ps": 80.0}, codes=2)


def test_derived_deck_drops_its_own_cells_and_needs_each_replacement(tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text("Title\n.include benches/harness.inc\n.include circuits/core.sp\nxload out load 0 bench_load\n.end\n")
    text = decks.derived(source, "test", "/run/header.spice", "/run/cells.spice", tmp_path,
                         replace=(("xload out load 0 bench_load", "xpad out bondpad"),))
    assert ".include /run/header.spice\n.include /run/cells.spice\n" in text
    assert "circuits/core.sp" not in text and "xpad out bondpad" in text and "Title" not in text
    with pytest.raises(decks.DeckError):
        decks.derived(source, "test", "h", "n", tmp_path, replace=(("xload out other", "x"),))


def test_core_decks_come_from_the_core_testbench():
    root = characterise.ROOT
    assert "xload out load 0 bench_load cs={cs}" in decks.core("h", "n", root)
    open_core = decks.core_open("h", "n", root)
    assert "bench_load" not in open_core and "xcpad out 0 cparasitic c=100f" in open_core
    assert "write core_open.raw" in open_core
