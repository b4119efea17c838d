#!/usr/bin/env python3
"""Datasheet plots of saicds_pga from the run folders of signoff sim or signoff run."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy

import pga_measure

FULL_SCALE = pga_measure.FULL_SCALE
GAINS = (8, 2)
WAVE_CYCLES = 100              # as the wave bench's post asks
SINE_START = 36 * 4e-6 - 1e-6  # tsine of benches/wave.sp
SETTLE_INDEX = 3               # the full-scale sample that the settle bench judges
SETTLE_LIMIT = 0.05            # % of the final value
LOOPS = {"az": "auto-zero loop (p1)", "cm": "CMFB loop (p2)"}
SAMPLE_RATE = 250e3
SPECTRUM_POINTS = 4096
HARMONICS = range(2, 10)
FLOOR = 1e-15                  # amplitudes below this are drawn at it, in V
DPI = 80
GENERATOR = "scripts/plot_datasheet.py"


class PlotError(Exception):
    pass


# RUN FOLDERS

def run_folder(bench, corner, gain):
    folder = Path(bench) / f"{corner}_gain_{gain}"
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    return folder


def conditions(folder):
    """Corner, supply and temperature from the title line of the run's deck, and the netlist it simulated."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise PlotError(f"{deck}: no such deck")
    lines = deck.read_text(errors="replace").splitlines()
    match = re.match(r"\*\s*run at (\S+), (\S+) V, (\S+) C\s*$", lines[0] if lines else "", re.IGNORECASE)
    if not match:
        raise PlotError(f"{deck}: the title line does not name the corner, supply and temperature")
    try:
        vdd, temperature = float(match[2]), float(match[3])
    except ValueError:
        raise PlotError(f"{deck}: the title line does not name the corner, supply and temperature") from None
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise PlotError(f"{cells}: no such file, so the netlist is unknown")
    extracted = re.search(r"(?mi)^\*.*\bextracted\b", cells.read_text(errors="replace"))
    return {"corner": match[1], "vdd": vdd, "temperature": temperature,
            "netlist": "extracted core" if extracted else "schematic"}


def read(path):
    try:
        return pga_measure.read_record(str(path))
    except pga_measure.MeasureError as error:
        raise PlotError(str(error)) from None


def measured(path, function, *arguments):
    try:
        return function(*arguments)
    except pga_measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None


def caption(where, run):
    return f"{where['corner']} ({where['vdd']:g} V, {where['temperature']:g} C), {where['netlist']}, {run}"


# TRANSFER

def transfer(bench, corner):
    """Each range's wave samples: ideal output, output and error in % of full scale."""
    ranges = {}
    for gain in GAINS:
        folder = run_folder(bench, corner, gain)
        where = conditions(folder)
        path = folder / "wave.txt"
        found = measured(path, pga_measure.samples, read(path), where["vdd"])
        if len(found) < WAVE_CYCLES:
            raise PlotError(f"{path}: {len(found)} samples, fewer than {WAVE_CYCLES}")
        ideal = numpy.array([gain * sample["vin"] for sample in found])
        output = numpy.array([sample["vout"] for sample in found])
        ranges[gain] = {
            "ideal": ideal,
            "output": output,
            "error": 100 * (output - ideal) / FULL_SCALE,
            "sine": numpy.array([sample["t_in"] >= SINE_START for sample in found]),
            "where": where,
        }
    return ranges


# SETTLING

def settling_error(output, final):
    """Distance from the final value, in % of it."""
    if final == 0 or not math.isfinite(final):
        raise PlotError("the final value must be finite and not zero")
    return 100 * numpy.abs(numpy.asarray(output, dtype=float) - final) / abs(final)


