# Feasibility map of bitcell4t

# Draws doc/feasibility_map.png from results/search_first.csv (pass 1 of
# 'bonsize search') and results/read_map.csv (benches/read_map.tcl), with the
# map of read levels from design/grid.tcl and the chosen cell from design/sizes.tcl.

import argparse
import csv
import math
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.lines as lines
import matplotlib.patches as patches
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent

# Limits of the project's rows, as in bonsize::search::limits and bonsize::vread
HOLD_LIMIT_V = 0.6
READ_LIMIT_MV = 80.0
CURRENT_LIMIT_UA = 1.0
SETTLING_V = 0.010

# Conditions of the read map, as in benches/read_map.tcl
MARGIN_AT = "FS, 85 C, 1.08 V"
CURRENT_AT = "SS, 0 C, 1.08 V"

GEOMETRY = ("access_w", "access_l", "latch_w", "latch_l")
SEARCH_COLUMNS = ("pass", "rank", *GEOMETRY, "vneg", "hold4_v", "access4_v")
READ_COLUMNS = (*GEOMETRY, "margin_top_v", "current_bottom_v", "window_low_v", "window_high_v", "status")
SIZES_KEYS = (*GEOMETRY, "vread", "vread_tolerance")

# Colour and legend text of each set of missed rows
CATEGORIES = {
    frozenset(): ("#4dac26", "Meets both hold rows and has a window of vread"),
    frozenset({"read"}): ("#fee08b", "No window of vread only"),
    frozenset({"use"}): ("#92c5de", "Misses hold with the column in use only"),
    frozenset({"use", "read"}): ("#8073ac", "Misses hold with the column in use and has no window of vread"),
    frozenset({"hold"}): ("#fdb863", "Misses hold only"),
    frozenset({"hold", "read"}): ("#e66101", "Misses hold and has no window of vread"),
    frozenset({"hold", "use"}): ("#d6604d", "Misses both hold rows"),
    frozenset({"hold", "use", "read"}): ("#67001f", "Misses both hold rows and has no window of vread"),
    None: ("#bababa", "No figures for this geometry"),
}
DARK = {"#8073ac", "#e66101", "#d6604d", "#67001f"}

# Colour of each access length in the read panels, in the order of the lengths
LENGTH_COLOURS = ("#1b9e77", "#d95f02", "#7570b3", "#e7298a", "#66a61e")


def fail(path, message):
    sys.exit(f"feasibility map: {path}: {message}")


def read_rows(path, columns):
    """Read a CSV file after its leading comment lines, failing on a missing file, a
    missing column or a line whose field count differs from the header's."""
    if not path.is_file():
        fail(path, "no such file")
    try:
        text = path.read_text().splitlines(keepends=True)
    except (OSError, UnicodeDecodeError) as error:
        fail(path, f"cannot be read ({error})")
    skipped = 0
    while skipped < len(text) and text[skipped].startswith("#"):
        skipped += 1
    try:
        reader = csv.DictReader(text[skipped:], strict=True)
        names = reader.fieldnames
        if names is None:
            fail(path, "no header line")
        missing = [column for column in columns if column not in names]
        if missing:
            fail(path, f"missing columns {', '.join(missing)}")
        rows = []
        for row in reader:
            if None in row or None in row.values():
                fail(path, f"line {skipped + reader.line_num} has a field count other than the header's {len(names)}")
            row["line"] = skipped + reader.line_num
            rows.append(row)
    except csv.Error as error:
        fail(path, f"garbled CSV ({error})")
    if not rows:
        fail(path, "no rows")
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
        fail(path, f"{column} '{text}' is not a number")
    return round(value, 4)


def geometry_of(row, path):
    return tuple(size(row[column], path, column) for column in GEOMETRY)


