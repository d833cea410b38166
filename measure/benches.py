"""Figures of the system, mode, startup, core and level shifter testbenches, printed as name = value."""
import argparse
import os
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from . import MeasurementError
from .netlist import device_list
from .rawfile import read_raw, vector
from .saves import save_lines
from .signal import (all_crossings, check_time, crossings, cycle_amplitudes, dbm, edge_times, fundamental_power,
                     mean_power, settle_cycles, skew)
from .stress import device_stress, rail_excursions, saved_current, worst_excursion

FREQUENCY = 2.4e9
PERIOD = 1.0 / FREQUENCY
LOAD_OHMS = 50.0
SETTLED_CYCLES = 12
# Cycles before the search starts over which skew before trim is averaged
BEFORE_CYCLES = 6
# Nodes on the ports of xdut in every deck; CODE_LOAD and CODE_IN are tied low.
TOP_PORTS = ("vddh_ip vmid_ip 0 rfin en mode clk rst_n trim_start 0 0 0 0 0 0 "
             "code4 code3 code2 code1 code0 trim_done trim_range out").split()
STACK_AMPS = 100e-6
MODE1_OUT_VOLTS = 0.05
# Self-biased nodes, held to 10 mV of their final cycle means after start-up
SELF_BIASED = ("xdut.xrx_low.x", "xdut.xrx_high.x",
               "xdut.xtap_n.sense", "xdut.xtap_n.bias", "xdut.xtap_p.sense", "xdut.xtap_p.bias")
BIAS_VOLTS = 0.010
# Judge an off state from 4.5 ns after EN falls, past the longest release delay
OFF_DELAY = 4.5e-9
# Whole cycles at the end of the core run, and as many before them for the drift
CORE_CYCLES = 4
# Ports of xcore in the core testbench
CORE_PORTS = "car_low en_low en_late mode car_high en_high gn gp out vddh_ip vmid_ip 0".split()
LOW_RAILS = ("0", "vmid_ip")
HIGH_RAILS = ("vmid_ip", "vddh_ip")
CORE_PORT_RAILS = {"gn": LOW_RAILS, "gp": HIGH_RAILS, "out": ("0", "vddh_ip")}
LOW_BLOCKS = ("xcore.y", "xcore.xgate_nor.", "xcore.xfinal_low.", "xcore.xoutput.midn")
HIGH_BLOCKS = ("xcore.z", "xcore.xgate_nand.", "xcore.xfinal_high.", "xcore.xoutput.midp")
# Shortest off window with the carrier stopped
STOPPED_WINDOW = 0.5e-9


class Report:
    """Figures in the order they are printed.

    A group of figures that can't be measured prints a note instead, so its rows get no value and fail
    while the other groups still report.
    """

    def __init__(self):
        self.lines = []
        self.missing = []

    @contextmanager
    def group(self, name):
        try:
            yield
        except MeasurementError as error:
            self.missing.append(name)
            self.note(f"{name}: not measured: {error}")

    def figure(self, name, value, digits=5):
        if not np.isfinite(value):
            raise MeasurementError(f"figure {name} is not a number")
        self.lines.append(f"{name} = {value:.{digits}g}")

    def note(self, text):
        self.lines.append(f"# {text}")

    def emit(self):
        print("\n".join(self.lines), flush=True)


def corner_rails():
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VMID"])
    except (KeyError, ValueError) as error:
        raise MeasurementError("SIGNOFF_VDD and SIGNOFF_VMID must give the corner's rails") from error


def supply_current(waves, source):
    """Current that a bench source delivers into the circuit."""
    for name in (f"i({source})", f"{source}#branch"):
        if name in waves:
            return -waves[name]
    raise MeasurementError(f"the current of {source} was not saved")


def rail_power(waves, start, stop):
    """Power from VDDH and VMID at the IP's pins; a rail that returns power on average counts as zero."""
    time = waves["time"]
    vddh = mean_power(time, vector(waves, "vddh_ip"), supply_current(waves, "vvddh"), start, stop)
    vmid = mean_power(time, vector(waves, "vmid_ip"), supply_current(waves, "vvmid"), start, stop)
    return max(vddh, 0.0), max(vmid, 0.0), vmid


def first_edge(waves, node, level, direction, after=0.0):
    edges = crossings(waves["time"], vector(waves, node), level, direction)
    edges = edges[edges > after]
    if edges.size == 0:
        raise MeasurementError(f"{node} never crosses {level:.3g} V {'up' if direction > 0 else 'down'}")
    return float(edges[0])


