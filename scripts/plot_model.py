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
FLOOR = -30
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


def clipped(values):
    return [max(value, FLOOR) for value in values]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Description": NOTE})
    plt.close(figure)
    print(f"plot_model: wrote {path}")


def plot_timing(records, path):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner, record in records.items():
        curve = record["pfail_vs_time"]
        line, = axes.plot(curve["t_ws_ns"], clipped(curve["pfail_log10"]), label=corner)
        figures = record["figures"]
        axes.plot([figures["t_ws_ns"]], [max(figures["pfail_log10"], FLOOR)], "o", color=line.get_color())

    # mark the goal
    axes.axhline(-6, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("WL to SAE time t_ws (ns)")
    axes.set_ylabel(f"log10 pfail per bit (clipped at {FLOOR})")
    axes.set_title("Model read failure against sense timing (dots: design timing)")
    axes.set_ylim(FLOOR - 1, 0.5)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, path)


def plot_supply(records, path):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner, record in records.items():
        curve = record["pfail_vs_supply"]
        axes.plot(curve["vdd"], clipped(curve["pfail_log10"]), marker=".", label=corner)

    # mark the goal
    axes.axhline(-6, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Supply (V)")
    axes.set_ylabel(f"log10 pfail per bit (clipped at {FLOOR})")
    axes.set_title("Model read failure against supply, at each corner's design timing")
    axes.set_ylim(FLOOR - 1, 0.5)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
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
