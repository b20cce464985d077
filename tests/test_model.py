"""Read-path model on known values."""

import math
import os
from pathlib import Path

import numpy as np
import pytest

from model import blocks, readpath

CASES = Path(os.path.dirname(__file__)) / "cases" / "model"


# split rate and split

def test_split_rate_units():
    # 20 uA into 50 fF is 400 mV/ns
    rate = readpath.split_rate(20e-6, 50e-15)
    assert rate == pytest.approx(4e8)
    assert rate * 1e-6 == pytest.approx(400)


def test_split_at_sense():
    assert float(readpath.split_at_sense(4e8, 0.3e-9)) == pytest.approx(0.120)


@pytest.mark.parametrize("current, capacitance", [(0, 50e-15), (20e-6, 0), (-1e-6, 50e-15)])
def test_split_rate_rejects(current, capacitance):
    with pytest.raises(ValueError):
        readpath.split_rate(current, capacitance)


def test_total_sigma():
    assert readpath.total_sigma(3e-3, 4e-3) == pytest.approx(5e-3)
    with pytest.raises(ValueError):
        readpath.total_sigma(0, 0)
    with pytest.raises(ValueError):
        readpath.total_sigma(-1e-3, 1e-3)


# failure probability

def test_balanced_split():
    assert float(readpath.failure_probability(0.0, 0.0, 1e-3)) == pytest.approx(0.5)


def test_split_at_mean():
    # dV = mu = sigma: 0.25 + 0.5 * Phi(-2)
    value = float(readpath.failure_probability(1e-3, 1e-3, 1e-3))
    assert value == pytest.approx(0.25 + 0.5 * 0.0227501319, rel=1e-6)


@pytest.mark.parametrize("sigmas, expected", [(1.0, 0.158655254), (2.0, 0.0227501319),
                                              (3.0, 1.34989803e-3), (6.0, 9.86587645e-10)])
def test_known_phi(sigmas, expected):
    value = float(readpath.failure_probability(sigmas * 2e-3, 0.0, 2e-3))
    assert value == pytest.approx(expected, rel=1e-6)


def test_mean_sign_is_symmetric():
    first = float(readpath.failure_probability(10e-3, 3e-3, 4e-3))
    second = float(readpath.failure_probability(10e-3, -3e-3, 4e-3))
    assert first == pytest.approx(second, rel=1e-12)
    # a mean offset costs more on one data value than it saves on the other
    assert first > float(readpath.failure_probability(10e-3, 0.0, 4e-3))


def test_tiny_probability_does_not_underflow():
    # ln Phi(-x) = -x^2/2 - ln x - ln(2 pi)/2 for large x
    expected = (-5000 - math.log(100) - 0.5 * math.log(2 * math.pi)) / math.log(10)
    value = float(readpath.log10_failure_probability(0.1, 0.0, 1e-3))
    assert value == pytest.approx(expected, rel=1e-4)
    assert math.isfinite(value)


def test_longer_sense_fails_less():
    curve = readpath.pfail_against_time(4e8, 1e-3, 3e-3, np.array([0.01e-9, 0.02e-9, 0.05e-9]))
    assert np.all(np.diff(curve) < 0)


def test_more_current_fails_less():
    curve = readpath.pfail_against_supply([5e-6, 10e-6], 50e-15, 0.05e-9, 0.0, 3e-3)
    # 5 mV and 10 mV of split over 3 mV sigma
    assert 10 ** curve[0] == pytest.approx(0.5 * 2 * 0.0477903523, rel=1e-5)
    assert 10 ** curve[1] == pytest.approx(0.5 * 2 * 4.29060333e-4, rel=1e-5)


@pytest.mark.parametrize("log10_value, text", [(-6.0, "1.00e-06"), (-1742.89, "1.29e-1743"),
                                               (-0.30103, "5.00e-01"), (-2.0000001, "1.00e-02")])
def test_format_probability(log10_value, text):
    assert readpath.format_probability(log10_value) == text


# capacitors on the bitline

def test_bitline_capacitors():
    total, count = blocks.net_capacitance(CASES / "column_caps.spice", "column", "BL")
    assert count == 4
    assert total == pytest.approx(14.5e-15)


def test_other_subcircuit():
    total, count = blocks.net_capacitance(CASES / "column_caps.spice", "bias", "BL")
    assert (count, total) == (1, pytest.approx(100e-15))


