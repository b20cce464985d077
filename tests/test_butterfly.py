"""Read noise margin on known transfer curves."""

import os
import shutil

import pytest

from measure import butterfly
from measure.waves import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases", "butterfly")


def run(tmp_path, first, second):
    shutil.copy(os.path.join(CASES, first), tmp_path / "vtc_a.txt")
    if second is not None:
        shutil.copy(os.path.join(CASES, second), tmp_path / "vtc_b.txt")
    return butterfly.measure(str(tmp_path))


def test_unequal_trips(tmp_path):
    figures = run(tmp_path, "trip_0v40.txt", "trip_0v60.txt")
    assert figures["rnm_lobe1_mv"] == pytest.approx(400, abs=3)
    assert figures["rnm_lobe2_mv"] == pytest.approx(600, abs=3)
    assert figures["rnm_mv"] == pytest.approx(400, abs=3)


def test_unequal_trips_swapped(tmp_path):
    figures = run(tmp_path, "trip_0v60.txt", "trip_0v40.txt")
    assert figures["rnm_lobe1_mv"] == pytest.approx(600, abs=3)
    assert figures["rnm_lobe2_mv"] == pytest.approx(400, abs=3)
    assert figures["rnm_mv"] == pytest.approx(400, abs=3)


def test_near_equal_trips(tmp_path):
    figures = run(tmp_path, "trip_0v55.txt", "trip_0v60.txt")
    assert figures["rnm_mv"] == pytest.approx(550, abs=3)


def test_monostable_cell_is_negative(tmp_path):
    assert run(tmp_path, "trip_0v60.txt", "stuck_high.txt")["rnm_mv"] < 0


@pytest.mark.parametrize("first, second", [
    ("garbled.txt", "trip_0v60.txt"),
    ("trip_0v60.txt", "rising.txt"),
    ("trip_0v60.txt", None),
])
def test_bad_input_fails(tmp_path, first, second):
    with pytest.raises(MeasureError):
        run(tmp_path, first, second)
