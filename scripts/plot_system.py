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
    axes[0].plot(time, code, color="tab:blue")
    axes[0].set_ylabel("CODE")
    axes[0].set_ylim(-1, 32)
    axes[0].grid(alpha=0.3)
    axes[1].plot(time, vector(waves, "trim_start"), label="TRIM_START")
    axes[1].plot(time, vector(waves, "trim_done"), label="TRIM_DONE")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (ns)")
    axes[1].legend(loc="center right")
    axes[1].grid(alpha=0.3)
    figure.suptitle(f"Trim search, system testbench, schematic, {args.corner}")
    figure.tight_layout()
    figure.savefig(output / f"trim_{args.corner}.png", dpi=80)
    print(f"plot: {output / f'trim_{args.corner}.png'}")

    # Plot the settled output
    end = time[-1]
    window = time > end - 2.0
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    axes[0].plot(time[window], vector(waves, "xdut.gn")[window], label="GN")
    axes[0].plot(time[window], vector(waves, "xdut.gp")[window], label="GP")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="center right")
    axes[0].grid(alpha=0.3)
    axes[1].plot(time[window], vector(waves, "out")[window], label="OUT")
    axes[1].plot(time[window], vector(waves, "load")[window], label="50 ohm load")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (ns)")
    axes[1].legend(loc="center right")
    axes[1].grid(alpha=0.3)
    figure.suptitle(f"Gate drives and output after trim, schematic, {args.corner}")
    figure.tight_layout()
    figure.savefig(output / f"output_{args.corner}.png", dpi=80)
    print(f"plot: {output / f'output_{args.corner}.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
