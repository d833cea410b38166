#!/usr/bin/env python3
"""Datasheet plots from a system testbench run."""
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.rawfile import read_raw, vector  # noqa: E402
from measure.signal import resample  # noqa: E402

CARRIER_HZ = 2.4e9


def panel(axis, time, traces, label):
    for name, values in traces:
        axis.plot(time, values, label=name)
    axis.set_ylabel(label)
    axis.grid(alpha=0.3)
    if len(traces) > 1:
        axis.legend(loc="center right")


def save(figure, title, path):
    figure.axes[-1].set_xlabel("time (ns)")
    figure.suptitle(title)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    print(f"plot: {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="system.raw of a system testbench run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vmid", type=float, default=1.2)
    parser.add_argument("--output", default="doc/img")
    args = parser.parse_args(argv)
    waves = read_raw(args.raw)
    time = waves["time"] * 1e9
    output = Path(args.output)
    output.mkdir(parents=True, exist_ok=True)

    # Plot the code during the search
    code = sum((vector(waves, f"code{bit}") > args.vmid / 2).astype(int) << bit for bit in range(5))
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    panel(axes[0], time, [("CODE", code)], "CODE")
    axes[0].set_ylim(-1, 32)
    panel(axes[1], time, [("TRIM_START", vector(waves, "trim_start")),
                          ("TRIM_DONE", vector(waves, "trim_done"))], "V")
    save(figure, f"Trim search, system testbench, blocks schematic, core extracted, {args.corner}",
         output / f"trim_{args.corner}.png")

    # Plot the settled output
    window = time > time[-1] - 2.0
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    panel(axes[0], time[window], [("GN", vector(waves, "xdut.gn")[window]),
                                  ("GP", vector(waves, "xdut.gp")[window])], "V")
    panel(axes[1], time[window], [("OUT", vector(waves, "out")[window]),
                                  ("50 ohm load", vector(waves, "load")[window])], "V")
    save(figure, f"Gate drives and output after trim, blocks schematic, core extracted, {args.corner}",
         output / f"output_{args.corner}.png")

    # Plot the load spectrum over the last whole cycles
    cycles = 4
    points = 256
    stop = waves["time"][-1]
    start = stop - cycles / CARRIER_HZ
    _, load = resample(waves["time"], vector(waves, "load"), start, stop, cycles * points)
    amplitude = 2.0 * np.abs(np.fft.rfft(load)) / load.size
    watts = amplitude**2 / (2.0 * 50.0)
    harmonics = np.arange(1, 11)
    level = 10.0 * np.log10(np.maximum(watts[harmonics * cycles], 1e-15) / 1e-3)
    figure, axis = plt.subplots(1, 1, figsize=(7, 3.2))
    axis.bar(harmonics * CARRIER_HZ / 1e9, level - (-80.0), bottom=-80.0, width=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("power into 50 ohm (dBm)")
    axis.set_ylim(-80, 20)
    axis.grid(alpha=0.3)
    figure.suptitle(f"Load spectrum after trim, {cycles} whole cycles, blocks schematic, core extracted, "
                    f"{args.corner}")
    figure.tight_layout()
    figure.savefig(output / f"spectrum_{args.corner}.png", dpi=80)
    print(f"plot: {output / f'spectrum_{args.corner}.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