def read_settings(path, command, keys):
    """Read the single-valued 'COMMAND KEY VALUE [UNIT]' lines of a Tcl settings file."""
    if not path.is_file():
        fail(path, "no such file")
    found = {}
    for count, line in enumerate(path.read_text().splitlines(), start=1):
        match = re.match(rf"^\s*{command}\s+(\w+)\s+(\S+)(\s+\w+)?\s*$", line)
        if match and match.group(1) in keys:
            value = number(match.group(2))
            if value is None:
                fail(path, f"line {count}: {match.group(1)} '{match.group(2)}' is not a number")
            found[match.group(1)] = round(value, 4)
    missing = [key for key in keys if key not in found]
    if missing:
        fail(path, f"missing {', '.join(missing)}")
    return found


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


def end(row, column, path):
    """Give an end of the window that the read map placed, or None where it could place none."""
    if row[column] == "none":
        return None
    value = number(row[column])
    if value is None:
        fail(path, f"line {row['line']}: {column} '{row[column]}' is neither a level nor none")
    return value


def windows(rows, path, tolerance):
    """Give each geometry of the read map its ends and window, checking that each
    window leaves the tolerance and the settling inside the ends."""
    found = {}
    for row in rows:
        geometry = geometry_of(row, path)
        if geometry in found:
            fail(path, f"line {row['line']}: a second row for access {geometry[0]:g}/{geometry[1]:g} latch {geometry[2]:g}/{geometry[3]:g}")
        figures = ("margin_top_v", "current_bottom_v", "window_low_v", "window_high_v")
        if row["status"].startswith("failed: "):
            if any(row[column] != "" for column in figures):
                fail(path, f"line {row['line']}: a failed row with figures")
            found[geometry] = {"failed": row["status"][len("failed: "):], "top": None, "bottom": None,
                               "low": None, "high": None}
            continue
        if row["status"] != "ok":
            fail(path, f"line {row['line']}: status '{row['status']}' is neither ok nor failed")
        top = end(row, "margin_top_v", path)
        bottom = end(row, "current_bottom_v", path)
        window = {"failed": None, "top": top, "bottom": bottom, "low": None, "high": None}
        if top is None or bottom is None:
            if row["window_low_v"] != "" or row["window_high_v"] != "":
                fail(path, f"line {row['line']}: a window without both ends")
            found[geometry] = window
            continue
        window["low"] = size(row["window_low_v"], path, "window_low_v")
        window["high"] = size(row["window_high_v"], path, "window_high_v")

        # Allow for the four decimals of each column
        if abs(window["high"] - (top - tolerance)) > 2e-4 or abs(window["low"] - (bottom + tolerance + SETTLING_V)) > 2e-4:
            fail(path, f"line {row['line']}: the window is not the ends less the {1e3 * tolerance:g} mV tolerance"
                 f" and {1e3 * SETTLING_V:g} mV of settling, so the file is older than the grid; rerun benches/read_map.tcl")
        found[geometry] = window
    return found


def opened(window):
    return window is not None and window["low"] is not None and window["low"] <= window["high"]


def misses(level, window):
    """Give the set of rows that a cell misses, or None where it has no figures at all."""
    if level is None and window is None:
        return None
    missed = set()
    for row, column in (("hold", "hold4_v"), ("use", "access4_v")):
        value = None if level is None else number(level[column])
        if value is None or value > HOLD_LIMIT_V:
            missed.add(row)
    if not opened(window):
        missed.add("read")
    return frozenset(missed)


def volts(level, column):
    if level is None or level[column] == "":
        return "none"
    if level[column] == "lost":
        return "lost"
    return f"{number(level[column]):.2f}"


def label(level, window, top):
    hold = f"{volts(level, 'hold4_v')} / {volts(level, 'access4_v')} V"
    if window is None:
        read = "no read map"
    elif window["failed"] is not None:
        read = "read failed"
    elif opened(window):
        capped = "+" if abs(window["top"] - top) < 1e-6 else ""
        read = f"{window['low']:.3f}-{window['high']:.3f}{capped} V"
    else:
        read = "no vread"
    vneg = "" if level is None or number(level["vneg"]) is None else f"vneg {1e3 * number(level['vneg']):.0f} mV"
    return "\n".join(part for part in (hold, read, vneg) if part)