def stress_figures(report, waves, run_dir, root, prefix=""):
    netlists = [Path(run_dir) / "cells.spice", Path(root) / "circuits" / "yerlin.sp"]
    devices = device_list(netlists, "yerlin", "xdut", TOP_PORTS)
    gate, drain, off = device_stress(waves, devices)
    report.figure(f"{prefix}gate_stress_v", gate.value, 4)
    report.figure(f"{prefix}drain_stress_v", drain.value, 4)
    report.figure(f"{prefix}vds_off_v", off.value, 4)
    report.figure(f"{prefix}gate_stress_time_ns", gate.time * 1e9, 5)
    report.figure(f"{prefix}drain_stress_time_ns", drain.time * 1e9, 5)
    report.note(f"gate stress worst: {gate.device} v{gate.terminal} {gate.value:.4f} V at {gate.time * 1e9:.4f} ns")
    report.note(f"drain stress worst: {drain.device} vds {drain.value:.4f} V at {drain.time * 1e9:.4f} ns")
    report.note(f"off-state vds worst: {off.device} vds {off.value:.4f} V at {off.time * 1e9:.4f} ns")


def gate_skew(waves, vdd, vmid, start, stop):
    value, rising, falling = skew(waves["time"], vector(waves, "xdut.gn"), vector(waves, "xdut.gp"),
                                  vmid / 2, (vdd + vmid) / 2, start, stop, PERIOD)
    return value, rising, falling


def pass_codes(path):
    """Codes of pass A and pass B from the file that the co-simulated search writes."""
    codes = {}
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasurementError(f"no pass codes: {error}") from error
    for line in filter(None, (line.strip() for line in lines)):
        fields = line.split()
        if len(fields) != 2 or fields[0] not in ("pass_a_code", "pass_b_code") or not fields[1].isdigit():
            raise MeasurementError(f"unreadable line in {path}: {line!r}")
        value = int(fields[1])
        if value > 31:
            raise MeasurementError(f"{fields[0]} {value} is not a 5-bit code")
        codes[fields[0]] = value
    if set(codes) != {"pass_a_code", "pass_b_code"}:
        raise MeasurementError(f"{path} holds {sorted(codes) or 'no codes'}, not both passes")
    return codes["pass_a_code"], codes["pass_b_code"]


# The search decides five bits on pd_a, then five on pd_b, each from a sample two CLK edges before the
# edge that acts on it
PASS_DECISIONS = 5
SYNCHRONISER_EDGES = 2
# CODE bits that change within this time are one change
CODE_SKEW = 0.2e-9
# A detector with an edge this close to the next code change, or with two edges closer than half a
# carrier period (a flip-flop resolving from metastability), is taken as sitting on its threshold
THRESHOLD_WINDOW = 2 * PERIOD
GLITCH = PERIOD / 2


def code_changes(time, codes, level, start, stop):
    """Times in (start, stop) at which CODE changes, bits that move together counted once."""
    edges = np.sort(np.concatenate([all_crossings(time, code, level) for code in codes]))
    edges = edges[(edges > start) & (edges < stop)]
    changes = []
    for edge in edges:
        if not changes or edge - changes[-1] > CODE_SKEW:
            changes.append(float(edge))
    return changes


