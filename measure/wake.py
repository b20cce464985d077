"""Figures of the wake bench."""

import os

import numpy as np

from . import pattern, sequence
from .reads import HIGH, LOW, clock_edges, edge_near, judge_word
from .waves import MeasureError, average, crossings, main, read_wrdata, require_end, value_at

NS = 1e-9
MACRO = "xmacro"
PD_WINDOW_NS = 200.0


def columns():
    names = ["time", "clk", "vdd", "pd", "i_vdd", "i_vddp", "rref",
             f"{MACRO}.sae", f"{MACRO}.vddp", f"{MACRO}.vbn", f"{MACRO}.vpre",
             "i_array", "i_sequencer", f"{MACRO}.vssa"]
    return names + [f"q{bit}" for bit in range(sequence.BITS)]


def release_near(t, pd, nominal_s, vdd):
    """The falling PD crossing within 1 ns of a nominal release."""
    falls = crossings(t, pd, vdd / 2, -1)
    near = falls[abs(falls - nominal_s) < 1 * NS]
    if len(near) != 1:
        raise MeasureError(f"no single PD release near {nominal_s / NS:.2f} ns")
    return float(near[0])


def read_complete(bits, edge_s, sample_s):
    """Time by which a correct read has settled, or None if it is wrong."""
    if not all(bit.correct for bit in bits):
        return None
    settled = [bit.settle_s for bit in bits if bit.settle_s is not None]
    # a read in which no bit moved proves nothing before its sample time
    return max(settled) if settled else sample_s


def measure_wake(waves, cycles, windows):
    t = waves["time"]
    require_end(t, sequence.edge_ns(len(cycles)) * NS)
    vdd = float(waves["vdd"][0])
    edges = clock_edges(t, waves["clk"], vdd)
    q_waves = [waves[f"q{bit}"] for bit in range(sequence.BITS)]
    figures = {"bits_kept": 0}

    # take the power-down current over the end of the first power-down
    releases = [release_near(t, waves["pd"], release * NS, vdd) for _, release in windows]
    stop_s = releases[0]
    start_s = stop_s - PD_WINDOW_NS * NS
    if start_s < windows[0][0] * NS:
        raise MeasureError("the first power-down is shorter than its averaging window")
    figures["pd_ua"] = average(t, waves["i_vdd"], start_s, stop_s) * 1e6
    figures["pd_vddp_ua"] = average(t, waves["i_vddp"], start_s, stop_s) * 1e6
    figures["pd_vdd_direct_ua"] = figures["pd_ua"] - figures["pd_vddp_ua"]
    figures["pd_array_ua"] = average(t, waves["i_array"], start_s, stop_s) * 1e6
    figures["pd_sequencer_ua"] = average(t, waves["i_sequencer"], start_s, stop_s) * 1e6

    wake_times = []
    for number, release_s in enumerate(releases, start=1):
        tag = f"wake{number}"
        reads = [(cycle, step) for cycle, step in enumerate(cycles) if step.tag == tag]
        if not reads:
            raise MeasureError(f"the sequence has no reads after wake {number}")
        figures[f"vddp_release{number}_mv"] = value_at(t, waves[f"{MACRO}.vddp"], release_s) * 1e3
        figures[f"vssa_release{number}_mv"] = value_at(t, waves[f"{MACRO}.vssa"], release_s) * 1e3

        # Q must be low up to the first read, so that every bit of the all-ones word toggles
        first_edge_s = edge_near(edges, sequence.edge_ns(reads[0][0]) * NS)
        if reads[0][1].data != 0xFFFF:
            raise MeasureError(f"the first word read after wake {number} is not all ones")
        for bit, q in enumerate(q_waves):
            if value_at(t, q, first_edge_s) > LOW * vdd:
                raise MeasureError(f"Q{bit} is not low before the first read after wake {number}")

        # bias levels at the first sense enable
        sae = crossings(t, waves[f"{MACRO}.sae"], vdd / 2, +1)
        sae = sae[sae > release_s]
        if len(sae) == 0:
            raise MeasureError(f"SAE never rises after wake {number}")
        vpre = value_at(t, waves[f"{MACRO}.vpre"], sae[0])
        rref = value_at(t, waves["rref"], sae[0])
        figures[f"vbn{number}_mv"] = value_at(t, waves[f"{MACRO}.vbn"], sae[0]) * 1e3
        figures[f"r{number}_mv"] = rref * 1e3
        figures[f"vpre_minus_r{number}_mv"] = (vpre - rref) * 1e3

        complete_s = None
        for cycle, step in reads:
            edge_s = edge_near(edges, sequence.edge_ns(cycle) * NS)
            sample_s = edge_s + sequence.SAMPLE_NS * NS
            bits = judge_word(t, q_waves, edge_s, sample_s, step.data, vdd)
            figures["bits_kept"] += sum(bit.correct for bit in bits)
            if complete_s is None:
                complete_s = read_complete(bits, edge_s, sample_s)
        if complete_s is None:
            raise MeasureError(f"no correct read after wake {number}")
        wake_times.append((complete_s - release_s) / NS)
        figures[f"wake{number}_ns"] = wake_times[-1]
    figures["wake_ns"] = max(wake_times)
    return figures


def cell_changes(cell_waves, vdd):
    """Changes of state of any cell; the wake bench writes none."""
    count = 0
    for name, q in cell_waves.items():
        if name == "time":
            continue
        state = q > vdd / 2
        count += int(np.count_nonzero(state[1:] != state[:-1]))
    return count


def measure(folder):
    waves = read_wrdata(os.path.join(folder, "wake.txt"), columns())
    cycles, windows = sequence.wake_plan()
    figures = measure_wake(waves, cycles, windows)

    # count cell flips, since the bench writes no cell
    cell_waves = read_wrdata(os.path.join(folder, "cells.txt"), pattern.cell_columns())
    require_end(cell_waves["time"], sequence.wake_stop_ns() * NS)
    figures["cell_changes"] = cell_changes(cell_waves, waves["vdd"].max())
    return figures


if __name__ == "__main__":
    main(measure)
