#!/usr/bin/env python3
"""dcgain's offset against the settled zero level of the wave record, at each corner and gain."""

import argparse
import re
import sys
from pathlib import Path

import pga_measure

LIMIT_UV = 3.0
GAINS = (8, 2)


class CheckError(Exception):
    pass


# RUN FOLDERS

def supply(folder):
    """Corner and supply from the title line of the run's deck."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise CheckError(f"{deck}: no such deck")
    lines = deck.read_text(errors="replace").splitlines()
    match = re.match(r"\*\s*run at (\S+), (\S+) V,", lines[0] if lines else "", re.IGNORECASE)
    if not match:
        raise CheckError(f"{deck}: the title line does not name the corner and supply")
    try:
        return match[1], float(match[2])
    except ValueError:
        raise CheckError(f"{deck}: the supply on the title line is not a number") from None


def run_folder(spec, bench, corner, gain):
    folder = spec / bench / f"{corner}_gain_{gain}"
    if not folder.is_dir():
        raise CheckError(f"{folder}: no such run folder")
    return folder


def measure(folder, name, function, *arguments):
    try:
        record = pga_measure.read_record(str(folder / name))
        return function(record, *arguments)
    except pga_measure.MeasureError as error:
        raise CheckError(f"{folder / name}: {error}") from None


# COMPARISON

def dcgain_figures(record, vdd, gain):
    figures = pga_measure.dcgain(record, vdd, gain)
    found = pga_measure.samples(record, vdd)
    figures["cm_mv"] = 1000 * sum(sample["cm"] for sample in found) / len(found)
    return figures


def compare(spec, corners):
    rows = []
    for corner in corners:
        for gain in GAINS:
            wave_folder = run_folder(spec, "wave", corner, gain)
            dcgain_folder = run_folder(spec, "dcgain", corner, gain)
            _, vdd = supply(wave_folder)
            if supply(dcgain_folder)[1] != vdd:
                raise CheckError(f"{corner}, gain {gain}: wave and dcgain ran at different supplies")
            settled = measure(wave_folder, "wave.txt", pga_measure.settled_zero, vdd, gain)
            first = measure(dcgain_folder, "dcgain.txt", dcgain_figures, vdd, gain)
            rows.append({
                "corner": corner,
                "gain": gain,
                "dcgain_uv": first["vos_uv"],
                "wave_uv": settled["vos_uv"],
                "difference_uv": first["vos_uv"] - settled["vos_uv"],
                "dcgain_cm_mv": first["cm_mv"],
                "wave_cm_mv": settled["cm_mv"],
                "cmc_shift_mv": settled.get("cmc_shift_mv"),
            })
    return rows


def table(rows):
    header = ["corner", "gain", "dcgain vos uV", "wave vos uV", "difference uV", "dcgain CM mV", "wave CM mV",
              "CMC shift mV"]
    lines = ["  ".join(f"{name:>13}" for name in header)]
    for row in rows:
        shift = "-" if row["cmc_shift_mv"] is None else f"{row['cmc_shift_mv']:.2f}"
        values = [row["corner"], str(row["gain"]), f"{row['dcgain_uv']:.2f}", f"{row['wave_uv']:.2f}",
                  f"{row['difference_uv']:.2f}", f"{row['dcgain_cm_mv']:.2f}", f"{row['wave_cm_mv']:.2f}", shift]
        lines.append("  ".join(f"{value:>13}" for value in values))
    return "\n".join(lines)


# COMMAND

def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of a signoff sim run of dcgain and wave")
    parser.add_argument("--corners", required=True, help="corners that must be there, with commas between them")
    parser.add_argument("--limit", type=float, default=LIMIT_UV, help="largest difference, uV")
    options = parser.parse_args(arguments)
    corners = [corner for corner in options.corners.split(",") if corner]
    try:
        if not corners:
            raise CheckError("no corner given")
        rows = compare(Path(options.spec), corners)
    except CheckError as error:
        print(f"settled_check: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    worst = max(rows, key=lambda row: abs(row["difference_uv"]))
    verdict = "met" if abs(worst["difference_uv"]) <= options.limit else "not met"
    print(f"largest difference {worst['difference_uv']:.2f} uV at {worst['corner']}, gain {worst['gain']}, "
          f"against {options.limit:g} uV: {verdict}")
    return 0 if verdict == "met" else 1


if __name__ == "__main__":
    sys.exit(main())
