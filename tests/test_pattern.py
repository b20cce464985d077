"""Pattern bench measurement on known waveforms."""

import os

import pytest

from measure import pattern
from measure.waves import MeasureError, read_wrdata

CASES = os.path.join(os.path.dirname(__file__), "cases", "pattern")


def cases():
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_cases", os.path.join(os.path.dirname(__file__), "cases", "make_cases.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run(name):
    waves = read_wrdata(os.path.join(CASES, name), pattern.columns())
    return pattern.measure_pattern(waves, cases().PATTERN_ACCESSES)


def test_slow_fall_sets_access():
    figures = run("slow_fall.txt")
    assert figures["bits_ok"] == 32
    assert figures["extra_bits_ok"] == 48
    assert figures["access_ns"] == pytest.approx(2.7, abs=0.01)
    assert figures["access_rise_ns"] == pytest.approx(2.1, abs=0.01)
    assert figures["access_fall_ns"] == pytest.approx(2.7, abs=0.01)
    assert figures["split_mv"] == pytest.approx(95, abs=0.5)
    assert figures["split_strobe_mv"] == pytest.approx(95 * 1.025 / 0.525, abs=0.5)
    assert figures["q_glitches"] == 0
    assert figures["vpre_step_mv"] == pytest.approx(15, abs=0.5)
    # the addressed wordlines are high, and none of them counts
    assert figures["wl_off_mv"] == pytest.approx(0, abs=0.5)


def test_slow_rise_sets_access():
    figures = run("slow_rise.txt")
    assert figures["access_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["access_rise_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["access_fall_ns"] == pytest.approx(1.8, abs=0.01)
    assert figures["split_mv"] == pytest.approx(120, abs=0.5)


def test_glitch_is_counted():
    assert run("glitch.txt")["q_glitches"] == 1


def test_split_of_wrong_sign_is_negative():
    assert run("wrong_sign.txt")["split_mv"] == pytest.approx(-157.5, abs=0.5)


@pytest.mark.parametrize("name", ["stray_read_first.txt", "stray_idle_first.txt"])
def test_highest_stray_wordline_wins(name):
    assert run(name)["wl_off_mv"] == pytest.approx(450, abs=0.5)


def test_stuck_bit_is_wrong():
    figures = run("stuck_bit.txt")
    assert figures["bits_ok"] == 31
    assert figures["extra_bits_ok"] == 48


@pytest.mark.parametrize("name", ["no_sae.txt", "no_wordline.txt", "garbled.txt", "sae_dead.txt", "absent.txt"])
def test_bad_input_fails(name):
    with pytest.raises(MeasureError):
        run(name)


def run_cells(name):
    waves = read_wrdata(os.path.join(CASES, "cells_main.txt"), pattern.columns())
    cell_waves = read_wrdata(os.path.join(CASES, name), pattern.cell_columns())
    return pattern.measure_cells(waves, cell_waves, cases().PATTERN_ACCESSES)


def test_written_cells_are_not_counted():
    assert run_cells("cells_written.txt") == 0


def test_unwritten_changes_are_counted():
    assert run_cells("cells_unwritten.txt") == 3


def test_cell_record_on_other_time_points_fails():
    with pytest.raises(MeasureError):
        run_cells("cells_other_times.txt")


def test_missing_cell_fails():
    with pytest.raises(MeasureError):
        run_cells("cells_missing.txt")
