"""Wake bench measurement on known waveforms."""

import importlib.util
import os

import pytest

from measure import pattern, wake
from measure.waves import MeasureError, read_wrdata

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases", "wake")


def cases():
    spec = importlib.util.spec_from_file_location("make_cases", os.path.join(HERE, "cases", "make_cases.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run(name):
    module = cases()
    waves = read_wrdata(os.path.join(CASES, name), wake.columns())
    return wake.measure_wake(waves, module.wake_cycles(), module.WAKE_WINDOWS)


def test_good_wake():
    # PD crosses mid-rail 25 ps after each nominal release
    figures = run("good.txt")
    assert figures["wake1_ns"] == pytest.approx(16.675, abs=0.01)
    assert figures["wake2_ns"] == pytest.approx(17.975, abs=0.01)
    assert figures["wake_ns"] == pytest.approx(17.975, abs=0.01)
    assert figures["bits_kept"] == 64
    assert figures["pd_ua"] == pytest.approx(0.4, abs=0.001)
    assert figures["pd_vddp_ua"] == pytest.approx(0.1, abs=0.001)
    assert figures["vbn1_mv"] == pytest.approx(450, abs=1)
    # the array and sequencer currents over the same window as pd_ua, and VSSA at each release
    assert figures["pd_array_ua"] == pytest.approx(0.25, abs=0.001)
    assert figures["pd_sequencer_ua"] == pytest.approx(0.01, abs=0.001)
    assert figures["vssa_release1_mv"] == pytest.approx(300, abs=1)
    assert figures["vssa_release2_mv"] == pytest.approx(200, abs=1)


def test_slow_bit_sets_wake():
    figures = run("slow_bit.txt")
    assert figures["wake1_ns"] == pytest.approx(18.175, abs=0.01)
    assert figures["wake_ns"] == pytest.approx(19.475, abs=0.01)


def test_wrong_first_read_gives_later_time():
    figures = run("wrong_first.txt")
    assert figures["wake1_ns"] == pytest.approx(26.175, abs=0.01)
    assert figures["wake_ns"] == pytest.approx(26.175, abs=0.01)
    assert figures["bits_kept"] == 63


def test_q_already_correct_fails():
    with pytest.raises(MeasureError, match="not low"):
        run("not_held_low.txt")


@pytest.mark.parametrize("name", ["no_release.txt", "garbled.txt", "absent.txt"])
def test_bad_input_fails(name):
    with pytest.raises(MeasureError):
        run(name)


def test_record_short_of_plan_fails():
    with pytest.raises(MeasureError, match="stops at"):
        run("short_record.txt")


def test_still_cells_count_no_change():
    cells = read_wrdata(os.path.join(CASES, "cells_still.txt"), pattern.cell_columns())
    assert wake.cell_changes(cells, 1.2) == 0


def test_flipped_cell_counts_each_change():
    cells = read_wrdata(os.path.join(CASES, "cells_flip.txt"), pattern.cell_columns())
    assert wake.cell_changes(cells, 1.2) == 2
