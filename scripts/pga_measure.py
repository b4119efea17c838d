#!/usr/bin/env python3
"""Figures of the saicds_pga transient benches, taken from the sample records that the decks write."""

import argparse
import math
import os
import sys

FULL_SCALE = 1.0      # differential peak output, V (2.0 Vppd)
HOLD_DELAY = 50e-9    # the next sampler's capacitors are read this long after P2E falls
SETTLE_CYCLES = 0     # dcgain starts settled, so it keeps its first sample
TOLERANCE_FS = 0.001  # start-up: every later sample within 0.1 % of full scale
CM_WINDOW = 0.050     # start-up and first-sample CM window, V
EDGE_START = 0.95     # a phase has started to fall once it is below this share of vdd
EDGE_LEAD = 2e-9      # samples are read this long before that, s
SETTLED_ZERO = range(16, 20)  # wave: cycles of the staircase's zero level, the CMFB long settled


class MeasureError(Exception):
    pass


# RECORDS

def read_record(path):
    """A wrdata file written with wr_singlescale and wr_vecnames: one header line, then columns."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such record")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: a value is not a number") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns.get(names[0])
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def column(record, name):
    try:
        return record[name.lower()]
    except KeyError:
        raise MeasureError(f"the record has no column {name}") from None


def crossings(time, values, level, edge):
    """Times at which values cross level, rising or falling, by linear interpolation."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (edge == "rise" and before < 0 <= after) or (edge == "fall" and before > 0 >= after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"no value at {moment:.4g} s, outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (moment - time[low]) / span if span else 0.0
    return values[low] + share * (values[high] - values[low])


# SAMPLES

def edge_starts(time, values, vdd):
    """Times 2 ns before each falling edge leaves the rail, taken where it crosses 95 % of vdd."""
    return [moment - EDGE_LEAD for moment in crossings(time, values, EDGE_START * vdd, "fall")]


def samples(record, vdd):
    """One entry a cycle: the input before p1e falls, and the output before P2E falls.

    S3's kick moves the input pins by tens of uV once p1e starts to fall, and the next sampler's
    turn-off moves the output as soon as P2E starts to fall, so both are read just before their
    edges leave the rail. The value held on the sampler's capacitors is kept beside it.
    """
    time = record[next(iter(record))]
    p1e, p2e = column(record, "v(xdut.p1e)"), column(record, "v(p2e)")
    inp, inn = column(record, "v(inp)"), column(record, "v(inn)")
    outp, outn = column(record, "v(outp)"), column(record, "v(outn)")
    sampp, sampn = column(record, "v(sampp)"), column(record, "v(sampn)")
    vcm = column(record, "v(xdut.vcm)")
    taken = edge_starts(time, p1e, vdd)
    opening = edge_starts(time, p2e, vdd)
    closed = crossings(time, p2e, vdd / 2, "fall")
    found = []
    for moment in opening:
        before = [edge for edge in taken if edge < moment]
        after = [edge for edge in closed if edge > moment]
        if not before or not after or moment < time[0] or after[0] + HOLD_DELAY > time[-1]:
            continue
        start, read = before[-1], after[0] + HOLD_DELAY
        if start < time[0]:
            continue
        found.append({
            "t_in": start,
            "t_out": moment,
            "vin": value_at(time, inp, start) - value_at(time, inn, start),
            "vout": value_at(time, outp, moment) - value_at(time, outn, moment),
            "held": value_at(time, sampp, read) - value_at(time, sampn, read),
            "cm": (value_at(time, outp, moment) + value_at(time, outn, moment)) / 2 - value_at(time, vcm, moment),
        })
    if not found:
        raise MeasureError("the record holds no complete sample")
    return found


def nominal_gains(record, found, vdd, fixed):
    """Gain each sample should have: G32 and RANGE as latched at the rising edge of p1 before its
    input was taken. G32 high is gain 32 whatever RANGE is."""
    if fixed is not None:
        return [fixed] * len(found)
    time = record[next(iter(record))]
    p1, range_pin, g32_pin = column(record, "v(xdut.p1)"), column(record, "v(range)"), column(record, "v(g32)")
    rises = crossings(time, p1, vdd / 2, "rise")
    gains = []
    for sample in found:
        before = [edge for edge in rises if edge < sample["t_in"]]
        moment = before[-1] if before else time[0]
        if value_at(time, g32_pin, moment) > vdd / 2:
            gains.append(32)
        else:
            gains.append(2 if value_at(time, range_pin, moment) > vdd / 2 else 8)
    return gains


