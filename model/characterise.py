"""Model characterisation at one corner"""
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import MeasurementError
from measure.benches import CORE_CYCLES, PERIOD, core_power, rail_power, retimed_delays, supply_current
from measure.rawfile import read_raw, vector
from measure.signal import crossings, dbm, edge_times, mean_power

from . import decks

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ("rtl/trim_search.sv", "model/yerlin_model.sv", "model/measure.sv")
STACK_VOLTS = 0.05
# Whole cycles at the end of the path run over which delays, edges and power are averaged
PATH_CYCLES = 2
PATH_STOP_NS = 6.0
# Share of the peak current left at the end of the OUT charge, above which the charge is not settled
CHARGE_SETTLED = 0.01
SIMULATION_SECONDS = 900
MODEL_SECONDS = 600

ENABLE_PARAMETERS = (["shift_low_ps", "shift_high_ps"]
                     + [f"latch_{side}_{kind}_{edge}_ps" for side in ("low", "high") for kind in ("open", "d")
                        for edge in ("rise", "fall")]
                     + ["clear_low_ps", "clear_high_ps", "enable_to_gn_ps", "enable_to_gp_ps", "release_delay_ps"])
PARAMETERS = (["vddh_v", "vmid_v", "temp_c", "ron_n_ohm", "ron_p_ohm", "i_full_n_ma", "i_full_p_ma", "cout_pf",
               "pad_pf", "gn_rise_delay_ps", "gn_fall_delay_ps", "gp_rise_delay_ps", "gp_fall_delay_ps",
               "gn_rise_time_ps", "gn_fall_time_ps", "gp_rise_time_ps", "gp_fall_time_ps", "car_to_gn_ps"]
              + [f"line_{edge}_{code:02d}_ps" for edge in ("rise", "fall") for code in range(decks.LINE_CODES)]
              + ["pd_a_offset_ps", "pd_b_offset_ps", "p_paths_mw", "p_core_open_mw"] + ENABLE_PARAMETERS)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
LOG_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                       r"unable to open|could not find|unknown subckt|incomplete or empty netlist|no such vector|"
                       r"measure .* failed", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    """A simulation or tool that failed or left no usable result."""


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def figures(text, names):
    """Values of the 'name = number' lines for each of names; each must appear and read as a finite number."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise MeasurementError(f"unreadable value in '{line.strip()}'") from error
        if not math.isfinite(value):
            raise MeasurementError(f"'{line.strip()}' is not a finite number")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"no value for {', '.join(missing)}")
    return found


def log_errors(text):
    """Lines of an ngspice log that void its results."""
    return [line.strip() for line in text.split("\n") if LOG_ERROR.search(line)]


def simulate(folder, name, deck):
    """Run one deck in batch mode on one thread; return its log."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    progress(f"simulating {name}")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=SIMULATION_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"{name}: ngspice did not run to the end: {error}") from error
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    errors = log_errors(log)
    if errors:
        raise SimulationError(f"{name}: {errors[0]}")
    return log


def waveforms(folder, name):
    """Read a run's raw file, which is then removed unless YERLIN_KEEP_RAW is 1."""
    path = Path(folder) / f"{name}.raw"
    waves = read_raw(path)
    if os.environ.get("YERLIN_KEEP_RAW") != "1":
        path.unlink()
    return waves


def follow(waves, start, steps):
    """Times of a chain of edges: each step is (node, level, direction), found as the first crossing after the last."""
    time = waves["time"]
    moment = start
    edges = []
    for node, level, direction in steps:
        later = crossings(time, vector(waves, node), level, direction)
        later = later[later > moment]
        if later.size == 0:
            raise MeasurementError(f"{node} does not cross {level:.3g} V {'up' if direction > 0 else 'down'} "
                                   f"after {moment * 1e9:.4f} ns")
        moment = float(later[0])
        edges.append(moment)
    return edges


def path_chains(vdd, vmid):
    """Edge chains from RFIN to GN and GP, for a falling and a rising RFIN edge."""
    low, high = vmid / 2, (vdd + vmid) / 2
    chains = {}
    for name, sign in (("fall", -1), ("rise", 1)):
        common = [("rfin", low, sign), ("buffered", low, sign)]
        chains[f"low_{name}"] = common + [("delay_out", low, -sign), ("rx_low_out", low, sign),
                                          ("car_low", low, sign), ("gn", low, -sign)]
        chains[f"high_{name}"] = common + [("fixed_out", low, -sign), ("rx_high_out", high, sign),
                                           ("car_high", high, sign), ("gp", high, -sign)]
    return chains