def draw_window(axis, x, window, colour, top, bottom, chosen):
    """Draw one geometry's window as a bar, its missing window as a dotted box from the
    high end up to the low end, and a failed run as a cross."""
    if window is None or window["failed"] is not None:
        axis.plot([x], [bottom], marker="x", color="#b2182b", markersize=5, clip_on=False)
        return
    if window["low"] is None:
        axis.plot([x], [bottom], marker="o", markerfacecolor="none", color=colour, markersize=4, clip_on=False)
        return
    edge = "black" if chosen else colour
    width = 0.2
    if opened(window):
        axis.add_patch(patches.Rectangle((x - width / 2, window["low"]), width, window["high"] - window["low"],
                                         facecolor=colour, edgecolor=edge, linewidth=1.6 if chosen else 0.5))
    else:
        axis.add_patch(patches.Rectangle((x - width / 2, window["high"]), width, window["low"] - window["high"],
                                         fill=False, edgecolor=edge, linestyle=":", linewidth=1.0))
    if abs(window["top"] - top) < 1e-6:
        axis.plot([x], [window["high"]], marker="^", color=colour, markersize=3.5)


def main():
    parser = argparse.ArgumentParser(description="Draw the feasibility map of bitcell4t from the search and read map results.")
    parser.add_argument("--search", type=Path, default=ROOT / "results" / "search_first.csv")
    parser.add_argument("--read-map", type=Path, default=ROOT / "results" / "read_map.csv")
    parser.add_argument("--grid", type=Path, default=ROOT / "design" / "grid.tcl")
    parser.add_argument("--sizes", type=Path, default=ROOT / "design" / "sizes.tcl")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "feasibility_map.png")
    arguments = parser.parse_args()

    # Read the grid's map of levels and the chosen cell
    print(f"feasibility map: reading {arguments.grid} and {arguments.sizes}")
    grid = read_settings(arguments.grid, "grid", ("vread_low", "vread_high", "vread_tolerance"))
    sizes = read_settings(arguments.sizes, "param", SIZES_KEYS)
    chosen = tuple(sizes[column] for column in GEOMETRY)

    # Read both result files
    print(f"feasibility map: reading {arguments.search}")
    levels = chosen_levels(read_rows(arguments.search, SEARCH_COLUMNS), arguments.search)
    print(f"feasibility map: reading {arguments.read_map}")
    reads = windows(read_rows(arguments.read_map, READ_COLUMNS), arguments.read_map, grid["vread_tolerance"])

    # Lay out one row of panels for each latch size
    geometries = set(levels) | set(reads)
    widths = sorted({geometry[0] for geometry in geometries})
    lengths = sorted({geometry[1] for geometry in geometries})
    latches = sorted({geometry[2:] for geometry in geometries})
    if len(lengths) > len(LENGTH_COLOURS):
        sys.exit(f"feasibility map: {len(lengths)} access lengths, more than the {len(LENGTH_COLOURS)} colours of the read panels")
    print(f"feasibility map: {len(geometries)} geometries, {len(latches)} latch sizes")

    ends = [value for window in reads.values() if window["failed"] is None
            for value in (window["low"], window["high"]) if value is not None]
    floor = min(ends + [grid["vread_low"]]) - 0.015
    ceiling = grid["vread_high"] + 0.015

    height = 0.75 * len(lengths) * len(latches) + 3.4
    figure, axes = plt.subplots(len(latches), 2, squeeze=False, figsize=(11.0, height),
                                gridspec_kw={"width_ratios": (4.4, 6.0)})

    # Fill each hold panel cell by cell
    counts = {}
    for line, latch in enumerate(latches):
        axis = axes[line][0]
        for x, width in enumerate(widths):
            for y, length in enumerate(lengths):
                geometry = (width, length, *latch)
                level = levels.get(geometry)
                window = reads.get(geometry)
                missed = misses(level, window)
                counts[missed] = counts.get(missed, 0) + 1
                colour = CATEGORIES[missed][0]
                axis.add_patch(patches.Rectangle((x - 0.5, y - 0.5), 1, 1, facecolor=colour,
                                                 edgecolor="white", linewidth=1.0))
                axis.text(x, y, label(level, window, grid["vread_high"]), ha="center", va="center", fontsize=5.2,
                          color="white" if colour in DARK else "black", linespacing=1.25)
                if geometry == chosen:
                    axis.add_patch(patches.Rectangle((x - 0.47, y - 0.47), 0.94, 0.94, fill=False,
                                                     edgecolor="black", linewidth=2.0))
        axis.set_xlim(-0.5, len(widths) - 0.5)
        axis.set_ylim(-0.5, len(lengths) - 0.5)
        axis.set_xticks(range(len(widths)), [f"{width:g}" for width in widths], fontsize=7)
        axis.set_yticks(range(len(lengths)), [f"{length:g}" for length in lengths], fontsize=7)
        axis.tick_params(length=2, pad=1.5)
        axis.set_ylabel(f"Latch {latch[0]:g}/{latch[1]:g} um\nAccess length (um)", fontsize=7.5)
        if line == 0:
            axis.set_title("Hold at four sigma and the window of vread", fontsize=8.5, pad=5)
        if line == len(latches) - 1:
            axis.set_xlabel("Access width (um)", fontsize=7.5)

    # Draw each read panel, one bar per access length beside each access width
    for line, latch in enumerate(latches):
        axis = axes[line][1]
        for x, width in enumerate(widths):
            for index, length in enumerate(lengths):
                geometry = (width, length, *latch)
                offset = (index - (len(lengths) - 1) / 2) * 0.27
                draw_window(axis, x + offset, reads.get(geometry), LENGTH_COLOURS[index], grid["vread_high"],
                            floor, geometry == chosen)
                if geometry == chosen:
                    axis.plot([x + offset], [sizes["vread"]], marker="*", color="black", markersize=7, zorder=4)
        axis.axhline(sizes["vread"], color="black", linestyle="--", linewidth=0.6, zorder=0)
        axis.axhline(grid["vread_high"], color="#999999", linestyle="-", linewidth=0.6, zorder=0)
        axis.set_xlim(-0.5, len(widths) - 0.5)
        axis.set_ylim(floor, ceiling)
        axis.set_xticks(range(len(widths)), [f"{width:g}" for width in widths], fontsize=7)
        axis.tick_params(axis="y", labelsize=7)
        axis.tick_params(length=2, pad=1.5)
        axis.grid(axis="y", color="#e0e0e0", linewidth=0.5)
        axis.set_axisbelow(True)
        axis.set_ylabel(f"Latch {latch[0]:g}/{latch[1]:g} um\nvread (V)", fontsize=7.5)
        if line == 0:
            axis.set_title(f"Window of vread, read margin at {MARGIN_AT} and read current at {CURRENT_AT}",
                           fontsize=8.5, pad=5)
        if line == len(latches) - 1:
            axis.set_xlabel("Access width (um)", fontsize=7.5)

    # Title, key and legends
    tolerance_mv = 1e3 * grid["vread_tolerance"]
    figure.suptitle("bitcell4t feasibility: hold at four sigma and the window of vread over the access and latch sizes",
                    fontsize=11, y=1 - 0.12 / height, va="top")
    figure.text(0.5, 1 - 0.40 / height, textwrap.fill(
                "Hold from pass 1 of the search at each geometry's chosen vneg. The window of vread on the schematic runs from"
                f" where the read current reaches {CURRENT_LIMIT_UA:g} uA at {CURRENT_AT}, plus the {tolerance_mv:g} mV"
                f" tolerance and {1e3 * SETTLING_V:g} mV of settling, up to where the read margin at {MARGIN_AT} falls to"
                f" {READ_LIMIT_MV:g} mV, less the tolerance. The map of read levels stops at {grid['vread_high']:g} V,"
                " so a high end marked + or ^ may lie higher.", 175),
                ha="center", va="top", fontsize=7.5)
    figure.text(0.5, 2.45 / height, textwrap.fill(
                f"Each cell: hold at four sigma / hold with the column in use at four sigma (limit {HOLD_LIMIT_V:g} V), "
                "the window of vread, and the word-line level vneg. The chosen cell of design/sizes.tcl is outlined in black,"
                f" with its vread of {sizes['vread']:.3f} V starred and dashed.", 175),
                ha="center", va="top", fontsize=7.5)
    handles = [patches.Patch(facecolor=colour, edgecolor="none", label=text) for colour, text in CATEGORIES.values()]
    figure.legend(handles=handles, loc="upper center", ncol=3, fontsize=7, frameon=False,
                  bbox_to_anchor=(0.5, 2.05 / height))
    marks = [patches.Patch(facecolor=LENGTH_COLOURS[index], edgecolor="none", label=f"Window, access length {length:g} um")
             for index, length in enumerate(lengths)]
    marks += [
        patches.Patch(fill=False, edgecolor="#555555", linestyle=":", label="No window, from the margin's end up to the current's"),
        lines.Line2D([], [], marker="^", color="#555555", linestyle="none", markersize=4,
                     label=f"Margin kept to the top of the map at {grid['vread_high']:g} V"),
        lines.Line2D([], [], marker="o", markerfacecolor="none", color="#555555", linestyle="none", markersize=4,
                     label="An end missing from the whole map"),
        lines.Line2D([], [], marker="x", color="#b2182b", linestyle="none", markersize=5, label="Read run failed"),
        lines.Line2D([], [], marker="*", color="black", linestyle="--", linewidth=0.6, markersize=7,
                     label=f"Chosen cell and its vread of {sizes['vread']:.3f} V"),
    ]
    figure.legend(handles=marks, loc="upper center", ncol=3, fontsize=7, frameon=False,
                  bbox_to_anchor=(0.5, 1.25 / height))
    figure.text(0.995, 0.05 / height, "Generated by doc/feasibility_map.py", ha="right", va="bottom", fontsize=6,
                color="#777777")
    figure.tight_layout(rect=(0.0, 2.6 / height, 1.0, 1 - 0.75 / height), h_pad=0.8, w_pad=1.2)

    # Write the map and say what it shows
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, dpi=80, metadata={"Software": "doc/feasibility_map.py"})
    for missed, (colour, text) in CATEGORIES.items():
        if missed in counts:
            print(f"feasibility map: {counts[missed]} cells: {text.lower()}")
    found = [geometry for geometry, window in reads.items() if opened(window)]
    failed = [geometry for geometry, window in reads.items() if window["failed"] is not None]
    print(f"feasibility map: {len(found)} of {len(reads)} geometries of the read map have a window of vread, {len(failed)} failed")
    window = reads.get(chosen)
    if window is None:
        print("feasibility map: the chosen cell is not in the read map")
    elif window["failed"] is not None:
        print(f"feasibility map: the chosen cell's read runs failed, {window['failed']}")
    elif opened(window):
        print(f"feasibility map: the chosen cell has vread from {window['low']:.4f} V to {window['high']:.4f} V,"
              f" and design/sizes.tcl sets {sizes['vread']:.3f} V")
    else:
        print("feasibility map: the chosen cell has no window of vread")
    print(f"feasibility map: written to {arguments.output}")


if __name__ == "__main__":
    main()
