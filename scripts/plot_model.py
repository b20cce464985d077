#!/usr/bin/env python3
"""Plot the read-path model's failure curves"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot"]
ZOOM_NS = 0.1
ZOOM_FLOOR = -12
NOTE = "Written by scripts/plot_model.py from the model.json of each corner's model run"


def load(folder):
    records = {}
    for corner in CORNERS:
        path = Path(folder) / corner / "model.json"
        if not path.is_file():
            sys.exit(f"plot_model: missing {path}")
        record = json.loads(path.read_text())
        for key in ("figures", "pfail_vs_time", "pfail_vs_supply"):
            if key not in record:
                sys.exit(f"plot_model: {path} has no {key}")
        records[corner] = record
        print(f"plot_model: read {path}")
    return records


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Description": NOTE})
    plt.close(figure)
    print(f"plot_model: wrote {path}")


def mark_goal(axes):
    axes.axhline(-6, color="grey", linestyle="--", linewidth=0.8)
    axes.grid(alpha=0.3)


def plot_timing(records, path):
    figure, (whole, zoom) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner, record in records.items():
        curve = record["pfail_vs_time"]
        figures = record["figures"]
        line, = whole.plot(curve["t_ws_ns"], curve["pfail_log10"], label=corner)
        colour = line.get_color()
        whole.plot([figures["t_ws_ns"]], [figures["pfail_log10"]], "o", color=colour)

        # zoom on the edge, where the split meets the offset spread
        near = [(time, value) for time, value in zip(curve["t_ws_ns"], curve["pfail_log10"])
                if time <= ZOOM_NS]
        zoom.plot([time for time, _ in near], [value for _, value in near], color=colour, label=corner)
        zoom.axvline(figures["t_ws_at_goal_ps"] * 1e-3, color=colour, linestyle=":", linewidth=0.8)

    # keep the design points in view, since the curves fall far below them
    lowest = min(record["figures"]["pfail_log10"] for record in records.values())
    whole.set_ylim(1.3 * lowest, -0.05 * lowest)
    mark_goal(whole)
    whole.set_xlabel("WL to SAE time t_ws (ns)")
    whole.set_ylabel("log10 pfail per bit")
    whole.set_title("Design timing marked", fontsize=10)
    whole.legend(fontsize=8)
    mark_goal(zoom)
    zoom.set_ylim(ZOOM_FLOOR, 0.2)
    zoom.set_xlabel("WL to SAE time t_ws (ns)")
    zoom.set_title("First 100 ps, dotted where pfail reaches 1e-6", fontsize=10)
    figure.suptitle("Model read failure against sense timing", fontsize=11)
    save(figure, path)


def plot_supply(records, path):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner, record in records.items():
        curve = record["pfail_vs_supply"]
        axes.plot(curve["vdd"], curve["pfail_log10"], marker=".", label=corner)

    mark_goal(axes)
    axes.set_xlabel("Supply (V)")
    axes.set_ylabel("log10 pfail per bit")
    axes.set_title("Model read failure against supply, at each corner's design timing", fontsize=10)
    axes.legend(fontsize=8)
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder holding CORNER/model.json")
    parser.add_argument("--timing", default="doc/model_pfail_timing.png")
    parser.add_argument("--supply", default="doc/model_pfail_supply.png")
    arguments = parser.parse_args()
    records = load(arguments.runs)
    plot_timing(records, arguments.timing)
    plot_supply(records, arguments.supply)


if __name__ == "__main__":
    main()