def path_figures(waves, vdd, vmid, cycles=PATH_CYCLES, period=PERIOD):
    """Path delays, gate edges, car_to_gn and the paths' power over the last whole cycles of the path run."""
    time = waves["time"]
    stop = float(time[-1])
    starts = crossings(time, vector(waves, "rfin"), vmid / 2, 1)
    starts = starts[starts + 2.5 * period < stop]
    if starts.size < 2 * cycles:
        raise MeasurementError(f"the path run holds {starts.size} complete RFIN cycles, not {2 * cycles}")
    earlier = starts[-2 * cycles:-cycles]
    starts = starts[-cycles:]
    chains = path_chains(vdd, vmid)
    delays = {key: [] for key in ("gn_rise", "gp_rise", "gn_fall", "gp_fall", "car_to_gn", "line_rise", "line_fall")}

    # Settling: the delays of the cycles before against the last ones
    drift = 0.0
    for start, before in zip(starts, earlier):
        for chain in chains.values():
            last, first = follow(waves, start, chain), follow(waves, before, chain)
            drift = max(drift, abs((last[-1] - last[0]) - (first[-1] - first[0])))

    for start in starts:
        edges = {name: follow(waves, start, chain) for name, chain in chains.items()}
        delays["gn_rise"].append(edges["low_fall"][-1] - edges["low_fall"][0])
        delays["gp_rise"].append(edges["high_fall"][-1] - edges["high_fall"][0])
        delays["gn_fall"].append(edges["low_rise"][-1] - edges["low_rise"][0])
        delays["gp_fall"].append(edges["high_rise"][-1] - edges["high_rise"][0])
        delays["car_to_gn"].append(edges["low_rise"][-1] - edges["low_rise"][-2])
        delays["line_rise"].append(edges["low_fall"][2] - edges["low_fall"][1])
        delays["line_fall"].append(edges["low_rise"][2] - edges["low_rise"][1])
    result = {f"{key}_delay_ps": float(np.mean(delays[key])) * 1e12 for key in ("gn_rise", "gn_fall", "gp_rise", "gp_fall")}
    result["car_to_gn_ps"] = float(np.mean(delays["car_to_gn"])) * 1e12
    result["path_line_rise_ps"] = float(np.mean(delays["line_rise"])) * 1e12
    result["path_line_fall_ps"] = float(np.mean(delays["line_fall"])) * 1e12
    result["path_drift_ps"] = drift * 1e12

    # Gate edges, 20 to 80% of each domain
    window = (float(starts[0]), float(starts[0]) + cycles * period)
    for node, low, high in (("gn", 0.0, vmid), ("gp", vmid, vdd)):
        rise, fall = edge_times(time, vector(waves, node), low, high, *window)
        result[f"{node}_rise_time_ps"] = rise * 1e12
        result[f"{node}_fall_time_ps"] = fall * 1e12

    # Power of the paths; the core and the bench driver have their own rails
    for name, source, volts in (("paths_vddh", "vvddh", vdd), ("paths_vmid", "vvmid", vmid),
                                ("core_vddh", "vvddh_core", vdd), ("core_vmid", "vvmid_core", vmid)):
        current = supply_current(waves, source)
        result[f"p_{name}_mw"] = mean_power(time, np.full_like(time, volts), current, *window) * 1e3
    result["p_paths_mw"] = result["p_paths_vddh_mw"] + result["p_paths_vmid_mw"]
    return result


def line_figures(waves, vmid, schedule_ps):
    """Delay of the line at each code, buffered edge to delay_out at VMID/2, for each delay_out edge."""
    level = vmid / 2
    result = {}
    for code, start in enumerate(schedule_ps):
        start = start * 1e-12
        fall = follow(waves, start, [("buffered", level, 1), ("delay_out", level, -1)])
        rise = follow(waves, start, [("buffered", level, -1), ("delay_out", level, 1)])
        result[f"line_rise_{code:02d}_ps"] = (rise[1] - rise[0]) * 1e12
        result[f"line_fall_{code:02d}_ps"] = (fall[1] - fall[0]) * 1e12
    return result


