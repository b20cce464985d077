"""Read noise margin from the two half-cell transfer curves."""

import math
import os

import numpy as np

from .waves import MeasureError, corner_vdd, main, read_wrdata

ROOT2 = math.sqrt(2.0)
SPAN_TOLERANCE = 0.5e-3      # half the decks' 1 mV sweep step
CROSSING_LEAST = 1e-3        # share of VDD that a lobe must open by to count


def rotated(x, y):
    """A decreasing curve in axes turned by 45 degrees, as v against u."""
    u = (x - y) / ROOT2
    v = (x + y) / ROOT2
    order = np.argsort(u)
    return u[order], v[order]


def check_curve(vin, vout, vdd, name):
    if len(vin) < 10:
        raise MeasureError(f"{name}: too few points")
    if np.any(np.diff(vin) <= 0):
        raise MeasureError(f"{name}: the swept input is not increasing")
    if vin[0] > SPAN_TOLERANCE or vin[-1] < vdd - SPAN_TOLERANCE:
        raise MeasureError(f"{name}: the sweep runs from {vin[0]:.4g} to {vin[-1]:.4g} V, not from 0 to {vdd:.4g} V")
    span = vout.max() - vout.min()
    if span <= 0 or np.any(np.diff(vout) > 0.01 * span):
        raise MeasureError(f"{name}: the output is not a decreasing transfer curve")


def metastable_split(diagonal, least):
    """Index at which the curves cross between the two lobes.

    The upper lobe has the diagonal positive and lies at lower u. Near
    the ends the curves meet at the stable points and may cross there by
    a rounding error, so only a crossing with more than least on both
    sides counts. A monostable cell has no such crossing, and is split
    at the peak of the lobe that it keeps, so that the lost lobe reads
    negative.
    """
    positive = diagonal > 0
    changes = np.nonzero(positive[:-1] & ~positive[1:])[0]
    found = [index for index in changes if diagonal[:index + 1].max() > least and diagonal[index + 1:].min() < -least]
    if len(found) > 1:
        raise MeasureError(f"the curves cross {len(found)} times between the lobes")
    if found:
        return found[0] + 1
    if diagonal.max() > least and diagonal.min() < -least:
        raise MeasureError("the curves cross the wrong way round between the lobes")
    if diagonal.max() > least:
        return int(np.argmax(diagonal)) + 1
    if diagonal.min() < -least:
        return int(np.argmin(diagonal))
    raise MeasureError("the curves lie on one another")


def lobes(vtc_a, vtc_b, vdd):
    """Sides of the largest squares in the two lobes of the butterfly.

    vtc_a is (Q, QB) of the half-cell driving QB; vtc_b is (QB, Q) of the
    half-cell driving Q. Both are drawn in the (Q, QB) plane, and a lobe
    with no room gives a negative side.
    """
    check_curve(*vtc_a, vdd, "curve a")
    check_curve(*vtc_b, vdd, "curve b")
    ua, va = rotated(vtc_a[0], vtc_a[1])
    ub, vb = rotated(vtc_b[1], vtc_b[0])
    low = max(ua.min(), ub.min())
    high = min(ua.max(), ub.max())
    if high <= low:
        raise MeasureError("the two curves do not overlap")
    grid = np.linspace(low, high, 4001)
    diagonal = np.interp(grid, ua, va) - np.interp(grid, ub, vb)

    # split the lobes where the curves cross, which need not be at Q = QB
    split = metastable_split(diagonal, CROSSING_LEAST * vdd)
    upper = diagonal[:split]
    lower = diagonal[split:]
    if len(upper) == 0 or len(lower) == 0:
        raise MeasureError("the curves do not reach both lobes")
    # curve a bounds the upper lobe from above and the lower lobe from below
    return float(upper.max() / ROOT2), float(-lower.min() / ROOT2)


def measure(folder):
    a = read_wrdata(os.path.join(folder, "vtc_a.txt"))
    b = read_wrdata(os.path.join(folder, "vtc_b.txt"))
    curve_a = tuple(a[name] for name in list(a)[:2])
    curve_b = tuple(b[name] for name in list(b)[:2])
    if len(a) != 2 or len(b) != 2:
        raise MeasureError("each transfer curve file must hold exactly two columns")
    first, second = lobes(curve_a, curve_b, corner_vdd())
    return {"rnm_mv": min(first, second) * 1e3, "rnm_lobe1_mv": first * 1e3, "rnm_lobe2_mv": second * 1e3}


if __name__ == "__main__":
    main(measure)
