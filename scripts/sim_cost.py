#!/usr/bin/env python3
"""Simulation cost of a signoff run, bench by bench, from ngspice's resource report in each run log."""

import argparse
import re
import sys
from pathlib import Path

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)
COMMAND = re.compile(r"^model_bench: the simulations took ([0-9.eE+-]+) s of CPU\s*$", re.M)
POINTS = re.compile(r"^Accepted timepoints = ([0-9]+)\s*$", re.M)
ITERATIONS = re.compile(r"^Total iterations = ([0-9]+)\s*$", re.M)
STOPPED = re.compile(r"Timestep too small", re.M)


class CostError(Exception):
    pass


def run_cost(log):
    """Seconds of one ngspice run, its accepted time points, whether it stopped early and its Newton iterations.

    Newton iterations do not depend on the host's speed. The model bench's own log reports CPU time
    alone, so its iterations count as 0."""
    if not log.is_file():
        raise CostError(f"{log}: no such log")
    text = log.read_text(errors="replace")
    times = ELAPSED.findall(text)
    iterations = ITERATIONS.findall(text)
    if times and not iterations:
        raise CostError(f"{log}: a resource report without its Newton iterations")
    times = times or COMMAND.findall(text)
    if not times:
        raise CostError(f"{log}: no resource report")
    points = POINTS.findall(text)
    return (float(times[-1]), int(points[-1]) if points else 0, bool(STOPPED.search(text)),
            int(iterations[-1]) if iterations else 0)


def bench_costs(root):
    """Runs, seconds, accepted points, early stops and Newton iterations of every bench under a run folder's spec/ and faults/."""
    root = Path(root)
    if not (root / "spec").is_dir():
        raise CostError(f"{root}: no spec folder")
    costs = {}
    logs = []
    for name in ("run.log", "command.log"):
        logs += root.glob(f"spec/*/*/{name}")
        logs += root.glob(f"faults/*/run/spec/*/*/{name}")
    for log in sorted(logs):
        parts = log.relative_to(root).parts
        bench = parts[1] if parts[0] == "spec" else f"{parts[4]} ({parts[1]})"
        seconds, points, stopped, iterations = run_cost(log)
        entry = costs.setdefault(bench, [0, 0.0, 0, 0, 0])
        entry[0] += 1
        entry[1] += seconds
        entry[2] += points
        entry[3] += stopped
        entry[4] += iterations
    if not costs:
        raise CostError(f"{root}: no run logs")
    return costs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="build/signoff/NAME folders of a signoff run")
    options = parser.parse_args()
    total = 0.0
    total_iterations = 0
    try:
        for root in options.runs:
            print(f"{root}")
            print(f"{'bench':28s} {'runs':>5s} {'minutes':>9s} {'s a run':>8s} {'stops':>6s} {'iterations':>11s}")
            for bench, (runs, seconds, points, stops, iterations) in sorted(bench_costs(root).items(), key=lambda item: -item[1][1]):
                print(f"{bench:28s} {runs:5d} {seconds / 60:9.1f} {seconds / runs:8.1f} {stops:6d} {iterations:11d}")
                total += seconds
                total_iterations += iterations
    except CostError as error:
        print(f"sim_cost: {error}", file=sys.stderr)
        return 1
    print(f"total_cpu_minutes = {total / 60:.1f}")
    print(f"newton_iterations = {total_iterations} (ngspice runs; the model bench's own records are not counted)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