def stack_figures(values, waves, vdd):
    """On-resistance and full current of each side from the DC currents, and the OUT charge with both off."""
    result = {}
    # Each source sinks the pull-up's current and delivers the pull-down's, which ngspice gives as negative
    for side, sign in (("n", -1), ("p", 1)):
        small = sign * values[f"ron_current_{side}"]
        full = sign * values[f"full_current_{side}"]
        if small <= 0 or full <= 0:
            raise MeasurementError(f"the {side} stack does not conduct from OUT the expected way "
                                   f"({small:.4g} A, {full:.4g} A)")
        result[f"ron_{side}_ohm"] = STACK_VOLTS / small
        result[f"i_full_{side}_ma"] = full * 1e3
    result["cout_pf"] = charge_capacitance(waves, "out_off", "vout_off", vdd) * 1e12
    result["pad_pf"] = charge_capacitance(waves, "pad", "vpad", vdd) * 1e12
    return result


def charge_capacitance(waves, node, source, vdd):
    """Charge that a source delivers while it takes its node from 0 to VDDH, over VDDH."""
    time = waves["time"]
    current = -vector(waves, f"i({source})")
    volts = vector(waves, node)
    if abs(volts[-1] - vdd) > 1e-3 or abs(volts[0]) > 1e-3:
        raise MeasurementError(f"{node} runs from {volts[0]:.3f} V to {volts[-1]:.3f} V, not from 0 to {vdd} V")
    peak = float(np.max(np.abs(current)))
    if peak <= 0 or abs(current[-1]) > CHARGE_SETTLED * peak:
        raise MeasurementError(f"the current into {node} has not died away by the end of the charge run")
    charge = float(np.trapezoid(current, time))
    if charge <= 0:
        raise MeasurementError(f"{node} takes no charge from 0 to VDDH")
    return charge / vdd


def latch_delays(time, d_n, q, carrier, level, stop):
    """Open-to-Q and D-to-Q delays of an enable latch, for each output edge before stop.

    d_n, q and carrier are the node voltages, all crossing at level. The latch inverts d_n and is open while
    its carrier is low. An output edge whose input changed before the carrier fell is timed from the carrier's
    falling edge, one whose input changed while the latch was open from the input edge. Each of the four kinds
    must occur, with no closing edge between its cause and the output edge, and repeated ones are averaged.
    """
    openings = crossings(time, carrier, level, -1)
    closings = crossings(time, carrier, level, 1)
    delays = {key: [] for key in ("open_rise", "open_fall", "d_rise", "d_fall")}
    for direction, edge in ((1, "rise"), (-1, "fall")):
        for moment in crossings(time, q, level, direction):
            if moment > stop:
                continue
            inputs = crossings(time, d_n, level, -direction)
            inputs, opened = inputs[inputs < moment], openings[openings < moment]
            if inputs.size == 0 or opened.size == 0:
                raise MeasurementError(f"the latch output {edge} at {moment * 1e9:.3f} ns has no input edge or "
                                       "opening before it")
            cause, opening = float(inputs[-1]), float(opened[-1])
            if np.any((closings > max(cause, opening)) & (closings < moment)):
                raise MeasurementError(f"the latch output {edge} at {moment * 1e9:.3f} ns comes after a closing edge")
            kind, start = ("open", opening) if cause < opening else ("d", cause)
            delays[f"{kind}_{edge}"].append((moment - start) * 1e12)
    missing = [key for key, values in delays.items() if not values]
    if missing:
        raise MeasurementError(f"the latch output shows no {', '.join(missing)} edge")
    return {key: float(np.mean(values)) for key, values in delays.items()}


