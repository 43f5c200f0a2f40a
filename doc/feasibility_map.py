#!/usr/bin/env python3
# Feasibility map of bitcell4t

# Draws doc/feasibility_map.png from the two CSV files, results/search.csv
# (pass 1 of 'bonsize search') and results/read_map.csv (benches/read_map.tcl).

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.patches as patches
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent

# Limits of the project's rows, as in bonsize::search::limits
HOLD_LIMIT_V = 0.6
READ_LIMIT_MV = 80.0

GEOMETRY = ("access_w", "access_l", "latch_w", "latch_l")
SEARCH_COLUMNS = ("pass", "rank", *GEOMETRY, "vneg", "hold4_v", "access4_v")
READ_COLUMNS = (*GEOMETRY, "pullup_w", "pullup_l", "clamp_w", "clamp_l", "read_mv", "read_level_v", "status")

# Colour and legend text of each set of missed rows
CATEGORIES = {
    frozenset(): ("#4dac26", "Meets hold, hold with the column in use and read"),
    frozenset({"read"}): ("#fee08b", "Misses read only"),
    frozenset({"use"}): ("#92c5de", "Misses hold with the column in use only"),
    frozenset({"use", "read"}): ("#8073ac", "Misses hold with the column in use and read"),
    frozenset({"hold"}): ("#fdb863", "Misses hold only"),
    frozenset({"hold", "read"}): ("#e66101", "Misses hold and read"),
    frozenset({"hold", "use"}): ("#d6604d", "Misses both hold rows"),
    frozenset({"hold", "use", "read"}): ("#67001f", "Misses all three"),
    None: ("#bababa", "No figures for this geometry"),
}
DARK = {"#8073ac", "#e66101", "#d6604d", "#67001f"}


