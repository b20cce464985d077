"""Read noise margin on known transfer curves."""

import os
import shutil

import pytest

from measure import butterfly
from measure.waves import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases", "butterfly")


@pytest.fixture(autouse=True)
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")


def run(tmp_path, first, second):
    shutil.copy(os.path.join(CASES, first), tmp_path / "vtc_a.txt")
    if second is not None:
        shutil.copy(os.path.join(CASES, second), tmp_path / "vtc_b.txt")
    return butterfly.measure(str(tmp_path))


# each pair in both orders, since the worst lobe is picked
@pytest.mark.parametrize("first, second, lobe1, lobe2", [
    ("trip_0v40.txt", "trip_0v60.txt", 400, 600),
    ("trip_0v60.txt", "trip_0v40.txt", 600, 400),
    # the smaller lobe's largest square lies across Q = QB
    ("asymmetric_a.txt", "asymmetric_b.txt", 400, 242.9),
    ("asymmetric_b.txt", "asymmetric_a.txt", 242.9, 400),
])
def test_lobes(tmp_path, first, second, lobe1, lobe2):
    figures = run(tmp_path, first, second)
    assert figures["rnm_lobe1_mv"] == pytest.approx(lobe1, abs=3)
    assert figures["rnm_lobe2_mv"] == pytest.approx(lobe2, abs=3)
    assert figures["rnm_mv"] == pytest.approx(min(lobe1, lobe2), abs=3)


def test_near_equal_trips(tmp_path):
    figures = run(tmp_path, "trip_0v55.txt", "trip_0v60.txt")
    assert figures["rnm_mv"] == pytest.approx(550, abs=3)


def test_monostable_cell_is_negative(tmp_path):
    assert run(tmp_path, "trip_0v60.txt", "stuck_high.txt")["rnm_mv"] < 0


def test_monostable_cell_is_negative_swapped(tmp_path):
    figures = run(tmp_path, "stuck_high.txt", "trip_0v60.txt")
    assert figures["rnm_lobe2_mv"] < 0
    assert figures["rnm_mv"] == figures["rnm_lobe2_mv"]


@pytest.mark.parametrize("first, second", [
    ("garbled.txt", "trip_0v60.txt"),
    ("trip_0v60.txt", "rising.txt"),
    ("trip_0v60.txt", None),
])
def test_bad_input_fails(tmp_path, first, second):
    with pytest.raises(MeasureError):
        run(tmp_path, first, second)


@pytest.mark.parametrize("first, second", [
    ("short_sweep.txt", "trip_0v60.txt"),
    ("trip_0v60.txt", "short_sweep.txt"),
    ("late_start.txt", "trip_0v60.txt"),
    ("trip_0v60.txt", "late_start.txt"),
])
def test_sweep_short_of_its_range_fails(tmp_path, first, second):
    with pytest.raises(MeasureError, match="not from 0 to"):
        run(tmp_path, first, second)


def test_sweep_judged_against_corner_supply(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    with pytest.raises(MeasureError, match="not from 0 to"):
        run(tmp_path, "trip_0v40.txt", "trip_0v60.txt")


def test_missing_corner_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        run(tmp_path, "trip_0v40.txt", "trip_0v60.txt")


@pytest.mark.parametrize("first, second", [("binary.txt", "trip_0v60.txt"), ("trip_0v60.txt", "binary.txt")])
def test_file_that_is_not_text_fails(tmp_path, first, second):
    with pytest.raises(MeasureError, match="not a text file"):
        run(tmp_path, first, second)
