"""Drain-stress attempts on the core"""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import MeasurementError

CONFIG = "signoff/yerlin_core.toml"
NOMINAL_CS = "0.663p"
# Below 0.663 pF the load turns capacitive, above it inductive
DETUNED_CS = ("0.5p", "0.6p", "0.8p", "1p", "1.5p", "3p")
# Low-side carrier delay that centres the rising and falling skews of the aligned core at each corner
CORNER_SKEW = {"tt": "23p", "fast_cold": "17p"}
# Most dead time that keeps both skews near the 5 ps row at tt
ROW_DEAD = "5p"
DESIGNED_DEAD = "40p"

NOTE = re.compile(r"#\s*drain stress worst:\s*(\S+)\s+vds\s+([-+0-9.eE]+)\s*V\s+at\s+([-+0-9.eE]+)\s*ns")
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")
COLUMNS = ("pout_dbm", "efficiency_pct", "skew_rise_ps", "skew_fall_ps", "drain_stress_settled_v")


def cases():
    """Attempt number, corner, Cs and dead time of every run."""
    runs = []
    for corner in CORNER_SKEW:
        runs.append((1, corner, NOMINAL_CS, "0"))
        for cs in DETUNED_CS:
            runs.append((2, corner, cs, "0"))
            runs.append((2, corner, cs, ROW_DEAD))
        for cs in (NOMINAL_CS,) + DETUNED_CS:
            runs.append((3, corner, cs, DESIGNED_DEAD))
    return runs


def read_result(text):
    """Figures and the worst drain-stress device of one core run's measurement log."""
    figures = {}
    worst = None
    for line in text.splitlines():
        note = NOTE.match(line.strip())
        if note:
            worst = (note.group(1), float(note.group(2)), float(note.group(3)))
            continue
        figure = FIGURE.match(line)
        if figure:
            try:
                figures[figure.group(1)] = float(figure.group(2))
            except ValueError as error:
                raise MeasurementError(f"figure {figure.group(1)} is not a number: {figure.group(2)}") from error
    if worst is None:
        raise MeasurementError("the log names no drain-stress device; was the run made with stress=1?")
    missing = [name for name in COLUMNS + ("drain_stress_v",) if name not in figures]
    if missing:
        raise MeasurementError(f"the log lacks {', '.join(missing)}")
    if abs(figures["drain_stress_v"] - worst[1]) > 1e-3:
        raise MeasurementError("the drain-stress figure and its note disagree")
    return figures, worst


def stress_of(result, settled=False):
    _, figures, worst = result
    return figures["drain_stress_settled_v"] if settled else worst[1]


def best(results, settled=False):
    """The setting with the least drain stress at its worst corner; results hold (case, figures, worst).

    Returns the run that sets that setting's figure, judged over the whole run or the settled cycles.
    """
    if not results:
        raise MeasurementError("no runs to compare")
    settings = {}
    for result in results:
        attempt, _, cs, dead = result[0]
        key = (attempt, cs, dead)
        if key not in settings or stress_of(result, settled) > stress_of(settings[key], settled):
            settings[key] = result
    return min(settings.values(), key=lambda result: stress_of(result, settled))


def run_case(case, out_root):
    attempt, corner, cs, dead = case
    name = f"a{attempt}_{corner}_cs{cs}_dead{dead}"
    out = Path(out_root) / name
    command = ["signoff", "sim", CONFIG, "core", "--corner", corner, "--schematic",
               "--at", "stress=1", "--at", f"cs={cs}", "--at", f"dead={dead}",
               "--at", f"skew={CORNER_SKEW[corner]}", "--out", str(out)]
    print(f"running {name}", flush=True)
    subprocess.run(command, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, check=False)
    logs = sorted(out.glob("spec/core/*/post.log"))
    if len(logs) != 1:
        raise MeasurementError(f"{name}: expected one measurement log, found {len(logs)}")
    figures, worst = read_result(logs[0].read_text())
    return case, figures, worst


def table(results):
    lines = ["| Attempt | Corner | Cs | Dead time | Worst device | Vds (V) | At (ns) | Settled Vds (V) "
             "| Skew rise (ps) | Skew fall (ps) | Pout (dBm) | Efficiency (%) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for (attempt, corner, cs, dead), figures, (device, value, time) in results:
        lines.append(f"| {attempt} | {corner} | {cs}F | {dead}s | {device.removeprefix('xcore.')} | {value:.3f} "
                     f"| {time:.3f} | {figures['drain_stress_settled_v']:.3f} | {figures['skew_rise_ps']:.1f} | {figures['skew_fall_ps']:.1f} "
                     f"| {figures['pout_dbm']:.2f} | {figures['efficiency_pct']:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/signoff/drain_attempts")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    # Run every case, two at a time
    try:
        with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
            results = list(pool.map(lambda case: run_case(case, args.out), cases()))
    except MeasurementError as error:
        print(f"attempts: {error}", file=sys.stderr)
        return 1

    # Print the table and the best setting of each attempt
    print(table(results))
    for attempt in (1, 2, 3):
        runs = [result for result in results if result[0][0] == attempt]
        for settled, span in ((False, "whole run"), (True, "settled cycles")):
            choice = best(runs, settled)
            (_, corner, cs, dead), figures, (device, _, _) = choice
            print(f"attempt {attempt}, {span}: {stress_of(choice, settled):.3f} V at worst ({corner}), "
                  f"Cs {cs}F, dead time {dead}s, skew {figures['skew_rise_ps']:.1f}/{figures['skew_fall_ps']:.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
