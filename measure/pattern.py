"""Figures of the pattern bench."""

import os

import numpy as np

from . import sequence
from .reads import clock_edges, edge_near, glitches, judge_word
from .waves import MeasureError, crossings, main, read_wrdata, require_end, value_at

NS = 1e-9
MACRO = "xmacro"


def columns():
    names = ["time", "clk", "vdd", f"{MACRO}.sae", f"{MACRO}.strobe", f"{MACRO}.vpre"]
    names += [f"q{bit}" for bit in range(sequence.BITS)]
    names += [f"{MACRO}.bl{bit}" for bit in range(sequence.BITS)]
    names += [f"{MACRO}.blb{bit}" for bit in range(sequence.BITS)]
    names += [f"{MACRO}.wl{word}" for word in range(sequence.WORDS)]
    names += [f"{MACRO}.xbias.r", f"{MACRO}.vddp"]
    return names


def cell_columns():
    return ["time"] + [cell_node(bit, word) for bit in range(sequence.BITS) for word in range(sequence.WORDS)]


def cell_node(bit, word):
    # the extracted column names a cell's storage nodes xcellN_q and xcellN_qb
    return f"{MACRO}.xcol{bit}.xcell{word}_q"


def unwritten_changes(t, cells, wordlines, writes, vdd, window_s=2 * NS):
    """Cell state changes that no write to the cell's word explains (DR-21).

    A cell may change state only in a write cycle to its word, while that
    word's wordline is up. writes maps a word to its write cycles as
    (start, stop) times. A change is counted unless it falls in one of
    them and the word's wordline rose above VDD/2 within window_s before
    it, so a cell that flips during a read or between accesses counts.
    """
    count = 0
    for (bit, word), q in cells.items():
        state = q > vdd / 2
        for index in np.nonzero(state[1:] != state[:-1])[0] + 1:
            at = t[index]
            in_write = any(start <= at < stop for start, stop in writes.get(word, ()))
            recent = (t >= at - window_s) & (t <= at)
            if not in_write or wordlines[word][recent].max() < vdd / 2:
                count += 1
    return count


def stray_wordline(waves, edges, accesses):
    """Highest level of a wordline that the cycle does not address (DR-2).

    Each cycle is judged from its rising edge to the next one; an idle
    cycle addresses no word.
    """
    t = waves["time"]
    highest = None
    for cycle, step in enumerate(accesses):
        start_s = edge_near(edges, sequence.edge_ns(cycle) * NS)
        stop_s = start_s + sequence.PERIOD_NS * NS
        inside = (t >= start_s) & (t < stop_s)
        if not inside.any():
            raise MeasureError(f"no samples in cycle {cycle}")
        for word in range(sequence.WORDS):
            if step.op != "idle" and word == step.address:
                continue
            level = float(waves[f"{MACRO}.wl{word}"][inside].max())
            highest = level if highest is None else max(highest, level)
    if highest is None:
        raise MeasureError("no cycle to judge the wordlines in")
    return highest


def first_rise(t, wave, after_s, before_s, level, name):
    times = crossings(t, wave, level, +1)
    times = times[(times > after_s) & (times < before_s)]
    if len(times) == 0:
        raise MeasureError(f"{name} does not rise between {after_s / NS:.2f} and {before_s / NS:.2f} ns")
    return float(times[0])


def signed_split(waves, at_s, expected):
    """Least bitline split at at_s, positive toward the stored data."""
    t = waves["time"]
    least = None
    for bit in range(sequence.BITS):
        bl = value_at(t, waves[f"{MACRO}.bl{bit}"], at_s)
        blb = value_at(t, waves[f"{MACRO}.blb{bit}"], at_s)
        split = bl - blb if (expected >> bit) & 1 else blb - bl
        least = split if least is None else min(least, split)
    return least


