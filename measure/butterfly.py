"""Read noise margin from the two half-cell transfer curves."""

import math
import os

import numpy as np

from .waves import MeasureError, main, read_wrdata

ROOT2 = math.sqrt(2.0)


def rotated(x, y):
    """A decreasing curve in axes turned by 45 degrees, as v against u."""
    u = (x - y) / ROOT2
    v = (x + y) / ROOT2
    order = np.argsort(u)
    return u[order], v[order]


def check_curve(vin, vout, name):
    if len(vin) < 10:
        raise MeasureError(f"{name}: too few points")
    if np.any(np.diff(vin) <= 0):
        raise MeasureError(f"{name}: the swept input is not increasing")
    span = vout.max() - vout.min()
    if span <= 0 or np.any(np.diff(vout) > 0.01 * span):
        raise MeasureError(f"{name}: the output is not a decreasing transfer curve")


def lobes(vtc_a, vtc_b):
    """Sides of the largest squares in the two lobes of the butterfly.

    vtc_a is (Q, QB) of the half-cell driving QB; vtc_b is (QB, Q) of the
    half-cell driving Q. Both are drawn in the (Q, QB) plane, and a lobe
    with no room gives a negative side.
    """
    check_curve(*vtc_a, "curve a")
    check_curve(*vtc_b, "curve b")
    ua, va = rotated(vtc_a[0], vtc_a[1])
    ub, vb = rotated(vtc_b[1], vtc_b[0])
    low = max(ua.min(), ub.min())
    high = min(ua.max(), ub.max())
    if high <= low:
        raise MeasureError("the two curves do not overlap")
    grid = np.linspace(low, high, 4001)
    diagonal = np.interp(grid, ua, va) - np.interp(grid, ub, vb)
    upper = diagonal[grid < 0]
    lower = diagonal[grid > 0]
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
    first, second = lobes(curve_a, curve_b)
    return {"rnm_mv": min(first, second) * 1e3, "rnm_lobe1_mv": first * 1e3, "rnm_lobe2_mv": second * 1e3}


if __name__ == "__main__":
    main(measure)
