"""Read cycles judged on Q waveforms."""

from dataclasses import dataclass

import numpy as np

from .sequence import PERIOD_NS
from .waves import MeasureError, crossings, value_at

HIGH = 0.8                   # share of VDD that counts as a settled 1
LOW = 0.2                    # share of VDD that counts as a settled 0


@dataclass
class BitRead:
    """One bit of one read."""
    correct: bool
    toggled: bool
    settle_s: float          # last mid-rail crossing toward the right level, or None


def levels_between(t, q, start_s, stop_s):
    """Q from start_s through stop_s, ends interpolated."""
    inside = (t > start_s) & (t < stop_s)
    return np.concatenate(([value_at(t, q, start_s)], q[inside], [value_at(t, q, stop_s)]))


def judge_bit(t, q, edge_s, sample_s, capture_s, expected, vdd):
    """Judge one Q bit of a read whose clock edge is at edge_s.

    Q must be settled at the sample and stay settled up to the capture
    edge of the flip-flop that loads it, since the flip-flop takes
    whatever Q holds at that edge.
    """
    levels = levels_between(t, q, sample_s, capture_s)
    correct = bool(levels.min() > HIGH * vdd) if expected else bool(levels.max() < LOW * vdd)
    inside = crossings(t, q, vdd / 2)
    inside = inside[(inside > edge_s) & (inside < sample_s)]
    if len(inside) == 0:
        return BitRead(correct, False, None)
    last = inside[-1]
    rising = value_at(t, q, min(last + 1e-12, t[-1])) > vdd / 2
    if rising != bool(expected):
        return BitRead(False, True, None)
    return BitRead(correct, True, float(last))


def judge_word(t, q_waves, edge_s, sample_s, expected, vdd, capture_s=None):
    """Judge a whole word; q_waves holds one array a bit, LSB first.

    capture_s is the next rising clock edge, one nominal period after
    edge_s unless given.
    """
    if capture_s is None:
        capture_s = edge_s + PERIOD_NS * 1e-9
    if not edge_s < sample_s < capture_s:
        raise MeasureError(f"the sample at {sample_s * 1e9:.3f} ns does not lie between its edge and the capture edge")
    return [judge_bit(t, q, edge_s, sample_s, capture_s, (expected >> bit) & 1, vdd) for bit, q in enumerate(q_waves)]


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
