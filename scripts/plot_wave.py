#!/usr/bin/env python3
"""Plot the wave bench's samples against the ideal gain, one panel a range."""

import argparse
import sys

import pga_measure


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gain8", help="wave.txt of the gain 8 run")
    parser.add_argument("gain2", help="wave.txt of the gain 2 run")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("-o", "--output", required=True)
    options = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, 1, figsize=(8, 5), sharex=True, dpi=80)
    for axis, path, gain in zip(axes, (options.gain8, options.gain2), (8, 2)):
        try:
            found = pga_measure.samples(pga_measure.read_record(path), options.vdd)
        except pga_measure.MeasureError as error:
            print(f"plot_wave: {path}: {error}", file=sys.stderr)
            return 1
        times = [1e6 * sample["t_out"] for sample in found]
        axis.plot(times, [gain * sample["vin"] for sample in found], color="0.6", linewidth=3, label=f"{gain} x sampled input")
        axis.plot(times, [sample["vout"] for sample in found], ".", color="C0", markersize=4, label="output sample")
        worst = max(abs(sample["vout"] - gain * sample["vin"]) for sample in found)
        axis.set_ylabel("V (differential)")
        axis.set_title(f"gain {gain}: worst error {100 * worst / pga_measure.FULL_SCALE:.3f} % of FS", fontsize=10)
        axis.grid(alpha=0.3)
        axis.legend(loc="upper left", fontsize=8)
    axes[-1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(options.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