def decision_timing(time, clock, detectors, changes, done, level):
    """Decisions of the search read before their detector had settled, the least margin of any, and the
    decisions at a code on the detector's threshold.

    changes are the times at which CODE changed before TRIM_DONE rose at done. Decision k acts at the
    last CLK edge before the k-th change (TRIM_DONE for the last), on the detector's level at the CLK
    edge SYNCHRONISER_EDGES before it, and judges the code set at the change before. A detector that
    still toggles within THRESHOLD_WINDOW of the next change, or that changes twice within GLITCH, sits
    on its threshold, where either level is a right decision, so such a decision counts only as
    toggling. Otherwise the detector's level as the code changes again is the settled decision. A
    decision that read it has the time from the detector's last edge under the judged code to the
    sample as its margin, and one that read another level is late by the time from the sample to the
    next edge. A detector that keeps its level under the judged code until the sample gives no margin.
    """
    time = check_time(time, clock, *detectors)
    events = list(changes) + [done]
    if len(events) != 2 * PASS_DECISIONS:
        raise MeasurementError(f"{len(changes)} CODE changes before TRIM_DONE, expected {2 * PASS_DECISIONS - 1}")
    if np.any(np.diff(events) <= 0):
        raise MeasurementError("CODE changes and TRIM_DONE are out of order")
    clock_edges = crossings(time, clock, level, 1)
    late = toggling = 0
    margins = []
    for index, event in enumerate(events):
        detector = np.asarray(detectors[index // PASS_DECISIONS], dtype=float)
        acting = np.nonzero(clock_edges < event)[0]
        if acting.size == 0 or acting[-1] < SYNCHRONISER_EDGES:
            raise MeasurementError(f"no CLK edges before decision {index + 1} at {event * 1e9:.3f} ns")
        sample = clock_edges[acting[-1] - SYNCHRONISER_EDGES]
        judged_from = events[index - 1] if index else time[0]
        if sample <= judged_from:
            raise MeasurementError(f"decision {index + 1} samples at {sample * 1e9:.3f} ns, before its code "
                                   f"was set at {judged_from * 1e9:.3f} ns")
        window = (time > judged_from) & (time < event)
        detector_edges = all_crossings(time[window], detector[window], level)
        if detector_edges.size and (detector_edges[-1] > event - THRESHOLD_WINDOW
                                    or np.any(np.diff(detector_edges) < GLITCH)):
            toggling += 1
            continue
        sampled = np.interp(sample, time, detector) > level
        settled = np.interp(event, time, detector) > level
        if sampled != settled:
            late += 1
            margins.append(sample - detector_edges[detector_edges > sample][0])
        elif index and np.any(detector_edges < sample):
            margins.append(sample - detector_edges[detector_edges < sample][-1])
    if not margins:
        raise MeasurementError("no detector changed its decision during the search")
    return late, min(margins), toggling


def system(run_dir, root):
    vdd, vmid = corner_rails()
    waves = read_raw(Path(run_dir) / "system.raw")
    report = Report()
    time = waves["time"]

    # Find the search and read the code
    start = first_edge(waves, "trim_start", vmid / 2, 1)
    with report.group("search"):
        done = first_edge(waves, "trim_done", vmid / 2, 1, after=start)
        window = done + 2 * PERIOD
        stop = window + SETTLED_CYCLES * PERIOD
        if stop > time[-1]:
            raise MeasurementError(f"the run ends at {time[-1] * 1e9:.2f} ns, before 12 settled cycles "
                                   f"after TRIM_DONE at {done * 1e9:.2f} ns")
        report.figure("trim_done_ns", done * 1e9)
        code = 0
        for bit in range(5):
            level = vector(waves, f"code{bit}")[-1]
            if abs(level - vmid / 2) < 0.3 * vmid:
                raise MeasurementError(f"CODE[{bit}] sits at {level:.3f} V, neither 0 nor 1")
            code |= int(level > vmid / 2) << bit
        report.figure("code", code)
        report.figure("trim_range", int(vector(waves, "trim_range")[-1] > vmid / 2))
    with report.group("pass codes"):
        pass_a, pass_b = pass_codes(Path(run_dir) / "trim_passes.txt")
        report.figure("pass_a_code", pass_a)
        report.figure("pass_b_code", pass_b)
    if "search" not in report.missing:
        with report.group("decisions"):
            changes = code_changes(time, [vector(waves, f"code{bit}") for bit in range(5)], vmid / 2, start,
                                   done - CODE_SKEW)
            detectors = [vector(waves, "xdut.pd_a"), vector(waves, "xdut.pd_b")]
            late, margin, toggling = decision_timing(time, vector(waves, "clk"), detectors, changes, done, vmid / 2)
            report.figure("late_decisions", late)
            report.figure("decision_margin_ns", margin * 1e9, 4)
            report.figure("toggling_decisions", toggling)

    # Measure power and efficiency over the settled cycles
    if "search" not in report.missing:
        with report.group("power"):
            pout = fundamental_power(time, vector(waves, "load"), FREQUENCY, window, SETTLED_CYCLES, LOAD_OHMS)
            p_vddh, p_vmid, p_vmid_signed = rail_power(waves, window, stop)
            total = p_vddh + p_vmid
            if total <= 0:
                raise MeasurementError("the supplies deliver no power")
            report.figure("pout_dbm", dbm(pout), 5)
            report.figure("pout_mw", pout * 1e3, 5)
            report.figure("power_vddh_mw", p_vddh * 1e3, 5)
            report.figure("power_vmid_mw", p_vmid_signed * 1e3, 5)
            report.figure("power_mw", total * 1e3, 5)
            report.figure("efficiency_pct", 100 * pout / total, 4)

    # Measure skew before and after trim
    with report.group("skew before trim"):
        before, before_rise, before_fall = gate_skew(waves, vdd, vmid, start - BEFORE_CYCLES * PERIOD, start)
        report.figure("skew_before_ps", before * 1e12, 4)
        report.figure("skew_before_rise_ps", before_rise * 1e12, 4)
        report.figure("skew_before_fall_ps", before_fall * 1e12, 4)
    if "search" not in report.missing:
        with report.group("skew after trim"):
            after, after_rise, after_fall = gate_skew(waves, vdd, vmid, window, stop)
            report.figure("skew_after_ps", after * 1e12, 4)
            report.figure("skew_after_rise_ps", after_rise * 1e12, 4)
            report.figure("skew_after_fall_ps", after_fall * 1e12, 4)

    with report.group("stress"):
        stress_figures(report, waves, run_dir, root)
    return report


def off_state(waves, start, cycles):
    """Fundamental power in the load over whole cycles of an off state."""
    return fundamental_power(waves["time"], vector(waves, "load"), FREQUENCY, start, cycles, LOAD_OHMS)


def stack_current(waves, start, stop):
    """Mean magnitude of the current through MP4, the top of the output stack."""
    time = waves["time"]
    window = (time >= start) & (time <= stop)
    return float(np.mean(np.abs(device_current(waves, "xcore.xoutput.xmp4", "sg13_lv_pmos")[window])))


def device_current(waves, path, model):
    key = f"@n.xdut.{path}.n{model}[ids]"
    values = saved_current(waves, key)
    if values is None:
        raise MeasurementError(f"{key} was not saved")
    return values


def mode(run_dir, root):
    vdd, vmid = corner_rails()
    waves = read_raw(Path(run_dir) / "mode.raw")
    report = Report()
    time = waves["time"]
    en = vector(waves, "en")
    mode_level = vector(waves, "mode")
    rises = crossings(time, en, vmid / 2, 1)
    falls = crossings(time, en, vmid / 2, -1)
    if rises.size < 2 or falls.size < 2:
        raise MeasurementError("the mode run needs two EN rises and falls")

    # MODE is set at least 0.3 ns before each EN rise, so its level at the rise is the mode risen from
    def mode_at(moment):
        return int(np.interp(moment, time, mode_level) > vmid / 2)

    carrier_edges = crossings(time, vector(waves, "rfin"), vmid / 2, 1)

    def carrier_runs(start, stop, cycles=2):
        return np.count_nonzero((carrier_edges > start) & (carrier_edges < stop)) >= cycles

    # Settle after each EN rise that has at least 10 cycles of carrier
    mode_changes = all_crossings(time, mode_level, vmid / 2)

    def next_event(moment):
        later = np.concatenate([rises[rises > moment], falls[falls > moment],
                                mode_changes[mode_changes > moment], [time[-1]]])
        return float(np.min(later))

    settle = {0: [], 1: []}
    on_amplitude = {0: [], 1: []}
    for rise in rises:
        end = next_event(rise)
        cycles = int((end - rise) / PERIOD) - 1
        if cycles < 10 or not carrier_runs(rise, end, cycles):
            continue
        previous_mode = mode_at(rise)
        amplitudes = cycle_amplitudes(time, vector(waves, "load"), FREQUENCY, rise, cycles)
        final = float(np.mean(amplitudes[-4:]))
        on_amplitude[previous_mode].append(final)
        with report.group(f"settling after the EN rise at {rise * 1e9:.3f} ns"):
            settle[previous_mode].append(settle_cycles(amplitudes, final))
            report.note(f"EN rise at {rise * 1e9:.3f} ns from MODE {previous_mode}: settled after "
                        f"{settle[previous_mode][-1]} cycles")
    for value in (0, 1):
        if not on_amplitude[value]:
            raise MeasurementError(f"no EN rise from MODE {value} with 10 cycles of carrier")
        if len(settle[value]) == len(on_amplitude[value]):
            report.figure(f"settle_mode{value}_cycles", max(settle[value]))
    on_power = min(min(amplitudes) for amplitudes in on_amplitude.values()) ** 2 / (2 * LOAD_OHMS)

    # Delay from the first EN rise to the first change of each gate
    with report.group("enable delays"):
        first_rise = rises[0]
        gn_change = first_edge(waves, "xdut.gn", vmid / 2, 1, after=first_rise)
        gp_change = first_edge(waves, "xdut.gp", (vdd + vmid) / 2, -1, after=first_rise)
        report.figure("en_to_gn_ns", (gn_change - first_rise) * 1e9)
        report.figure("en_to_gp_ns", (gp_change - first_rise) * 1e9)

    # Check each static off state before its figure
    with report.group("off states"):
        out = vector(waves, "out")
        off_results = {0: [], 1: []}
        checked = {0: 0, 1: 0}
        failures = 0
        for fall in falls:
            start = fall + OFF_DELAY
            stop = next_event(fall) - 0.1e-9
            # A stopped window ends where the carrier starts again, and needs no whole cycles
            running = carrier_runs(start - 3 * PERIOD, start)
            if not running:
                restarts = carrier_edges[carrier_edges > start]
                if restarts.size:
                    stop = min(stop, float(restarts[0]) - 0.05e-9)
            if stop - start < (4 * PERIOD if running else STOPPED_WINDOW):
                continue
            value = mode_at(start)
            window = (time >= start) & (time <= stop)
            gn_high = float(np.min(vector(waves, "xdut.gn")[window])) > 0.9 * vmid
            gn_low = float(np.max(vector(waves, "xdut.gn")[window])) < 0.1 * vmid
            gp_high = float(np.min(vector(waves, "xdut.gp")[window])) > vdd - 0.1 * vmid
            carrier = "on" if running else "off"
            if value == 0:
                current = stack_current(waves, start, stop)
                good = current < STACK_AMPS and gn_low and gp_high
                report.note(f"EN fall at {fall * 1e9:.3f} ns, MODE 0, carrier {carrier}: stack current "
                            f"{current * 1e6:.3f} uA, GN {'low' if gn_low else 'NOT LOW'}, GP "
                            f"{'high' if gp_high else 'NOT HIGH'}: {'off' if good else 'WRONG STATE'}")
            else:
                worst = float(np.max(np.abs(out[window])))
                good = worst < MODE1_OUT_VOLTS and gp_high and gn_high
                report.note(f"EN fall at {fall * 1e9:.3f} ns, MODE 1, carrier {carrier}: OUT within "
                            f"{worst * 1e3:.2f} mV of VSS, GN {'high' if gn_high else 'NOT HIGH'}, "
                            f"GP {'high' if gp_high else 'NOT HIGH'}: {'low side on' if good else 'WRONG STATE'}")
            failures += not good
            checked[value] += 1
            if good and running:
                cycles = int((stop - start) / PERIOD)
                off_results[value].append(off_state(waves, start, cycles))
        if min(checked.values()) == 0:
            raise MeasurementError("the run checks no off state in one of the modes")
        report.figure("wrong_off_states", failures)
        if failures == 0:
            for value in (0, 1):
                if not off_results[value]:
                    raise MeasurementError(f"no off state in MODE {value} with the carrier running")
                worst = max(off_results[value])
                if worst <= 0:
                    raise MeasurementError(f"the MODE {value} off state gives exactly zero power, so no ratio")
                report.figure(f"off_mode{value}_db", 10 * np.log10(on_power / worst), 4)

    # Longest time with both output devices on
    with report.group("both on"):
        report.figure("both_on_ps", both_on(waves) * 1e12, 4)
    with report.group("stress"):
        stress_figures(report, waves, run_dir, root)
    return report


def both_on(waves, threshold=10e-3):
    """Longest interval during which MN1 and MP4 both carry more than threshold."""
    time = waves["time"]
    both = ((np.abs(device_current(waves, "xcore.xoutput.xmn1", "sg13_lv_nmos")) > threshold)
            & (np.abs(device_current(waves, "xcore.xoutput.xmp4", "sg13_lv_pmos")) > threshold))
    longest = 0.0
    start = None
    for index, flag in enumerate(both):
        if flag and start is None:
            start = time[index]
        elif not flag and start is not None:
            longest = max(longest, time[index] - start)
            start = None
    if start is not None:
        longest = max(longest, time[-1] - start)
    return longest


SHIFTER_PORTS = ("en car_low car_high en_r en_h_n en_l_n late_h_n clear_low en_hq en_lq "
                 "vddh vmid 0").split()
# The shifter run's carrier runs from 100.5 ns until it stops high at 106.87 ns
SHIFTER_START = 100e-9
SHIFTER_STOP = 106.8e-9


def retimed_delays(time, clock, retimed, outputs, start=0.0, stop=np.inf, period=PERIOD):
    """Delay from each retiming clock edge to each output's answering edge.

    clock, retimed and outputs are (values, level) pairs; the outputs invert the retimed signal. For every
    edge of the retimed signal between start and stop, the retiming edge is the last rising clock edge before it,
    and each output must cross the other way within two periods of that clock edge.
    """
    clock_edges = crossings(time, clock[0], clock[1], 1)
    delays = []
    for direction in (1, -1):
        for edge in crossings(time, retimed[0], retimed[1], direction):
            if edge < start or edge > stop:
                continue
            earlier = clock_edges[clock_edges <= edge]
            if earlier.size == 0 or edge - earlier[-1] > period:
                raise MeasurementError(f"no retiming clock edge before the retimed edge at {edge * 1e9:.3f} ns")
            retiming = float(earlier[-1])
            row = []
            for values, level in outputs:
                answers = crossings(time, values, level, -direction)
                answers = answers[(answers > retiming) & (answers < retiming + 2 * period)]
                if answers.size == 0:
                    raise MeasurementError(f"an output does not follow the retimed edge at {edge * 1e9:.3f} ns "
                                           "within two periods")
                row.append(float(answers[0]) - retiming)
            delays.append(row)
    if not delays:
        raise MeasurementError("the retimed enable never changes")
    return np.array(delays)


def shifter(run_dir, root):
    vdd, vmid = corner_rails()
    waves = read_raw(Path(run_dir) / "shifter.raw")
    report = Report()
    time = waves["time"]
    high_level = (vdd + vmid) / 2

    # Delay from the retiming edge to each data shifter's output
    with report.group("delays"):
        delays = retimed_delays(time, (vector(waves, "car_low"), vmid / 2), (vector(waves, "en_r"), vmid / 2),
                                [(vector(waves, "en_h_n"), high_level), (vector(waves, "en_l_n"), vmid / 2)],
                                start=SHIFTER_START, stop=SHIFTER_STOP)
        report.figure("shift_delay_min_ps", float(np.min(delays)) * 1e12, 4)
        report.figure("shift_delay_max_ps", float(np.max(delays)) * 1e12, 4)
        report.figure("shift_mismatch_ps", float(np.max(np.abs(delays[:, 0] - delays[:, 1]))) * 1e12, 4)
        for row in delays:
            report.note(f"retiming edge to high copy {row[0] * 1e12:.1f} ps, low copy {row[1] * 1e12:.1f} ps")

    # Clear order with the carrier stopped high: the low latch must clear after the high one
    with report.group("clear order"):
        high_clear = crossings(time, vector(waves, "en_hq"), high_level, -1)
        low_clear = crossings(time, vector(waves, "en_lq"), vmid / 2, -1)
        if high_clear.size == 0 or low_clear.size == 0:
            raise MeasurementError("a latch output never falls")
        report.figure("clear_lead_ps", (float(low_clear[-1]) - float(high_clear[-1])) * 1e12, 4)

    # Each held input must leave its shifter in the one right state
    with report.group("DC states"):
        expected = {"dc_high0": vdd, "dc_high1": vmid, "dc_low0": vmid, "dc_low1": 0.0}
        wrong = 0
        for node, target in expected.items():
            final = float(vector(waves, node)[-1])
            # A ratioed output sits up to about 130 mV off its rail, so a quarter of the swing is allowed
            good = abs(final - target) < 0.25 * vmid
            wrong += not good
            report.note(f"{node} ends at {final:.3f} V: {'right' if good else 'WRONG'}")
        report.figure("dc_wrong_states", wrong)

    with report.group("stress"):
        netlists = [Path(run_dir) / "cells.spice", Path(root) / "benches" / "shifter.sp"]
        devices = device_list(netlists, "enable_bench", "xdut", SHIFTER_PORTS)
        gate, _, _ = device_stress(waves, devices)
        report.figure("gate_stress_v", gate.value, 4)
        report.figure("gate_stress_time_ns", gate.time * 1e9, 5)
        report.note(f"gate stress worst: {gate.device} v{gate.terminal} {gate.value:.4f} V at "
                    f"{gate.time * 1e9:.4f} ns")
    return report


def write_saves(output, netlists):
    """Write the .save lines of every device terminal of xdut, for the stress figures."""
    devices = device_list(netlists, "yerlin", "xdut", TOP_PORTS)
    lines = [f"* Generated by measure.benches saves from circuits/*.sp; do not edit"] + save_lines(devices)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines) + "\n")
    print(f"saves: {len(devices)} devices, {len(lines) - 1} save lines in {output}")