def enable_figures(waves, vdd, vmid):
    """Shifter, latch, clear and gate enable delays, and the release delay, from the enable run."""
    time = waves["time"]
    low, high = vmid / 2, (vdd + vmid) / 2
    late = crossings(time, vector(waves, "en_late"), low, -1)
    if late.size != 1:
        raise MeasurementError(f"en_late falls {late.size} times, not once")
    clear = float(late[0])

    # Time the shifters from each retiming clock edge before the clear, rising edges first
    delays = retimed_delays(time, (vector(waves, "retime_clock"), low), (vector(waves, "en_r"), low),
                            [(vector(waves, "en_h_n"), high), (vector(waves, "en_l_n"), low)], stop=clear)
    rises, falls = decks.ENABLE_RETIMED_RISES, decks.ENABLE_RETIMED_FALLS
    if delays.shape[0] != rises + falls:
        raise MeasurementError(f"the retimed enable changes {delays.shape[0]} times, not {rises + falls}")
    result = {"shift_high_ps": float(np.mean(delays[:, 0])) * 1e12,
              "shift_low_ps": float(np.mean(delays[:, 1])) * 1e12,
              "shift_high_rise_ps": float(np.mean(delays[:rises, 0])) * 1e12,
              "shift_high_fall_ps": float(np.mean(delays[rises:, 0])) * 1e12,
              "shift_low_rise_ps": float(np.mean(delays[:rises, 1])) * 1e12,
              "shift_low_fall_ps": float(np.mean(delays[rises:, 1])) * 1e12}

    # Time each latch, then its clear and its gate's answer with the carriers stopped high
    for side, gate, level in (("low", "gn", low), ("high", "gp", high)):
        q = vector(waves, f"en_{side[0]}q")
        for key, value in latch_delays(time, vector(waves, f"en_{side[0]}_n"), q, vector(waves, f"car_{side}"),
                                       level, clear).items():
            result[f"latch_{side}_{key}_ps"] = value
        if np.interp(clear, time, q) < level:
            raise MeasurementError(f"en_{side[0]}q is already low when en_late falls")
        cleared, answer = follow(waves, clear, [(f"en_{side[0]}q", level, -1), (gate, level, 1)])
        result[f"clear_{side}_ps"] = (cleared - clear) * 1e12
        result[f"enable_to_{gate}_ps"] = (answer - cleared) * 1e12

    # Release delay from the last EN fall
    en_falls = crossings(time, vector(waves, "en"), low, -1)
    en_falls = en_falls[en_falls < clear]
    if en_falls.size == 0:
        raise MeasurementError("EN never falls before en_late")
    result["release_delay_ps"] = (clear - float(en_falls[-1])) * 1e12
    return result


def open_power(waves):
    """Power of the core with the pad alone over its last cycles, VMID signed, and the drift from the cycles before."""
    stop = float(waves["time"][-1])
    start = stop - CORE_CYCLES * PERIOD
    earlier = start - CORE_CYCLES * PERIOD
    if earlier < waves["time"][0]:
        raise MeasurementError("the open-core run is too short for twice its averaging cycles")
    last = rail_power(waves, start, stop)
    before = rail_power(waves, earlier, start)
    power = (last[0] + last[2]) * 1e3
    return {"p_core_open_mw": power, "p_core_open_vddh_mw": last[0] * 1e3, "p_core_open_vmid_mw": last[2] * 1e3,
            "p_core_open_drift_mw": power - (before[0] + before[2]) * 1e3}


def line_summary(values, codes=decks.LINE_CODES):
    """Step of bit 0 and whole range of the line for each edge, and its smallest step between neighbouring codes."""
    result = {}
    smallest = math.inf
    for edge in ("rise", "fall"):
        table = [values[f"line_{edge}_{code:02d}_ps"] for code in range(codes)]
        result[f"line_lsb_{edge}_ps"] = table[1] - table[0]
        result[f"line_range_{edge}_ps"] = table[-1] - table[0]
        smallest = min(smallest, min(later - earlier for earlier, later in zip(table, table[1:])))
    result["line_smallest_step_ps"] = smallest
    return result


def write_parameters(path, values):
    """Write the parameter file, every key once in the interface's order."""
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasurementError(f"no value for {', '.join(missing)}")
    lines = ["# Yerlin model parameters"]
    for name in PARAMETERS:
        value = values[name]
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not a finite number")
        lines.append(f"{name} {value:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(folder, parameters):
    """Compile and run the model at code 10000; return what it prints."""
    folder = Path(folder)
    sources = [ROOT / source for source in MODEL_SOURCES + ("model/model_bench.sv",)]
    absent = [str(source) for source in sources if not source.is_file()]
    if absent:
        raise SimulationError(f"the model is missing: {', '.join(absent)}")
    progress("compiling the model")
    steps = [(["iverilog", "-g2012", "-o", str(folder / "model.vvp")] + [str(source) for source in sources],
              "model_compile.log"),
             (["vvp", "-N", str(folder / "model.vvp"), f"+params={parameters}", "+code=16"], "model_run.log")]
    for command, log_name in steps:
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=MODEL_SECONDS)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise SimulationError(f"{command[0]} did not run to the end: {error}") from error
        (folder / log_name).write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise SimulationError(f"{command[0]} exited with {result.returncode}, see {log_name}")
    return result.stdout


