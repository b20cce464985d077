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
    print(f"measuring {name}")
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
    # VPRE is 0.835 V at the read after the all-column write, against R at 0.843 V
    assert figures["rail_error_mv"] == pytest.approx(8, abs=0.05)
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


def test_stuck_bit_fails_access():
    figures = run("stuck_bit.txt")
    assert figures["access_rise_ns"] == pytest.approx(10.0)
    assert figures["access_fall_ns"] == pytest.approx(2.7, abs=0.01)
    assert figures["access_ns"] == pytest.approx(10.0)


# Bit 3 rises in the first checker read and falls in the second; the
# slow bits of either polarity come in the other read.
@pytest.mark.parametrize("name, failed, other, other_ns", [
    ("late_first.txt", "access_rise_ns", "access_fall_ns", 2.7),
    ("late_second.txt", "access_fall_ns", "access_rise_ns", 2.1),
    ("never_first.txt", "access_rise_ns", "access_fall_ns", 2.7),
    ("never_second.txt", "access_fall_ns", "access_rise_ns", 2.1),
])
def test_invalid_bit_fails_access(name, failed, other, other_ns):
    figures = run(name)
    assert figures["bits_ok"] == 31
    assert figures[failed] == pytest.approx(10.0)
    assert figures[other] == pytest.approx(other_ns, abs=0.01)
    assert figures["access_ns"] == pytest.approx(10.0)


@pytest.mark.parametrize("name", ["hold_first.txt", "hold_second.txt"])
def test_change_before_capture_edge_fails(name):
    figures = run(name)
    assert figures["bits_ok"] == 31
    assert figures["access_ns"] == pytest.approx(10.0)


def test_early_move_to_next_read_fails():
    # bit 0 is 0 in the first read and 1 in the second, and rises 0.4 ns before the capture edge
    figures = run("early_next.txt")
    assert figures["bits_ok"] == 31
    assert figures["access_fall_ns"] == pytest.approx(10.0)
    assert figures["access_rise_ns"] == pytest.approx(2.1, abs=0.01)


@pytest.mark.parametrize("name", ["rail_first.txt", "rail_last.txt"])
def test_largest_rail_error_at_read_edges(name):
    figures = run(name)
    assert figures["rail_error_mv"] == pytest.approx(24, abs=0.05)
    assert figures["vpre_step_mv"] == pytest.approx(15, abs=0.5)


def test_record_short_of_plan_fails():
    with pytest.raises(MeasureError, match="stops at"):
        run("short_record.txt")


def test_file_that_is_not_text_fails():
    with pytest.raises(MeasureError, match="not a text file"):
        run("binary.txt")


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
