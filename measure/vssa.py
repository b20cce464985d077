"""Hold margin of a cell on the settled array source line."""

import os

from .butterfly import corner_vdd, lobes
from .waves import MeasureError, main, read_wrdata


def hold_margin(curve_a, curve_b, vdd):
    first, second = lobes(curve_a, curve_b, vdd)
    return {"hold_mv": min(first, second) * 1e3, "hold_lobe1_mv": first * 1e3, "hold_lobe2_mv": second * 1e3}


def measure(folder):
    a = read_wrdata(os.path.join(folder, "hold_a.txt"))
    b = read_wrdata(os.path.join(folder, "hold_b.txt"))
    if len(a) != 2 or len(b) != 2:
        raise MeasureError("each hold curve file must hold exactly two columns")
    curve_a = tuple(a[name] for name in list(a)[:2])
    curve_b = tuple(b[name] for name in list(b)[:2])
    return hold_margin(curve_a, curve_b, corner_vdd())


if __name__ == "__main__":
    main(measure)