def model_power(text):
    """pout_dbm from the model's output, which must print it exactly once."""
    count = sum(1 for line in text.split("\n") if (match := FIGURE.match(line)) and match.group(1) == "pout_dbm")
    if count != 1:
        raise MeasurementError(f"the model prints pout_dbm {count} times, not once")
    return figures(text, ["pout_dbm"])["pout_dbm"]


def corner():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, vmid, temp = (float(os.environ[key]) for key in ("SIGNOFF_VDD", "SIGNOFF_VMID", "SIGNOFF_TEMP"))
    except (KeyError, ValueError) as error:
        raise SimulationError(f"the corner is not set: {error}") from error
    return folder, header, netlist, vdd, vmid, temp


def characterise(folder, header, netlist, vdd, vmid, temp):
    values = {"vddh_v": vdd, "vmid_v": vmid, "temp_c": temp}
    reported = {}

    # Measure the output stack
    log = simulate(folder, "stack", decks.stack(header, netlist, ROOT))
    currents = figures(log, ["ron_current_n", "ron_current_p", "full_current_n", "full_current_p"])
    values.update(stack_figures(currents, waveforms(folder, "stack"), vdd))

    # Follow both carrier paths at code 10000
    simulate(folder, "paths", decks.paths(header, netlist, ROOT, PATH_STOP_NS))
    result = path_figures(waveforms(folder, "paths"), vdd, vmid)
    for name in ("gn_rise_delay_ps", "gn_fall_delay_ps", "gp_rise_delay_ps", "gp_fall_delay_ps", "car_to_gn_ps",
                 "gn_rise_time_ps", "gn_fall_time_ps", "gp_rise_time_ps", "gp_fall_time_ps", "p_paths_mw"):
        values[name] = result.pop(name)
    reported.update(result)

    # Step the delay line through every code
    simulate(folder, "line", decks.line(header, netlist, ROOT))
    values.update(line_figures(waveforms(folder, "line"), vmid, decks.code_schedule()))

    # Bisect the detector offsets
    log = simulate(folder, "detector", decks.detector(header, netlist, ROOT))
    offsets = figures(log, ["pd_a_offset_ps", "pd_b_offset_ps", "offset_at_limit"])
    if offsets["offset_at_limit"] != 0:
        raise MeasurementError("a detector did not flip within its bisection range")
    values["pd_a_offset_ps"], values["pd_b_offset_ps"] = offsets["pd_a_offset_ps"], offsets["pd_b_offset_ps"]

    # Drive the core with the pad alone
    simulate(folder, "core_open", decks.core_open(header, netlist, ROOT))
    result = open_power(waveforms(folder, "core_open"))
    values["p_core_open_mw"] = result.pop("p_core_open_mw")
    reported.update(result)

    # Time the enable path
    simulate(folder, "enable", decks.enable(header, netlist, ROOT))
    result = enable_figures(waveforms(folder, "enable"), vdd, vmid)
    for name in ENABLE_PARAMETERS:
        values[name] = result.pop(name)
    reported.update(result)
    return values, reported


def transistor_power(folder, header, netlist):
    """Output power of the core testbench as it stands, by the core testbench's own measurement."""
    simulate(folder, "core", decks.core(header, netlist, ROOT))
    pout, _ = core_power(waveforms(folder, "core"))
    return dbm(pout)


def main():
    try:
        folder, header, netlist, vdd, vmid, temp = corner()
        values, reported = characterise(folder, header, netlist, vdd, vmid, temp)
        parameters = folder / "model.params"
        write_parameters(parameters, values)
        progress(f"parameters written to {parameters}")

        # Report every parameter but the line table, which the summary stands for
        for name in PARAMETERS:
            if not name.startswith("line_"):
                print(f"{name} = {values[name]:.6g}")
        for name, value in {**reported, **line_summary(values)}.items():
            print(f"{name} = {value:.6g}")

        # Compare the model with the transistors
        transistors = transistor_power(folder, header, netlist)
        print(f"pout_transistor_dbm = {transistors:.6g}", flush=True)
        printed = run_model(folder, parameters)
        model = model_power(printed)
        for name, value in figures(printed, ["efficiency_pct", "power_mw", "skew_ps"]).items():
            print(f"{name.replace('_', '_model_', 1)} = {value:.6g}")
        print(f"pout_model_dbm = {model:.6g}")
        print(f"pout_error_db = {abs(model - transistors):.6g}")
    except (MeasurementError, SimulationError, decks.DeckError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        progress(f"simulations and model took {usage.ru_utime + usage.ru_stime:.1f} CPU-seconds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