def settling(bench, corner):
    """The full-scale p2 of the settle record, timed from the rising edge of P2E."""
    folder = run_folder(bench, corner, 8)
    where = conditions(folder)
    vdd = where["vdd"]
    normal_path, long_path = folder / "settle_normal.txt", folder / "settle_long.txt"
    normal, stretched = read(normal_path), read(long_path)
    figure = measured(normal_path, pga_measure.settle, normal, stretched, vdd, SETTLE_INDEX)
    sample = measured(normal_path, pga_measure.samples, normal, vdd)[SETTLE_INDEX]
    final = measured(long_path, pga_measure.samples, stretched, vdd)[SETTLE_INDEX]["vout"]

    time = numpy.array(normal[next(iter(normal))])
    p2e = measured(normal_path, pga_measure.column, normal, "v(p2e)")
    starts = [edge for edge in pga_measure.crossings(time, p2e, vdd / 2, "rise") if edge < sample["t_out"]]
    if not starts:
        raise PlotError(f"{normal_path}: P2E does not rise before sample {SETTLE_INDEX}")
    start, stop = starts[-1], sample["t_out"]
    output = numpy.array(normal["v(outp)"]) - numpy.array(normal["v(outn)"])
    inside = (time > start) & (time < stop)
    times = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.concatenate(([pga_measure.value_at(time, output, start)], output[inside], [sample["vout"]]))
    return {
        "time": times - start,
        "output": values,
        "error": settling_error(values, final),
        "final": final,
        "sample_time": stop - start,
        "sample_error": figure["err_pct"],
        "where": where,
    }


# LOOPS

def loop_gain(path, loop):
    record = read(path)
    expected = ["frequency", f"t_{loop}_db", f"t_{loop}_ph"]
    if list(record) != expected:
        raise PlotError(f"{path}: columns {' '.join(record)}, expected {' '.join(expected)}")
    frequency, magnitude, phase = (numpy.array(record[name]) for name in expected)
    if frequency[0] <= 0:
        raise PlotError(f"{path}: frequencies must be positive")
    return frequency, magnitude, phase


def phase_margin(frequency, magnitude, phase):
    """Unity-gain frequency and phase margin where |T| first falls through 0 dB, as the loops bench measures them."""
    for index in range(1, len(frequency)):
        before, after = magnitude[index - 1], magnitude[index]
        if before > 0 >= after:
            share = before / (before - after)
            crossing = frequency[index - 1] + share * (frequency[index] - frequency[index - 1])
            return crossing, 180 + phase[index - 1] + share * (phase[index] - phase[index - 1])
    raise PlotError("the loop gain never falls through 0 dB")


def loops(bench, corner):
    found = {}
    for gain in GAINS:
        folder = run_folder(bench, corner, gain)
        where = conditions(folder)
        for loop in LOOPS:
            path = folder / f"loops_{loop}_gain.txt"
            frequency, magnitude, phase = loop_gain(path, loop)
            try:
                crossing, margin = phase_margin(frequency, magnitude, phase)
            except PlotError as error:
                raise PlotError(f"{path}: {error}") from None
            found[loop, gain] = {"frequency": frequency, "magnitude": magnitude, "phase": phase,
                                 "crossing": crossing, "margin": margin, "where": where}
    return found


# SPECTRUM