def read_rows(path, columns):
    """Read a CSV file, failing on a missing file or column."""
    if not path.is_file():
        sys.exit(f"feasibility map: {path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in columns if column not in (reader.fieldnames or [])]
        if missing:
            sys.exit(f"feasibility map: {path}: missing columns {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        sys.exit(f"feasibility map: {path}: no rows")
    return rows


def number(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


def size(text, path, column):
    value = number(text)
    if value is None:
        sys.exit(f"feasibility map: {path}: {column} '{text}' is not a number")
    return round(value, 4)


def geometry_of(row, path):
    return tuple(size(row[column], path, column) for column in GEOMETRY)


def hold_order(row):
    """Order hold4_v with a lost state above every voltage."""
    if row["hold4_v"] == "lost":
        return math.inf
    return number(row["hold4_v"])


def chosen_levels(rows, path):
    """Give each geometry the pass-1 level that the search chose, or its worst four-sigma level."""
    by_geometry = {}
    for row in rows:
        if row["pass"] == "1":
            by_geometry.setdefault(geometry_of(row, path), []).append(row)
    chosen = {}
    for geometry, levels in by_geometry.items():
        ranked = [row for row in levels if number(row["rank"]) is not None]
        if ranked:
            chosen[geometry] = min(ranked, key=lambda row: number(row["rank"]))
            continue
        solved = [row for row in levels if hold_order(row) is not None]
        if solved:
            chosen[geometry] = max(solved, key=hold_order)
    return chosen


def read_level(row):
    level = number(row["read_level_v"])
    return -math.inf if level is None else level


def chosen_reads(rows, path):
    """Give each geometry and clamp width the read path with the highest read level that meets
    the read row, or the best read margin where none does."""
    by_cell = {}
    for row in rows:
        key = (geometry_of(row, path), size(row["clamp_w"], path, "clamp_w"))
        by_cell.setdefault(key, [])
        if row["status"] == "ok" and number(row["read_mv"]) is not None:
            by_cell[key].append(row)
    chosen = {}
    for key, runs in by_cell.items():
        meeting = [row for row in runs if number(row["read_mv"]) >= READ_LIMIT_MV]
        if meeting:
            chosen[key] = max(meeting, key=read_level)
        elif runs:
            chosen[key] = max(runs, key=lambda row: number(row["read_mv"]))
        else:
            chosen[key] = None
    return chosen


def misses(level, read):
    """Give the set of rows that a cell misses, or None where it has no figures at all."""
    if level is None and read is None:
        return None
    missed = set()
    for row, column in (("hold", "hold4_v"), ("use", "access4_v")):
        value = None if level is None else number(level[column])
        if value is None or value > HOLD_LIMIT_V:
            missed.add(row)
    if read is None or number(read["read_mv"]) < READ_LIMIT_MV:
        missed.add("read")
    return frozenset(missed)


def volts(level, column):
    if level is None or level[column] == "":
        return "none"
    if level[column] == "lost":
        return "lost"
    return f"{number(level[column]):.2f}"


def label(level, read):
    hold = f"{volts(level, 'hold4_v')} / {volts(level, 'access4_v')} V"
    if read is None:
        margin = "no read"
    else:
        word_line = number(read["read_level_v"])
        margin = f"{number(read['read_mv']):.0f} mV / " + ("-" if word_line is None else f"{word_line:.2f} V")
    vneg = "" if level is None or number(level["vneg"]) is None else f"vneg {1e3 * number(level['vneg']):.0f} mV"
    return "\n".join(part for part in (hold, margin, vneg) if part)


def main():
    parser = argparse.ArgumentParser(description="Draw the feasibility map of bitcell4t from the search and read map results.")
    parser.add_argument("--search", type=Path, default=ROOT / "results" / "search.csv")
    parser.add_argument("--read-map", type=Path, default=ROOT / "results" / "read_map.csv")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "feasibility_map.png")
    arguments = parser.parse_args()

    # Read both files
    print(f"feasibility map: reading {arguments.search}")
    levels = chosen_levels(read_rows(arguments.search, SEARCH_COLUMNS), arguments.search)
    print(f"feasibility map: reading {arguments.read_map}")
    reads = chosen_reads(read_rows(arguments.read_map, READ_COLUMNS), arguments.read_map)

    # Lay out the panels from every geometry either file names
    geometries = set(levels) | {geometry for geometry, clamp in reads}
    widths = sorted({geometry[0] for geometry in geometries})
    lengths = sorted({geometry[1] for geometry in geometries})
    latches = sorted({geometry[2:] for geometry in geometries})
    clamps = sorted({clamp for geometry, clamp in reads})
    if not clamps:
        sys.exit(f"feasibility map: {arguments.read_map}: no read paths")
    print(f"feasibility map: {len(geometries)} geometries, {len(latches)} latches by {len(clamps)} clamp widths")

    height = 0.75 * len(lengths) * len(latches) + 2.0
    figure, axes = plt.subplots(len(latches), len(clamps), squeeze=False, figsize=(4.4 * len(clamps), height))

    # Fill each panel cell by cell
    counts = {}
    for column, clamp in enumerate(clamps):
        word_lines = [number(read["read_level_v"]) for (geometry, width), read in reads.items()
                     if width == clamp and read is not None and number(read["read_level_v"]) is not None]
        for line, latch in enumerate(latches):
            axis = axes[line][column]
            for x, width in enumerate(widths):
                for y, length in enumerate(lengths):
                    geometry = (width, length, *latch)
                    level = levels.get(geometry)
                    read = reads.get((geometry, clamp))
                    missed = misses(level, read)
                    counts[missed] = counts.get(missed, 0) + 1
                    colour = CATEGORIES[missed][0]
                    axis.add_patch(patches.Rectangle((x - 0.5, y - 0.5), 1, 1, facecolor=colour,
                                                     edgecolor="white", linewidth=1.0))
                    axis.text(x, y, label(level, read), ha="center", va="center", fontsize=5.2,
                              color="white" if colour in DARK else "black", linespacing=1.25)
            axis.set_xlim(-0.5, len(widths) - 0.5)
            axis.set_ylim(-0.5, len(lengths) - 0.5)
            axis.set_xticks(range(len(widths)), [f"{width:g}" for width in widths], fontsize=7)
            axis.set_yticks(range(len(lengths)), [f"{length:g}" for length in lengths], fontsize=7)
            axis.tick_params(length=2, pad=1.5)
            if line == 0:
                low, high = (f"{min(word_lines):.2f}", f"{max(word_lines):.2f}") if word_lines else ("", "")
                span = "" if not word_lines else f", read level {low} V" if low == high else f", read level {low} to {high} V"
                axis.set_title(f"Read clamp {clamp:g} um wide{span}", fontsize=8.5, pad=5)
            if line == len(latches) - 1:
                axis.set_xlabel("Access width (um)", fontsize=7.5)
            if column == 0:
                axis.set_ylabel(f"Latch {latch[0]:g}/{latch[1]:g} um\nAccess length (um)", fontsize=7.5)

    # Title, key and legend
    figure.suptitle("bitcell4t feasibility: hold at four sigma and read margin over the access size,"
                    " latch size and read clamp", fontsize=11, y=1 - 0.12 / height, va="top")
    figure.text(0.5, 1 - 0.42 / height,
                "Hold from pass 1 of the search at each geometry's chosen vneg. Read on the schematic at FS, 0 C, 1.08 V"
                " with the pull-up giving the highest read level that meets 80 mV, or the best margin where none does.",
                ha="center", va="top", fontsize=7.5)
    figure.text(0.5, 0.78 / height,
                "Each cell: hold at four sigma / hold with the column in use at four sigma (limit 0.6 V), "
                "read margin (at least 80 mV) / read level, and the word-line level vneg",
                ha="center", va="top", fontsize=7.5)
    handles = [patches.Patch(facecolor=colour, edgecolor="none", label=text) for colour, text in CATEGORIES.values()]
    figure.legend(handles=handles, loc="lower center", ncol=3, fontsize=7.5, frameon=False,
                  bbox_to_anchor=(0.5, 0.04 / height))
    figure.tight_layout(rect=(0.0, 0.85 / height, 1.0, 1 - 0.6 / height), h_pad=0.8, w_pad=0.8)

    # Write the map and say what it shows
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, dpi=80)
    for missed, (colour, text) in CATEGORIES.items():
        if missed in counts:
            print(f"feasibility map: {counts[missed]} cells: {text.lower()}")
    print(f"feasibility map: written to {arguments.output}")


if __name__ == "__main__":
    main()