def rails_settled_at(waves, vdd, vmid):
    """Time at which both rails first reach 90% of their final values."""
    return max(first_edge(waves, "vddh_ip", 0.9 * vdd, 1), first_edge(waves, "vmid_ip", 0.9 * vmid, 1))


def startup(run_dir, root):
    vdd, vmid = corner_rails()
    waves = read_raw(Path(run_dir) / "startup.raw")
    report = Report()
    time = waves["time"]
    ready = rails_settled_at(waves, vdd, vmid)
    cycles = int((time[-1] - ready) / PERIOD)
    if cycles < 8:
        raise MeasurementError("the run ends too soon after the rails reach 90%")
    starts = ready + PERIOD * np.arange(cycles)

    # Track the cycle mean of every self-biased node
    good = np.ones(cycles, dtype=bool)
    for node in SELF_BIASED:
        values = vector(waves, node)
        means = np.array([np.mean(np.interp(np.linspace(start, start + PERIOD, 64, endpoint=False),
                                            time, values)) for start in starts])
        final = float(np.mean(means[-4:]))
        good &= np.abs(means - final) <= BIAS_VOLTS

    # Track GN and GP swinging rail to rail
    for node, low, high in (("xdut.gn", 0.0, vmid), ("xdut.gp", vmid, vdd)):
        values = vector(waves, node)
        margin = 0.1 * (high - low)
        for index, start in enumerate(starts):
            window = (time >= start) & (time < start + PERIOD)
            if not np.any(window):
                raise MeasurementError(f"no points in cycle {index} after start-up")
            good[index] &= values[window].min() < low + margin and values[window].max() > high - margin

    report.figure("rails_ready_ns", ready * 1e9)
    with report.group("settling"):
        if not good[-4:].all():
            raise MeasurementError("the self-biased nodes and gates have not settled by the end of the run")
        bad = np.nonzero(~good)[0]
        settled = starts[bad[-1] + 1] + PERIOD if bad.size else starts[0] + PERIOD
        report.figure("settle_ns", (settled - ready) * 1e9)
    with report.group("stress"):
        stress_figures(report, waves, run_dir, root)
    return report


