"""Logic testbenches of the trim search in Icarus, printed as name = value."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import MeasurementError

IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")
# Guard against a hung simulation; both testbenches end in well under a second
TIMEOUT_S = 120

BENCHES = {
    "reset_test": {
        "sources": ["rtl/trim_search.sv", "benches/logic/reset_test.sv"],
        "plusargs": [],
        "figure": "unknown_outputs",
    },
    "trim_test": {
        "sources": ["rtl/trim_search.sv", "model/yerlin_model.sv", "benches/logic/trim_test.sv"],
        "plusargs": ["+params={root}/tests/cases/model_tt.params"],
        "figure": "failures",
    },
}


def figure_line(text, name):
    """The one line "name = N" of a testbench's output, N a whole number."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S*)\s*$")
    values = [match.group(1) for match in map(pattern.match, text.splitlines()) if match]
    if not values:
        raise MeasurementError(f"no line {name} = N")
    if len(values) > 1:
        raise MeasurementError(f"{name} printed {len(values)} times")
    if not re.fullmatch(r"\d+", values[0]):
        raise MeasurementError(f"{name} = {values[0]} is not a count")
    return int(values[0])


def run(command, log, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise MeasurementError(f"{command[0]} timed out after {TIMEOUT_S} s") from error
    except OSError as error:
        raise MeasurementError(f"{command[0]} did not start: {error}") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def bench(name, run_dir, root):
    setup = BENCHES[name]
    sources = [str(root / source) for source in setup["sources"]]
    image = run_dir / f"{name}.vvp"
    print(f"# compiling {name}", flush=True)
    run([IVERILOG, "-g2012", "-Wall", "-o", str(image), *sources], run_dir / f"{name}_compile.log",
        run_dir)

    print(f"# running {name}", flush=True)
    plusargs = [plusarg.format(root=root) for plusarg in setup["plusargs"]]
    output = run([VVP, "-n", str(image), *plusargs], run_dir / f"{name}.log", run_dir)
    count = figure_line(output, setup["figure"])
    figure = re.compile(rf"^{re.escape(setup['figure'])}\s*=")
    for line in output.splitlines():
        if not figure.match(line) and "$finish called" not in line:
            print(f"# {line}")
    print(f"{setup['figure']} = {count}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="*", help=f"any of {', '.join(BENCHES)}; all by default")
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    unknown = [name for name in args.benches if name not in BENCHES]
    if unknown:
        parser.error(f"unknown testbench {', '.join(unknown)}")
    if not args.run_dir:
        print("logic: no run folder (SIGNOFF_DIR)", file=sys.stderr)
        return 2
    run_dir = Path(args.run_dir).resolve()
    root = Path(args.root).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    failed = False
    for name in args.benches or BENCHES:
        try:
            bench(name, run_dir, root)
        except MeasurementError as error:
            print(f"logic: {name}: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