def measure_pattern(waves, accesses):
    t = waves["time"]
    require_end(t, sequence.edge_ns(len(accesses)) * NS)
    vdd = float(waves["vdd"][0])
    edges = clock_edges(t, waves["clk"], vdd)
    q_waves = [waves[f"q{bit}"] for bit in range(sequence.BITS)]
    figures = {"bits_ok": 0, "extra_bits_ok": 0}
    access = {0: None, 1: None}
    split_sae = split_strobe = None
    q_glitches = 0
    write_edge_s = None
    vpre_step = None
    rail_error = None
    for cycle, step in enumerate(accesses):
        if step.op == "write" and step.tag == "all_columns":
            write_edge_s = edge_near(edges, sequence.edge_ns(cycle) * NS)
        if step.op != "read":
            continue
        edge_s = edge_near(edges, sequence.edge_ns(cycle) * NS)
        sample_s = edge_s + sequence.SAMPLE_NS * NS
        capture_s = edge_near(edges, sequence.edge_ns(cycle + 1) * NS)
        bits = judge_word(t, q_waves, edge_s, sample_s, step.data, vdd, capture_s)
        correct = sum(bit.correct for bit in bits)
        if step.tag in ("checker", "inverse"):
            figures["bits_ok"] += correct
        else:
            figures["extra_bits_ok"] += correct

        # Time each bit to valid. A bit that is not valid from the sample
        # through the capture edge is given the whole cycle, so that
        # read_access fails with it.
        for number, bit in enumerate(bits):
            if bit.correct and bit.settle_s is None:
                continue
            polarity = (step.data >> number) & 1
            delay = bit.settle_s - edge_s if bit.correct else sequence.PERIOD_NS * NS
            access[polarity] = delay if access[polarity] is None else max(access[polarity], delay)

        # compare the rail with R at the read edge
        error = abs(value_at(t, waves[f"{MACRO}.vpre"], edge_s) - value_at(t, waves[f"{MACRO}.xbias.r"], edge_s))
        rail_error = error if rail_error is None else max(rail_error, error)

        # split at the sense enable and at the strobe
        end_s = edge_s + sequence.PERIOD_NS * NS
        sae_s = first_rise(t, waves[f"{MACRO}.sae"], edge_s, end_s, vdd / 2, "SAE")
        strobe_s = first_rise(t, waves[f"{MACRO}.strobe"], edge_s, end_s, vdd / 2, "STROBE")
        split = signed_split(waves, sae_s, step.data)
        split_sae = split if split_sae is None else min(split_sae, split)
        split = signed_split(waves, strobe_s, step.data)
        split_strobe = split if split_strobe is None else min(split_strobe, split)

        if step.tag == "all_columns":
            if write_edge_s is None:
                raise MeasureError("the all-column read has no write before it")
            vpre_step = abs(value_at(t, waves[f"{MACRO}.vpre"], edge_s) - value_at(t, waves[f"{MACRO}.vpre"], write_edge_s))
        if step.tag == "repeat":
            for q in q_waves:
                q_glitches += glitches(t, q, edge_s, end_s, vdd)

    for polarity, delay in access.items():
        if delay is None:
            raise MeasureError(f"no Q bit settled to {polarity} after a read edge")
    if vpre_step is None:
        raise MeasureError("the sequence has no all-column write and read")
    if rail_error is None:
        raise MeasureError("the sequence has no read")
    figures["access_ns"] = max(access.values()) / NS
    figures["access_rise_ns"] = access[1] / NS
    figures["access_fall_ns"] = access[0] / NS
    figures["split_mv"] = split_sae * 1e3
    figures["split_strobe_mv"] = split_strobe * 1e3
    figures["q_glitches"] = q_glitches
    figures["vpre_step_mv"] = vpre_step * 1e3
    figures["rail_error_mv"] = rail_error * 1e3
    figures["wl_off_mv"] = stray_wordline(waves, edges, accesses) * 1e3
    return figures


def measure_cells(waves, cell_waves, accesses):
    """Count the unwritten cell changes, on the same time points as the main record."""
    t = waves["time"]
    if len(cell_waves["time"]) != len(t) or not np.allclose(cell_waves["time"], t, rtol=0, atol=1e-15):
        raise MeasureError("the cell record and the main record have different time points")
    vdd = float(waves["vdd"][0])
    edges = clock_edges(t, waves["clk"], vdd)
    writes = {}
    for cycle, step in enumerate(accesses):
        if step.op == "write":
            start_s = edge_near(edges, sequence.edge_ns(cycle) * NS)
            writes.setdefault(step.address, []).append((start_s, start_s + sequence.PERIOD_NS * NS))
    cells = {(bit, word): cell_waves[cell_node(bit, word)] for bit in range(sequence.BITS) for word in range(sequence.WORDS)}
    wordlines = [waves[f"{MACRO}.wl{word}"] for word in range(sequence.WORDS)]
    return unwritten_changes(t, cells, wordlines, writes, vdd)


def measure(folder):
    waves = read_wrdata(os.path.join(folder, "pattern.txt"), columns())
    figures = measure_pattern(waves, sequence.pattern_accesses())
    cell_waves = read_wrdata(os.path.join(folder, "cells.txt"), cell_columns())
    figures["unwritten_changes"] = measure_cells(waves, cell_waves, sequence.pattern_accesses())
    return figures


if __name__ == "__main__":
    main(measure)
