#!/usr/bin/env python3
"""Datasheet waveforms from a recorded pattern run"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import sequence  # noqa: E402
from measure.waves import read_wrdata  # noqa: E402

NS = 1e-9
COLUMN = 0


def cycle_of(op, word, phase):
    for index, access in enumerate(sequence.pattern_accesses()):
        if access.op == op and access.address == word and access.tag == phase:
            return index
    raise SystemExit(f"plot_datasheet: no {op} of word {word} in the pattern")


def panel(waves, cycle, word, title, path, note):
    start = sequence.edge_ns(cycle) - 1.0
    stop = start + sequence.PERIOD_NS
    time = waves["time"] / NS
    window = (time >= start) & (time <= stop)
    t = time[window] - sequence.edge_ns(cycle)

    # signals, top to bottom
    rows = [
        ("CLK", [("clk", "CLK")]),
        ("wordline", [(f"xmacro.wl{word}", f"WL{word}")]),
        ("bitlines", [(f"xmacro.bl{COLUMN}", f"BL{COLUMN}"), (f"xmacro.blb{COLUMN}", f"BLB{COLUMN}"),
                      ("xmacro.vpre", "VPRE")]),
        ("sense", [("xmacro.sae", "SAE"), ("xmacro.strobe", "STROBE")]),
        ("output", [(f"q{COLUMN}", f"Q{COLUMN}")]),
    ]
    figure, axes = plt.subplots(len(rows), 1, sharex=True, figsize=(6.4, 6.0), dpi=90)
    for axis, (label, traces) in zip(axes, rows):
        for name, legend in traces:
            axis.plot(t, waves[name][window], linewidth=1.0, label=legend)
        axis.set_ylabel("V")
        axis.set_ylim(-0.1, 1.35)
        axis.grid(True, linewidth=0.3)
        axis.legend(loc="upper right", fontsize=7, ncol=3, frameon=False)
    axes[0].set_title(title, fontsize=10)
    axes[-1].set_xlabel("time from the rising CLK edge (ns)")
    figure.text(0.01, 0.005, note, fontsize=7)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(path)
    plt.close(figure)
    print(f"plot_datasheet: wrote {path}")


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_datasheet.py PATTERN_RUN_FOLDER 'run description'")
    folder = Path(sys.argv[1])
    note = sys.argv[2]
    print(f"plot_datasheet: reading {folder / 'pattern.txt'}")
    waves = read_wrdata(folder / "pattern.txt")

    # Word 1 holds a 1 in column 0 and follows a word that holds a 0 there,
    # so Q0 rises on its read.
    word = 1
    panel(waves, cycle_of("write", word, "checker"), word,
          "Write of a 1 into word 1, column 0", "doc/write_cycle.png", note)
    panel(waves, cycle_of("read", word, "checker"), word,
          "Read of word 1, column 0 (Q0 was 0)", "doc/read_cycle.png", note)


if __name__ == "__main__":
    main()