def core_power(waves):
    """Fundamental power in the load over the core run's last whole cycles, and over as many cycles before them."""
    time = waves["time"]
    stop = float(time[-1])
    start = stop - CORE_CYCLES * PERIOD
    earlier = start - CORE_CYCLES * PERIOD
    if earlier < time[0]:
        raise MeasurementError(f"the run ends at {stop * 1e9:.2f} ns, too short for twice {CORE_CYCLES} cycles")
    load = vector(waves, "load")
    return (fundamental_power(time, load, FREQUENCY, start, CORE_CYCLES, LOAD_OHMS),
            fundamental_power(time, load, FREQUENCY, earlier, CORE_CYCLES, LOAD_OHMS))


def core_figures(waves, vdd, vmid):
    """Output power of the drawn core over its last whole cycles, with its drift from the cycles before."""
    report = Report()
    time = waves["time"]
    stop = float(time[-1])
    start = stop - CORE_CYCLES * PERIOD

    # Measure power over the settled cycles
    pout, before = core_power(waves)
    report.figure("pout_dbm", dbm(pout), 5)
    report.figure("pout_mw", pout * 1e3, 5)
    report.figure("pout_drift_db", dbm(pout) - dbm(before), 3)
    with report.group("power"):
        p_vddh, p_vmid, p_vmid_signed = rail_power(waves, start, stop)
        total = p_vddh + p_vmid
        if total <= 0:
            raise MeasurementError("the supplies deliver no power")
        report.figure("power_mw", total * 1e3, 5)
        report.figure("power_vmid_mw", p_vmid_signed * 1e3, 5)
        report.figure("efficiency_pct", 100 * pout / total, 4)

    # Measure the gate skew that the bench's carrier offset leaves
    with report.group("skew"):
        value, rising, falling = skew(time, vector(waves, "gn"), vector(waves, "gp"), vmid / 2, (vdd + vmid) / 2,
                                      start, stop, PERIOD)
        report.figure("skew_rise_ps", rising * 1e12, 4)
        report.figure("skew_fall_ps", falling * 1e12, 4)

    # Measure the gate edges, 20 to 80% of each domain's swing
    with report.group("gate edges"):
        for node, low, high in (("gn", 0.0, vmid), ("gp", vmid, vdd)):
            rise, fall = edge_times(time, vector(waves, node), low, high, start, stop)
            report.figure(f"{node}_rise_ps", rise * 1e12, 4)
            report.figure(f"{node}_fall_ps", fall * 1e12, 4)
    return report


