"""Supply current of the active bench."""

import os

from . import sequence
from .waves import average, main, read_wrdata, require_end

NS = 1e-9


def measure_active(waves):
    require_end(waves["time"], sequence.edge_ns(len(sequence.active_accesses())) * NS)
    start, stop = sequence.active_window_ns()
    return {"idd_ma": average(waves["time"], waves["i_vdd"], start * NS, stop * NS) * 1e3}


def measure(folder):
    waves = read_wrdata(os.path.join(folder, "active.txt"), ["time", "vdd", "i_vdd"])
    return measure_active(waves)


if __name__ == "__main__":
    main(measure)