def read_model_output(path):
    """Rows of the model runner's output, one a sample: range code (0 for gain 8), vin_diff, vout_diff."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such record")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        try:
            if len(words) != 3 or words[0] not in ("0", "1"):
                raise ValueError
            vin, vout = float(words[1]), float(words[2])
        except ValueError:
            raise PlotError(f"{path}:{number}: not 'range vin_diff vout_diff'") from None
        if not (math.isfinite(vin) and math.isfinite(vout)):
            raise PlotError(f"{path}:{number}: a value is not finite")
        rows.append((int(words[0]), vin, vout))
    return rows


def tone_record(rows, points=SPECTRUM_POINTS):
    """The last samples of the record, which hold the tone at gain 8."""
    if len(rows) < points:
        raise PlotError(f"{len(rows)} samples, fewer than the {points} of the spectrum")
    last = rows[-points:]
    if any(code != 0 for code, _, _ in last):
        raise PlotError(f"the last {points} samples are not all at gain 8")
    return numpy.array([vout for _, _, vout in last])


def amplitudes(record):
    """Peak amplitude of each bin from DC to Nyquist, rectangular window."""
    record = numpy.asarray(record, dtype=float)
    count = len(record)
    if count < 16 or count & (count - 1):
        raise PlotError(f"{count} points, not a power of two of 16 or more")
    if not numpy.all(numpy.isfinite(record)):
        raise PlotError("the record holds a value that is not finite")
    found = 2 * numpy.abs(numpy.fft.rfft(record)) / count
    found[0] /= 2
    found[-1] /= 2
    return found


def folded(bin_number, count):
    place = bin_number % count
    return count - place if place > count // 2 else place


def harmonics(found):
    """Fundamental bin, the bin of each harmonic folded about Nyquist, and THD in dB."""
    count = 2 * (len(found) - 1)
    fundamental = 1 + int(numpy.argmax(found[1:-1]))
    power = numpy.sum(found[1:-1] ** 2) / 2 + found[-1] ** 2
    # A tone between bins spreads over its neighbours, and then no harmonic bin is meaningful.
    if found[fundamental] ** 2 / 2 < power / 2:
        raise PlotError(f"bin {fundamental} holds less than half of the AC power, so the tone is not coherent")
    places = {}
    for order in HARMONICS:
        place = folded(order * fundamental, count)
        if place in (0, fundamental) or place in places.values():
            raise PlotError(f"harmonic {order} of bin {fundamental} folds onto another component")
        places[order] = place
    distortion = sum(found[place] ** 2 for place in places.values())
    thd = 10 * math.log10(distortion / found[fundamental] ** 2) if distortion > 0 else -math.inf
    return fundamental, places, thd


def dbfs(values):
    return 20 * numpy.log10(numpy.maximum(values, FLOOR) / FULL_SCALE)


def spectrum(path):
    rows = read_model_output(path)
    try:
        found = amplitudes(tone_record(rows))
        fundamental, places, thd = harmonics(found)
    except PlotError as error:
        raise PlotError(f"{path}: {error}") from None
    return {"amplitude": found, "fundamental": fundamental, "harmonics": places, "thd": thd}


# PLOTS

def finish(figure, path, text, run):
    figure.text(0.01, 0.005, text, fontsize=7, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": GENERATOR, "Source": run, "Description": text})


def plot_transfer(pyplot, ranges, path, run):
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(7, 5.4), sharex=True, height_ratios=(3, 2))
    top.plot([-FULL_SCALE, FULL_SCALE], [-FULL_SCALE, FULL_SCALE], color="0.75", linewidth=3, label="ideal")
    for gain, color in zip(GAINS, ("C0", "C1")):
        found = ranges[gain]
        stair, sine = ~found["sine"], found["sine"]
        top.plot(found["ideal"][stair], found["output"][stair], "s", color=color, markersize=4, fillstyle="none",
                 label=f"gain {gain}, staircase")
        top.plot(found["ideal"][sine], found["output"][sine], ".", color=color, markersize=4,
                 label=f"gain {gain}, 2.5 kHz sine")
        worst = numpy.max(numpy.abs(found["error"]))
        bottom.plot(found["ideal"][stair], found["error"][stair], "s", color=color, markersize=4, fillstyle="none")
        bottom.plot(found["ideal"][sine], found["error"][sine], ".", color=color, markersize=4,
                    label=f"gain {gain}: worst {worst:.3f} %")
    top.set_ylabel("output sample (V, differential)")
    top.set_title(f"Transfer at the end of p2, wave bench, {len(ranges[8]['output'])} samples a range", fontsize=10)
    top.legend(loc="upper left", fontsize=8)
    bottom.axhline(0, color="0.6", linewidth=0.8)
    bottom.set_xlabel("G x sampled input (V, differential)")
    bottom.set_ylabel("error (% of FS)")
    bottom.legend(loc="best", fontsize=8)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    finish(figure, path, caption(ranges[8]["where"], run), run)


def plot_settling(pyplot, found, path, run):
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(7, 5.4), sharex=True)
    time = 1e6 * found["time"]
    top.plot(time, found["output"], color="C0")
    top.axhline(found["final"], color="0.5", linestyle="--", linewidth=0.8, label=f"final value {found['final']:.4f} V")
    top.set_ylabel("output (V, differential)")
    top.set_title("Full-scale step in p2, gain 8, settle bench", fontsize=10)
    top.legend(loc="lower right", fontsize=8)
    bottom.semilogy(time, found["error"], color="C0")
    bottom.axhline(SETTLE_LIMIT, color="C3", linestyle="--", linewidth=1, label=f"limit {SETTLE_LIMIT} %")
    bottom.plot(1e6 * found["sample_time"], found["sample_error"], "o", color="C3",
                label=f"at the sample instant: {found['sample_error']:.4f} %")
    bottom.set_ylim(max(1e-5, found["error"].min() / 3), 200)
    bottom.set_xlabel("time from the rising edge of P2E (us)")
    bottom.set_ylabel("settling error (% of final)")
    bottom.legend(loc="upper right", fontsize=8)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    finish(figure, path, caption(found["where"], run) + ", final value from the run with p2 ten times longer", run)


def plot_loops(pyplot, found, path, run):
    figure, axes = pyplot.subplots(2, 2, figsize=(8, 5.4), sharex=True)
    for column, (loop, title) in enumerate(LOOPS.items()):
        magnitude, phase = axes[0][column], axes[1][column]
        for gain, color in zip(GAINS, ("C0", "C1")):
            entry = found[loop, gain]
            label = f"gain {gain}: PM {entry['margin']:.1f} deg at {entry['crossing'] / 1e6:.3g} MHz"
            magnitude.semilogx(entry["frequency"], entry["magnitude"], color=color, label=label)
            phase.semilogx(entry["frequency"], entry["phase"], color=color)
            phase.plot(entry["crossing"], entry["margin"] - 180, "o", color=color, markersize=4)
        magnitude.axhline(0, color="0.5", linewidth=0.8)
        phase.axhline(-180, color="0.5", linewidth=0.8)
        magnitude.set_title(title, fontsize=10)
        magnitude.legend(loc="lower left", fontsize=8)
        phase.set_xlabel("frequency (Hz)")
        for axis in (magnitude, phase):
            axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("|T| (dB)")
    axes[1][0].set_ylabel("phase of T (deg)")
    finish(figure, path, caption(found["az", 8]["where"], run) + ", loop gain by double injection", run)


def plot_spectrum(pyplot, found, path, corner, run):
    figure, axis = pyplot.subplots(figsize=(7, 4))
    level = dbfs(found["amplitude"])
    count = 2 * (len(level) - 1)
    frequency = SAMPLE_RATE * numpy.arange(len(level)) / count
    axis.semilogx(frequency[1:], level[1:], color="C0", linewidth=0.8)
    fundamental = found["fundamental"]
    axis.plot(frequency[fundamental], level[fundamental], "o", color="C3", markersize=4)
    for order, place in found["harmonics"].items():
        axis.plot(frequency[place], level[place], "v", color="C3", markersize=4)
        axis.annotate(str(order), (frequency[place], level[place]), textcoords="offset points", xytext=(0, 6),
                      ha="center", fontsize=7, color="C3")
    axis.set_ylim(max(-200, level[1:].min() - 10), 10)
    axis.set_xlim(frequency[1], frequency[-1])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS (1.0 V peak)")
    axis.set_title(f"Model output, gain 8, {count} points: {frequency[fundamental] / 1e3:.3g} kHz at "
                   f"{level[fundamental]:.2f} dBFS, THD {found['thd']:.1f} dB", fontsize=10)
    axis.grid(alpha=0.3)
    finish(figure, path, f"model at {corner}, {run}, rectangular window on a coherent tone, THD from harmonics 2 to 9", run)


# COMMAND

def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wave", help="the wave bench's folder, holding CORNER_gain_8 and CORNER_gain_2")
    parser.add_argument("--settle", help="the settle bench's folder, holding CORNER_gain_8")
    parser.add_argument("--loops", help="the loops bench's folder, holding CORNER_gain_8 and CORNER_gain_2")
    parser.add_argument("--spectrum", help="the model runner's output record, 'range vin_diff vout_diff' a line")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", required=True, help="the run that made the records, named in every plot")
    parser.add_argument("-o", "--output", default="doc", help="folder of the PNG files")
    options = parser.parse_args(arguments)
    if not any((options.wave, options.settle, options.loops, options.spectrum)):
        parser.error("give at least one of --wave, --settle, --loops and --spectrum")

    # RECORDS
    # Every record is read and checked before any plot is written.
    try:
        found = {}
        if options.wave:
            found["transfer"] = transfer(options.wave, options.corner)
        if options.settle:
            found["settling"] = settling(options.settle, options.corner)
        if options.loops:
            found["loops"] = loops(options.loops, options.corner)
        if options.spectrum:
            found["spectrum"] = spectrum(options.spectrum)
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    # PLOTS
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(options.output)
    folder.mkdir(parents=True, exist_ok=True)
    for name, data in found.items():
        path = folder / f"datasheet_{name}.png"
        if name == "transfer":
            plot_transfer(pyplot, data, path, options.run)
        elif name == "settling":
            plot_settling(pyplot, data, path, options.run)
        elif name == "loops":
            plot_loops(pyplot, data, path, options.run)
        else:
            plot_spectrum(pyplot, data, path, options.corner, options.run)
        pyplot.close("all")
        print(f"{path}: {path.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
