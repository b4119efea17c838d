#!/usr/bin/env python3
"""Input-referred noise of the PGA from the noise bench's .noise figures plus 2kT/Cin."""

import argparse
import math
import os
import re
import sys

BOLTZMANN = 1.380649e-23
NEEDED = ("cin_f", "vq_sq", "vo_sq")


class EstimateError(Exception):
    pass


def read_figures(path):
    """The 'name = number' lines of an ngspice log; a name printed twice keeps its last value."""
    if not os.path.isfile(path):
        raise EstimateError(f"{path}: no such log")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if match:
                try:
                    found[match[1].lower()] = float(match[2])
                except ValueError:
                    raise EstimateError(f"{path}: {match[1]} is not a number: {match[2]}") from None
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise EstimateError(f"{path}: no figure {', '.join(missing)}")
    return found


def estimate(cin, vq_sq, vo_sq, gain, temp_c):
    """Three terms, each counted once: kT/Cin frozen on each side's A node, the p1 sampled charge
    referred to the input, and the p2 output noise over the gain squared."""
    if cin <= 0 or gain <= 0 or vq_sq < 0 or vo_sq < 0 or temp_c < -273.15:
        raise EstimateError("a capacitance, gain or noise power is out of range")
    sampled = 2 * BOLTZMANN * (temp_c + 273.15) / cin
    transfer = vo_sq / gain**2
    total = sampled + vq_sq + transfer
    return {
        "vn_in_uvrms": 1e6 * math.sqrt(total),
        "ktc_uvrms": 1e6 * math.sqrt(sampled),
        "p1_uvrms": 1e6 * math.sqrt(vq_sq),
        "p2_uvrms": 1e6 * math.sqrt(transfer),
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="?", help="the noise bench's log (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--gain", type=float, default=None)
    parser.add_argument("--temp", type=float, default=None, help="Celsius (default: $SIGNOFF_TEMP)")
    options = parser.parse_args(arguments)
    try:
        log = options.log or (os.path.join(os.environ["SIGNOFF_DIR"], "run.log") if "SIGNOFF_DIR" in os.environ else None)
        gain = options.gain if options.gain is not None else float(os.environ.get("SIGNOFF_GAIN", "nan"))
        temp = options.temp if options.temp is not None else float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if log is None:
            raise EstimateError("no log: give one or set SIGNOFF_DIR")
        if not (math.isfinite(gain) and math.isfinite(temp)):
            raise EstimateError("no gain or temperature: give --gain and --temp or set SIGNOFF_GAIN and SIGNOFF_TEMP")
        figures = read_figures(log)
        result = estimate(figures["cin_f"], figures["vq_sq"], figures["vo_sq"], gain, temp)
    except EstimateError as error:
        print(f"noise_estimate: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
