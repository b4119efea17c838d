#!/usr/bin/env python3
import argparse
import tomllib
from pathlib import Path

# CROSSINGS
# Passives follow the MOS corner (wcs with ss, bcs with ff) except in the two passive crossings.
# The skewed corners keep typical passives, since the kit pairs no passive corner with them.
CORNERS = [
    {"name": "ss_cold_lowv", "process": "ss", "vdd": 3.0, "temp": -40, "passives": "wcs"},
    {"name": "ss_cold_highv", "process": "ss", "vdd": 3.6, "temp": -40, "passives": "wcs"},
    {"name": "ff_hot_lowv", "process": "ff", "vdd": 3.0, "temp": 85, "passives": "bcs"},
    {"name": "ff_cold_highv", "process": "ff", "vdd": 3.6, "temp": -40, "passives": "bcs"},
    {"name": "sf_cold_highv", "process": "sf", "vdd": 3.6, "temp": -40},
    {"name": "sf_hot_lowv", "process": "sf", "vdd": 3.0, "temp": 85},
    {"name": "fs_cold_highv", "process": "fs", "vdd": 3.6, "temp": -40},
    {"name": "fs_hot_lowv", "process": "fs", "vdd": 3.0, "temp": 85},
    {"name": "ss_bcs_cold_lowv", "process": "ss", "vdd": 3.0, "temp": -40, "passives": "bcs"},
    {"name": "ff_wcs_hot_highv", "process": "ff", "vdd": 3.6, "temp": 85, "passives": "wcs"},
]

MAIN = ["ss_cold_lowv", "ss_cold_highv", "ff_hot_lowv", "ff_cold_highv"]
SKEWED = ["sf_cold_highv", "sf_hot_lowv", "fs_cold_highv", "fs_hot_lowv"]
PASSIVES = ["ss_bcs_cold_lowv", "ff_wcs_hot_highv"]

BENCH_CORNERS = {
    "ota": MAIN,
    "loops": MAIN + PASSIVES,
    "clkgen": MAIN + SKEWED,
    "dcgain": MAIN + SKEWED + PASSIVES,
}

# Offset is judged at gain 8 alone; gain 2 is only printed here
EXTRA_ROWS = [
    {"name": "offset_g2", "about": "Residual input-referred offset after auto-zero, gain 2, no mismatch (reported)",
     "figure": "dcgain.vos_uv", "unit": "uV", "at": {"gain": 2}, "stretch": True},
]

KEPT_TOP = ["kind", "kit"]
KEPT_TABLES = ["models", "library", "spice"]
DROPPED_ROW_KEYS = {"samples", "statistic", "corners", "reason", "out_of_reach"}


# TOML OUTPUT

def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, (int, float)):
        return repr(item)
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + "}"
    raise TypeError(f"no TOML form for {item!r}")


def table(header, entries):
    return [header] + [f"{key} = {value(entry)}" for key, entry in entries.items()] + [""]


# CONFIGURATION

def crossing_corner(entry):
    corner = {key: entry[key] for key in ("name", "process", "vdd", "temp")}
    if "passives" in entry:
        corner.update(res=entry["passives"], cap=entry["passives"], hbt=entry["passives"])
    return corner


def crossing_rows(rows):
    kept = []
    for row in rows + EXTRA_ROWS:
        bench = row["figure"].split(".")[0]
        if bench not in BENCH_CORNERS:
            continue
        if "samples" in row:
            row = {**row, "about": row["about"].replace("|mean|+3 sigma", "no mismatch")}
        row = {key: entry for key, entry in row.items() if key not in DROPPED_ROW_KEYS}
        row["corners"] = BENCH_CORNERS[bench]
        row["reason"] = f"the crossings run the {bench} bench at these corners only"
        kept.append(row)
    return kept


def build(config_path):
    config = tomllib.loads(config_path.read_text())
    limits = tomllib.loads(Path(config["include"]).read_text())
    merged = {**limits, **{key: entry for key, entry in config.items() if key != "include"}}
    merged["spec"] = limits.get("spec", []) + config.get("spec", [])

    lines = [f"{key} = {value(merged[key])}" for key in KEPT_TOP if key in merged] + [""]
    for name in KEPT_TABLES:
        if name in merged:
            lines += table(f"[{name}]", merged[name])
    for cell in merged.get("cell", []):
        lines += table("[[cell]]", cell)

    for entry in CORNERS:
        lines += table("[[corner]]", crossing_corner(entry))

    for bench in merged["bench"]:
        if bench["name"] in BENCH_CORNERS:
            lines += table("[[bench]]", bench)

    rows = crossing_rows(merged["spec"])
    missing = set(BENCH_CORNERS) - {row["figure"].split(".")[0] for row in rows}
    if missing:
        raise SystemExit(f"crossings_config: no row reads the bench {', '.join(sorted(missing))}")
    for row in rows:
        lines += table("[[spec]]", row)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write the crossings configuration from the sign-off one.")
    parser.add_argument("config", nargs="?", default="signoff/saicds_pga.toml", type=Path)
    parser.add_argument("-o", "--output", default="build/crossings.toml", type=Path)
    options = parser.parse_args()
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(build(options.config))
    print(f"crossings_config: {options.output}")


if __name__ == "__main__":
    main()
