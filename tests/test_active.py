"""Active bench measurement on known waveforms."""

import os

import pytest

from measure import active
from measure.waves import MeasureError, read_wrdata

CASES = os.path.join(os.path.dirname(__file__), "cases", "active")


def run(name):
    print(f"measuring {name}")
    waves = read_wrdata(os.path.join(CASES, name), ["time", "vdd", "i_vdd"])
    return active.measure_active(waves)


def test_average_over_busy_cycles():
    # 4 mA for 2 ns of every 10 ns cycle on 1 mA
    assert run("good.txt")["idd_ma"] == pytest.approx(1.8, abs=1e-4)


def test_record_short_of_plan_fails():
    with pytest.raises(MeasureError, match="stops at"):
        run("short_record.txt")
