"""Supply current of the active bench."""

import os

from . import sequence
from .waves import average, main, read_wrdata

NS = 1e-9


def measure(folder):
    waves = read_wrdata(os.path.join(folder, "active.txt"), ["time", "vdd", "i_vdd"])
    start, stop = sequence.active_window_ns()
    return {"idd_ma": average(waves["time"], waves["i_vdd"], start * NS, stop * NS) * 1e3}


if __name__ == "__main__":
    main(measure)
