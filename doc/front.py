# Area against standby current of the search

# Draws doc/front.png from the pass-1 rows of results/search.csv ('bonsize search'),
# with the chosen cell from its pass-3 row.

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ("pass", "rank", "verdict", "misses", "access_w", "access_l", "access_fingers",
           "latch_w", "latch_l", "area_um2", "idda_pa")


def number(row, key, line):
    try:
        return float(row[key])
    except ValueError:
        sys.exit(f"front: line {line} has {key} '{row[key]}', not a number")


def read(path):
    if not path.is_file():
        sys.exit(f"front: {path}: no such results file (run 'bonsize search')")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [key for key in COLUMNS if key not in (reader.fieldnames or [])]
        if missing:
            sys.exit(f"front: {path} lacks the columns {', '.join(missing)}")
        ranked, chosen = [], None
        for line, row in enumerate(reader, start=2):
            if row["pass"] == "1" and row["rank"]:
                ranked.append(dict(row, line=line))
            if row["pass"] == "3" and row["verdict"] == "chosen":
                chosen = row
    if not ranked:
        sys.exit(f"front: {path} holds no ranked pass-1 geometry")
    if chosen is None:
        sys.exit(f"front: {path} holds no chosen candidate")
    return ranked, chosen


def front(points):
    found, least = [], None
    for point in sorted(points, key=lambda p: (p["area"], p["idda"])):
        if least is None or point["idda"] < least:
            found.append(point)
            least = point["idda"]
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--search", type=Path, default=ROOT / "results" / "search.csv")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "front.png")
    args = parser.parse_args()

    # Read the ranked geometries and split off those that miss a row
    ranked, chosen = read(args.search)
    meeting, missing = [], []
    for row in ranked:
        area = number(row, "area_um2", row["line"])
        if row["misses"] or not row["idda_pa"]:
            missing.append(area)
            continue
        meeting.append({"area": area, "idda": number(row, "idda_pa", row["line"]),
                        "folded": row["access_fingers"] == "2"})
    if not meeting:
        sys.exit("front: no ranked geometry meets every pass-1 row")
    print(f"front: {len(meeting)} geometries meet every pass-1 row, {len(missing)} miss one")

    # Plot every geometry that meets the rows, and the front
    figure, axes = plt.subplots(figsize=(7.0, 4.6))
    for folded, marker, label in ((False, "o", "one finger"), (True, "s", "two fingers")):
        points = [p for p in meeting if p["folded"] == folded]
        if points:
            axes.scatter([p["area"] for p in points], [p["idda"] for p in points], marker=marker,
                         s=18, color="0.6", label=f"meets every pass-1 row, {label}")
    edge = front(meeting)
    axes.plot([p["area"] for p in edge], [p["idda"] for p in edge], "-o", color="tab:blue", markersize=4,
              label="front")
    axes.scatter([float(chosen["area_um2"])], [float(chosen["idda_pa"])], marker="*", s=160,
                 color="tab:red", zorder=5, label="chosen after passes 2 and 3")
    axes.set_xlabel("Drawn area of bitcell4t (um2)")
    axes.set_ylabel("Standby current per bit at TT, 27 C, 1.2 V (pA)")
    axes.set_yscale("log")
    axes.grid(True, which="both", color="0.9")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out, dpi=120)
    print(f"front: {len(edge)} geometries on the front, written to {args.out}")


if __name__ == "__main__":
    main()
