"""Trim search through the stock flow."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
STAGE = Path("ihp-sg13g2") / "trim_search" / "base"
ORFS_FOLDERS = ("logs", "objects", "reports", "results")
OWN_REPORTS = ("flow.log", "checks.log", "final_drc.rpt", "timing_slow.log", "timing_fast.log")
CORES = 2
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
# OpenSTA gives 1e30 ns when no path is constrained
NO_PATH_NS = 1e6
FLOW_MINUTES = 20
TOOL_MINUTES = 5

DRC_HEADER = re.compile(r"violation type: \S")
DRC_BOX = re.compile(r"\s+bbox = \(")
DRC_DETAIL = re.compile(r"\s+\S")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.$")
SLACK = re.compile(r"timing: (setup|hold)_slack_ns (\S+)$")


def progress(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return path.read_text(errors="replace")


def count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise MeasurementError(f"{what} is not a count: {text!r}")
    return int(text)


def drc_violations(path):
    """Violations in a DRC report of the detailed router, which is empty when it found none."""
    violations = 0
    boxed = True
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        if DRC_HEADER.match(line):
            if not boxed:
                raise MeasurementError(f"{path}:{number}: violation {violations} has no bounding box")
            violations += 1
            boxed = False
        elif violations and DRC_BOX.match(line):
            boxed = True
        elif not (violations and DRC_DETAIL.match(line)):
            raise MeasurementError(f"{path}:{number}: unexpected line {line.strip()!r}")
    if not boxed:
        raise MeasurementError(f"{path}: violation {violations} has no bounding box")
    return violations


def router_violations(path):
    """The count of the router's last iteration, from a log in which routing completed."""
    last = None
    done = False
    for line in read_text(path).splitlines():
        match = ROUTE_COUNT.search(line.strip())
        if match:
            last = count(match.group(1), "the router's violation count")
            done = False
        elif line.strip() == ROUTE_DONE:
            done = True
    if last is None:
        raise MeasurementError(f"{path} gives no violation count of the detailed router")
    if not done:
        raise MeasurementError(f"{path} does not show detailed routing completed after its last count")
    return last


def antenna_violations(path):
    counts = [count(match.group(1), "the antenna count")
              for match in map(ANTENNA_NETS.search, read_text(path).splitlines()) if match]
    if len(counts) != 1:
        raise MeasurementError(f"{path} has {len(counts)} antenna net counts, not one")
    return counts[0]


def slacks(path):
    """Worst setup and hold slack in ns, as flow/timing.tcl prints them."""
    found = {}
    for line in read_text(path).splitlines():
        match = SLACK.match(line.strip())
        if not match:
            continue
        check, text = match.groups()
        if check in found:
            raise MeasurementError(f"{path} gives the {check} slack twice")
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}: {check} slack is not a number: {text!r}") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise MeasurementError(f"{path}: {check} slack {text} means no constrained path")
        found[check] = value
    missing = {"setup", "hold"} - set(found)
    if missing:
        raise MeasurementError(f"{path} lacks the {' and '.join(sorted(missing))} slack")
    return found["setup"], found["hold"]


def route_violations(drc_report, route_log, final_report, checks_log):
    """Violations after detailed routing, antenna included.

    The router's report must agree with its log. The check of the final layout sees the same wires and the
    fill too, so the larger of the two counts stands.
    """
    reported = drc_violations(drc_report)
    logged = router_violations(route_log)
    if reported != logged:
        raise MeasurementError(f"{drc_report} lists {reported} violations but {route_log} counts {logged}")
    return max(reported, drc_violations(final_report)) + antenna_violations(checks_log)


def figures(out):
    reports = out / "reports" / STAGE
    logs = out / "logs" / STAGE
    lines = [("route_violations", route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log",
                                                   out / "final_drc.rpt", out / "checks.log"))]
    for corner in LIBERTY:
        setup, hold = slacks(out / f"timing_{corner}.log")
        lines += [(f"setup_slack_{corner}_ns", setup), (f"hold_slack_{corner}_ns", hold)]
    return lines


def check_out(out):
    """Keep the run out of the source tree, except under build/."""
    out = out.resolve()
    if out == ROOT or (ROOT in out.parents and ROOT / "build" not in out.parents):
        raise MeasurementError(f"{out} lies in the source tree; give a folder under build/ or elsewhere")
    return out


def run(command, cwd, log, minutes, env=None):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT,
                                    env=env, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise MeasurementError(f"{command[0]} ran past {minutes} minutes; see {log}") from None
        except OSError as error:
            raise MeasurementError(f"{command[0]} can't start: {error}") from None
    if result.returncode != 0:
        raise MeasurementError(f"{command[0]} exited with {result.returncode}; see {log}")


def flow(out):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise MeasurementError("FLOW_HOME does not name the stock flow")
    platform = Path(flow_home) / "platforms" / "ihp-sg13g2"

    # Start from empty stage folders, so that every figure comes from this run
    out.mkdir(parents=True, exist_ok=True)
    for folder in ORFS_FOLDERS:
        shutil.rmtree(out / folder, ignore_errors=True)
    for report in OWN_REPORTS:
        (out / report).unlink(missing_ok=True)

    # Run the flow with a short TMPDIR, because yosys-abc can hang on a long one where TERM is unset
    progress(f"running the stock flow in {out}")
    run(["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"NUM_CORES={CORES}"], out, out / "flow.log", FLOW_MINUTES, dict(os.environ, TMPDIR="/tmp"))

    results = out / "results" / STAGE
    env = dict(os.environ, FLOW_RESULTS=str(results))
    openroad = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit"]

    progress("checking antennas and spacing on the final layout")
    run(openroad + [str(FLOW / "checks.tcl")], out, out / "checks.log", TOOL_MINUTES, env)

    for corner, liberty in LIBERTY.items():
        progress(f"timing the {corner} corner")
        env.update(FLOW_LIBERTY=str(platform / "lib" / liberty), FLOW_SDC=str(FLOW / "constraint.sdc"))
        run(openroad + [str(FLOW / "timing.tcl")], out, out / f"timing_{corner}.log", TOOL_MINUTES, env)

    return figures(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.out:
        print("flow: no run folder (give one or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        lines = flow(check_out(Path(args.out)))
    except MeasurementError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