# FIGURES

def sample_errors(record, found, vdd, gain):
    """Output and held errors of each sample against its nominal gain, V."""
    gains = nominal_gains(record, found, vdd, gain)
    errors = [abs(sample["vout"] - expected * sample["vin"]) for sample, expected in zip(found, gains)]
    held = [abs(sample["held"] - expected * sample["vin"]) for sample, expected in zip(found, gains)]
    return errors, held


def wave(record, vdd, gain, cycles):
    found = samples(record, vdd)
    if len(found) < cycles:
        raise MeasureError(f"{len(found)} samples, fewer than the {cycles} cycles asked for")
    errors, held = sample_errors(record, found, vdd, gain)
    return {
        "err_pct_fs": 100 * max(errors) / FULL_SCALE,
        "held_err_pct_fs": 100 * max(held) / FULL_SCALE,
        "samples": len(found),
        "cm_first_mv": 1000 * abs(found[0]["cm"]),
    }


def userbench(record, vdd, skip, cycles):
    """Worst sample error after the first skip samples, which the start from the operating point takes."""
    found = samples(record, vdd)
    if len(found) < skip + cycles:
        raise MeasureError(f"{len(found)} samples, fewer than {skip} skipped and {cycles} measured")
    kept = found[skip:]
    errors, _ = sample_errors(record, kept, vdd, None)
    worst = max(range(len(kept)), key=lambda index: errors[index])
    return {
        "err_pct_fs": 100 * errors[worst] / FULL_SCALE,
        "worst_sample": skip + worst,
        "samples": len(kept),
    }


def dcgain(record, vdd, gain):
    found = samples(record, vdd)[SETTLE_CYCLES:]
    step = FULL_SCALE / gain / 2
    plus = [sample for sample in found if sample["vin"] > step]
    minus = [sample for sample in found if sample["vin"] < -step]
    zero = [sample for sample in found if abs(sample["vin"]) < step / 100]
    if not plus or len(plus) != len(minus) or not zero:
        raise MeasureError(f"expected +FS, -FS and zero samples in pairs, found {len(plus)}, {len(minus)} and {len(zero)}")
    ratios = [(high["vout"] - low["vout"]) / (high["vin"] - low["vin"]) for high, low in zip(plus, minus)]
    offsets = [(sample["vout"] - gain * sample["vin"]) / gain for sample in zero]
    held = [(high["held"] - low["held"]) / (high["vin"] - low["vin"]) for high, low in zip(plus, minus)]
    return {
        "gain_err_pct": 100 * (sum(ratios) / len(ratios) / gain - 1),
        "held_gain_err_pct": 100 * (sum(held) / len(held) / gain - 1),
        "vos_uv": 1e6 * sum(offsets) / len(offsets),
        "cm_first_mv": 1000 * abs(samples(record, vdd)[0]["cm"]),
        "cm_drift_mv": 1000 * (max(sample["cm"] for sample in found) - min(sample["cm"] for sample in found)),
    }


def settled_zero(record, vdd, gain):
    """Offset, output CM and CMFB relation over the zero level of a wave record.

    The relation is CMC - vbcm - (output CM - vcm), read where each sample's input is taken,
    at the end of p1. It is left out when the record has no CMC column.
    """
    found = samples(record, vdd)
    if len(found) <= SETTLED_ZERO[-1]:
        raise MeasureError(f"{len(found)} samples, so cycles {SETTLED_ZERO[0]} to {SETTLED_ZERO[-1]} are missing")
    chosen = [found[index] for index in SETTLED_ZERO]
    step = FULL_SCALE / gain / 2
    if any(abs(sample["vin"]) >= step / 100 for sample in chosen):
        raise MeasureError(f"cycles {SETTLED_ZERO[0]} to {SETTLED_ZERO[-1]} are not the zero level of the staircase")
    figures = {
        "vos_uv": 1e6 * sum((sample["vout"] - gain * sample["vin"]) / gain for sample in chosen) / len(chosen),
        "cm_mv": 1000 * sum(sample["cm"] for sample in chosen) / len(chosen),
    }
    if "v(xdut.xcore.cmc)" in record:
        time = record[next(iter(record))]
        names = ["v(xdut.xcore.cmc)", "v(xdut.vbcm)", "v(outp)", "v(outn)", "v(xdut.vcm)"]
        cmc, vbcm, outp, outn, vcm = (column(record, name) for name in names)
        relation = []
        for sample in chosen:
            moment = sample["t_in"]
            output_cm = (value_at(time, outp, moment) + value_at(time, outn, moment)) / 2 - value_at(time, vcm, moment)
            relation.append(value_at(time, cmc, moment) - value_at(time, vbcm, moment) - output_cm)
        figures["cmc_shift_mv"] = 1000 * sum(relation) / len(relation)
    return figures