@pytest.mark.parametrize("name", ["garbled_caps.spice", "short_caps.spice"])
def test_garbled_capacitors_fail(name):
    with pytest.raises(ValueError):
        blocks.net_capacitance(CASES / name, "column", "BL")


def test_missing_netlist_fails():
    with pytest.raises(OSError):
        blocks.net_capacitance(CASES / "absent.spice", "column", "BL")


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        blocks.net_capacitance(CASES / "column_caps.spice", "sense_amp", "BL")


@pytest.mark.parametrize("token, value", [("10f", 10e-15), ("2.5e-15", 2.5e-15), ("500a", 0.5e-15),
                                          ("1.2meg", 1.2e6), ("3pF", 3e-12), ("0.1", 0.1)])
def test_spice_number(token, value):
    assert blocks.spice_number(token) == pytest.approx(value)


# mismatch header

def environment(tmp_path, header):
    return blocks.Environment(corner="ss_cold", process="ss", vdd=1.08, temp=-40, folder=tmp_path,
                              header=CASES / header, netlist=CASES / "column_caps.spice")


def test_mismatch_header(tmp_path):
    text = blocks.mismatch_header(environment(tmp_path, "header_ss_cold.spice"), 7).read_text()
    for section in ("mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch", "hbt_wcs_mismatch"):
        assert section in text
    assert "dio_ss\n" in text
    assert ".option seed=7" in text
    assert "seed=1" not in text


def test_mismatch_header_without_mos_fails(tmp_path):
    with pytest.raises(blocks.SimulationError):
        blocks.mismatch_header(environment(tmp_path, "header_no_mos.spice"), 1)


def test_netlist_source(tmp_path):
    assert environment(tmp_path, "header_ss_cold.spice").netlist_source() == "extracted"


def test_environment_needs_variables(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(blocks.SimulationError):
        blocks.Environment.from_os()


# ngspice runs

DECK = """divider
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
let half = v(b)
echo "half = $&half"
.endc
.end
"""


def test_run_deck_reads_figures(tmp_path):
    _, values = blocks.run_deck(tmp_path, "divider", DECK, ["half"])
    assert values["half"] == pytest.approx(0.5)


def test_run_deck_missing_figure_fails(tmp_path):
    with pytest.raises(blocks.SimulationError):
        blocks.run_deck(tmp_path, "divider", DECK, ["half", "quarter"])


def test_run_deck_error_fails(tmp_path):
    with pytest.raises(blocks.SimulationError):
        blocks.run_deck(tmp_path, "broken", DECK.replace("R2 b 0 1k", "R2 b 0 1k\nXnone b 0 nosuchcell"), ["half"])


def test_sense_time_for_goal():
    # Phi(-4.753424) = 1e-6, at 1 mV/ps and 1 mV sigma
    sense_time = readpath.sense_time_for(1e9, 0.0, 1e-3, -6)
    assert sense_time == pytest.approx(4.753424e-12, rel=1e-5)
    # a mean offset needs a longer time
    assert readpath.sense_time_for(1e9, 2e-3, 1e-3, -6) > sense_time
    assert readpath.sense_time_for(1e9, 0.0, 1e-3, 0) == 0.0


def test_required_split_moves_the_threshold():
    # with dV_min equal to dV a stored 1 fails half the time, and a stored 0 as well
    assert float(readpath.failure_probability(0.2, 0.0, 3e-3, required=0.2)) == pytest.approx(0.5)
    assert float(readpath.failure_probability(0.2, 0.0, 3e-3, required=0.1)) < 1e-100
    assert float(readpath.failure_probability(0.2, 0.0, 3e-3, required=0.3)) == pytest.approx(1.0)


def test_onset_delays_the_split():
    rate = 1e9
    onset = readpath.onset_time(rate, 0.3e-9, 0.2)
    assert onset == pytest.approx(0.1e-9)
    assert float(readpath.split_at_sense(rate, 0.3e-9, onset)) == pytest.approx(0.2)
    assert float(readpath.split_at_sense(rate, 0.05e-9, onset)) == 0.0
    assert readpath.sense_time_for(rate, 0.0, 1e-3, -6, onset=onset) > readpath.sense_time_for(rate, 0.0, 1e-3, -6)
