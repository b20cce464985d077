"""Read cycles judged on Q waveforms."""

from dataclasses import dataclass

import numpy as np

from .waves import MeasureError, crossings, value_at

HIGH = 0.8                   # share of VDD that counts as a settled 1
LOW = 0.2                    # share of VDD that counts as a settled 0


@dataclass
class BitRead:
    """One bit of one read."""
    correct: bool
    toggled: bool
    settle_s: float          # last mid-rail crossing toward the right level, or None


def judge_bit(t, q, edge_s, sample_s, expected, vdd):
    """Judge one Q bit of a read whose clock edge is at edge_s."""
    level = value_at(t, q, sample_s)
    correct = level > HIGH * vdd if expected else level < LOW * vdd
    inside = crossings(t, q, vdd / 2)
    inside = inside[(inside > edge_s) & (inside < sample_s)]
    if len(inside) == 0:
        return BitRead(correct, False, None)
    last = inside[-1]
    rising = value_at(t, q, min(last + 1e-12, t[-1])) > vdd / 2
    if rising != bool(expected):
        return BitRead(False, True, None)
    return BitRead(correct, True, float(last))


def judge_word(t, q_waves, edge_s, sample_s, expected, vdd):
    """Judge a whole word; q_waves holds one array a bit, LSB first."""
    return [judge_bit(t, q, edge_s, sample_s, (expected >> bit) & 1, vdd) for bit, q in enumerate(q_waves)]


def glitches(t, q, start_s, stop_s, vdd):
    """Excursions of a Q bit that should hold one level between start_s and stop_s."""
    window = (t >= start_s) & (t <= stop_s)
    if not np.any(window):
        raise MeasureError(f"no samples between {start_s:.4g} and {stop_s:.4g} s")
    values = np.concatenate(([value_at(t, q, start_s)], q[window], [value_at(t, q, stop_s)]))
    settled_high = values[0] > vdd / 2
    if settled_high:
        away = values < HIGH * vdd
    else:
        away = values > LOW * vdd
    # count each separate departure from the settled level
    starts = np.count_nonzero(away[1:] & ~away[:-1]) + int(away[0])
    return int(starts)


def clock_edges(t, clk, vdd):
    """Rising mid-rail crossings of the clock."""
    edges = crossings(t, clk, vdd / 2, +1)
    if len(edges) == 0:
        raise MeasureError("the clock has no rising edge")
    return edges


def edge_near(edges, nominal_s, tolerance_s=1e-9):
    """The measured clock edge nearest a nominal edge time."""
    index = int(np.argmin(np.abs(edges - nominal_s)))
    if abs(edges[index] - nominal_s) > tolerance_s:
        raise MeasureError(f"no clock edge near {nominal_s * 1e9:.3f} ns")
    return float(edges[index])