def settle(normal, stretched, vdd, index):
    short, long = samples(normal, vdd), samples(stretched, vdd)
    if len(short) <= index or len(long) <= index:
        raise MeasureError(f"sample {index} is missing from a record")
    reference = long[index]["vout"]
    if abs(reference) < FULL_SCALE / 2:
        raise MeasureError(f"sample {index} is {reference:.4g} V, not a full-scale step")
    return {
        "err_pct": 100 * abs(short[index]["vout"] - reference) / abs(reference),
        "cm_first_mv": 1000 * abs(short[0]["cm"]),
    }


def startup(settled, powered, vdd, ramp_90):
    """Start-up against the settled run: time from the supply at 90 % until every later sample is in place."""
    reference = samples(settled, vdd)
    target = reference[-1]["vout"]
    if abs(reference[-1]["cm"]) > CM_WINDOW:
        raise MeasureError(f"the settled run's output CM is {1000 * reference[-1]['cm']:.1f} mV from vcm")
    found = samples(powered, vdd)
    good = [abs(sample["vout"] - target) <= TOLERANCE_FS * FULL_SCALE and abs(sample["cm"]) <= CM_WINDOW
            for sample in found]
    if not good[-1]:
        raise MeasureError("never ready: the last sample of the record is still out of place")
    first = len(good)
    while first > 0 and good[first - 1]:
        first -= 1
    # Cycles whose P2E never reached 95 % of the supply give no sample, so a record that is in
    # place from its first sample is ready no later than that sample.
    return {"t_ready_us": 1e6 * (found[first]["t_out"] - ramp_90), "ready_sample": first}


# COMMAND

def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["wave", "dcgain", "settle", "startup", "rangestep", "userbench"])
    parser.add_argument("records", nargs="+", help="wrdata files, in the bench's order")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--gain", type=float, default=None)
    parser.add_argument("--cycles", type=int, default=1)
    parser.add_argument("--index", type=int, default=2, help="settle: the full-scale sample")
    parser.add_argument("--ramp-90", type=float, default=9e-6, help="startup: when the supply reaches 90 %%")
    parser.add_argument("--skip", type=int, default=0, help="userbench: samples left out at the start")
    options = parser.parse_args(arguments)
    vdd = options.vdd if options.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    gain = options.gain if options.gain is not None else (float(os.environ["SIGNOFF_GAIN"]) if "SIGNOFF_GAIN" in os.environ else None)
    try:
        if not math.isfinite(vdd) or vdd <= 0:
            raise MeasureError("no supply voltage: give --vdd or SIGNOFF_VDD")
        needed = {"wave": 1, "dcgain": 1, "settle": 2, "startup": 2, "rangestep": 1, "userbench": 1}[options.bench]
        if len(options.records) != needed:
            raise MeasureError(f"{options.bench} reads {needed} record(s)")
        records = [read_record(path) for path in options.records]
        if options.bench in ("dcgain", "wave") and gain not in (2, 8, 32):
            raise MeasureError("the gain must be 2, 8 or 32")
        if options.bench == "wave":
            figures = wave(records[0], vdd, gain, options.cycles)
        elif options.bench == "rangestep":
            figures = wave(records[0], vdd, None, options.cycles)
        elif options.bench == "userbench":
            figures = userbench(records[0], vdd, options.skip, options.cycles)
        elif options.bench == "dcgain":
            figures = dcgain(records[0], vdd, gain)
        elif options.bench == "settle":
            figures = settle(records[0], records[1], vdd, options.index)
        else:
            figures = startup(records[0], records[1], vdd, options.ramp_90)
    except MeasureError as error:
        print(f"pga_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