def core_domains(devices):
    """Rails of every port and inner node of the core; an inner node takes the domain of its block."""
    domains = dict(CORE_PORT_RAILS)
    for device in devices:
        for node in (device.drain, device.gate, device.source):
            if node in domains or not node.startswith("xcore."):
                continue
            if node.startswith(LOW_BLOCKS):
                domains[node] = LOW_RAILS
            elif node.startswith(HIGH_BLOCKS):
                domains[node] = HIGH_RAILS
            else:
                raise MeasurementError(f"node {node} belongs to no domain")
    return domains


def short_name(node):
    return node.removeprefix("xcore.").replace(".", "_")


def excursion_figures(report, waves, domains):
    """Excursion of each node past its own domain's rails, in mV, with the worst one named."""
    excursions = rail_excursions(waves, domains)
    for excursion in excursions:
        name = short_name(excursion.node)
        report.figure(f"{name}_over_mv", excursion.above * 1e3, 4)
        report.figure(f"{name}_under_mv", excursion.below * 1e3, 4)
    worst = worst_excursion(excursions)
    side, time = ("over", worst.above_time) if worst.above >= worst.below else ("under", worst.below_time)
    report.figure("excursion_mv", worst.worst * 1e3, 4)
    report.note(f"excursion worst: {worst.node} {side} its rail by {worst.worst * 1e3:.1f} mV at {time * 1e9:.4f} ns")


def core_stress_figures(report, waves, devices):
    """Device stress over the whole run, and drain stress over the settled cycles alone."""
    gate, drain, off = device_stress(waves, devices)
    report.figure("gate_stress_v", gate.value, 4)
    report.figure("drain_stress_v", drain.value, 4)
    report.figure("vds_off_v", off.value, 4)
    report.figure("drain_stress_time_ns", drain.time * 1e9, 5)
    report.note(f"gate stress worst: {gate.device} v{gate.terminal} {gate.value:.4f} V at {gate.time * 1e9:.4f} ns")
    report.note(f"drain stress worst: {drain.device} vds {drain.value:.4f} V at {drain.time * 1e9:.4f} ns")
    report.note(f"off-state vds worst: {off.device} vds {off.value:.4f} V at {off.time * 1e9:.4f} ns")
    stop = float(waves["time"][-1])
    _, settled, _ = device_stress(waves, devices, start=stop - CORE_CYCLES * PERIOD, stop=stop)
    report.figure("drain_stress_settled_v", settled.value, 4)
    report.note(f"settled drain stress worst: {settled.device} vds {settled.value:.4f} V "
                f"at {settled.time * 1e9:.4f} ns")


def core(run_dir, root):
    vdd, vmid = corner_rails()
    waves = read_raw(Path(run_dir) / "core.raw")
    report = core_figures(waves, vdd, vmid)

    # Judge inner nodes and devices only where the schematic run saved them
    devices = device_list([Path(root) / "circuits" / "core.sp"], "core", "xcore", CORE_PORTS)
    if any(saved_current(waves, device.current_vector) is not None for device in devices):
        with report.group("inner nodes"):
            excursion_figures(report, waves, core_domains(devices))
        with report.group("stress"):
            core_stress_figures(report, waves, devices)
    else:
        with report.group("port excursions"):
            excursion_figures(report, waves, CORE_PORT_RAILS)
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["system", "mode", "startup", "core", "shifter", "saves"])
    parser.add_argument("--output", help="saves: the file to write")
    parser.add_argument("netlists", nargs="*", help="saves: the circuit files")
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--root", default=".")
    args = parser.parse_intermixed_args(argv)
    if args.bench == "saves":
        try:
            write_saves(args.output, args.netlists)
        except MeasurementError as error:
            print(f"saves: {error}", file=sys.stderr)
            return 1
        return 0
    if not args.run_dir:
        print("benches: no run folder (SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        report = {"system": system, "mode": mode, "startup": startup, "core": core,
                  "shifter": shifter}[args.bench](args.run_dir, args.root)
    except MeasurementError as error:
        print(f"benches: {args.bench}: {error}", file=sys.stderr)
        return 1
    report.emit()
    if os.environ.get("YERLIN_KEEP_RAW") != "1":
        (Path(args.run_dir) / f"{args.bench}.raw").unlink(missing_ok=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
