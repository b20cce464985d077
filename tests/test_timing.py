# Read access timing model

import os

import pytest

from model import timing

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "model")
TABLE_MV = [50.0, 100.0, 200.0, 400.0]
TABLE_NS = [0.70, 0.60, 0.50, 0.45]
SETUPS_NS = [0.3, 0.4, 0.6]
CQ_NS = [0.60, 0.40, 0.30]


def SETTLED(setup):
    return 0.35


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def stage_values(**changes):
    values = {"wl_first": 0.90e-9, "wl_second": 0.90e-9, "sae_first": 1.20e-9, "sae_second": 1.20e-9,
              "strobe_first": 2.00e-9, "strobe_second": 2.00e-9, "cq_rise": 0.30e-9, "cq_fall": 0.30e-9,
              "sae_rise_time": 0.35e-9, "strobe_rise_time": 0.18e-9, "wl_rise_time": 0.14e-9}
    values.update(changes)
    return values


def slice_values(**changes):
    values = {"access_one": 2.0e-9, "access_zero": 2.0e-9, "wl_one": 0.9e-9, "sae_one": 1.2e-9,
              "strobe_one": 2.0e-9, "so_one": 1.7e-9, "split_one": 0.19, "split_zero": -0.17,
              "rail_gap_one": 0.002, "rail_gap_zero": -0.009, "start0": 0.31, "start1": 1.09}
    values.update(changes)
    return values


# access equation, strobe-limited: the sense is done before STROBE
def test_access_strobe_limited():
    print("checking a read that STROBE times")
    model, split, _ = timing.access_time(0.9, 1.2, 2.0, SETTLED, 300.0, TABLE_MV, TABLE_NS)
    assert split == pytest.approx(90.0)
    assert model == pytest.approx(2.35)


# access equation, sense-limited: SO comes after STROBE
def test_access_sense_limited():
    print("checking a read that the amplifier times")
    model, split, _ = timing.access_time(0.9, 1.2, 1.5, SETTLED, 500.0, TABLE_MV, TABLE_NS)
    assert split == pytest.approx(150.0)
    # 150 mV lies log2(1.5) of the way from 100 to 200 mV
    assert model == pytest.approx(1.2 + 0.60 - 0.10 * 0.5849625 + 0.35)


# a late SO costs the register's clock-to-Q at its setup
def test_access_with_setup_penalty():
    print("checking a read whose SO lands late")
    model, _, t_cq = timing.access_time(0.9, 1.2, 2.0, lambda setup: timing.clock_to_q(SETUPS_NS, CQ_NS, setup),
                                        500.0, TABLE_MV, TABLE_NS)
    # SO at 1.2 + 0.5415 ns leaves 0.2585 ns, under the table, held at its first point
    assert t_cq == pytest.approx(0.60)
    assert model == pytest.approx(2.60)
    model, _, t_cq = timing.access_time(0.9, 1.2, 2.3, lambda setup: timing.clock_to_q(SETUPS_NS, CQ_NS, setup),
                                        500.0, TABLE_MV, TABLE_NS)
    # 0.5585 ns of setup lies 0.1585 of the 0.2 ns from 0.4 to 0.6 ns
    assert t_cq == pytest.approx(0.32075, abs=1e-4)
    assert model == pytest.approx(2.62075, abs=1e-4)


# setup table: linear between points, held at its ends
def test_clock_to_q_table():
    print("checking the setup table")
    assert timing.clock_to_q(SETUPS_NS, CQ_NS, 0.35) == pytest.approx(0.50)
    assert timing.clock_to_q(SETUPS_NS, CQ_NS, 0.5) == pytest.approx(0.35)
    assert timing.clock_to_q(SETUPS_NS, CQ_NS, 2.0) == pytest.approx(0.30)
    with pytest.raises(ValueError):
        timing.clock_to_q([0.4, 0.3], [0.4, 0.6], 0.35)


# setups that the register missed are cut from the table's short end
def test_setup_limit_cuts_missed_captures():
    print("checking setups that the register missed")
    setups, times = timing.setup_limit([0.1, 0.2, 0.3, 0.4], [None, None, 0.5, 0.3])
    assert list(setups) == [0.3, 0.4]
    assert list(times) == [0.5, 0.3]
    # a capture below a miss does not count
    setups, _ = timing.setup_limit([0.1, 0.2, 0.3, 0.4], [0.9, None, 0.5, 0.3])
    assert list(setups) == [0.3, 0.4]
    with pytest.raises(timing.SimulationError):
        timing.setup_limit([0.1, 0.2, 0.3], [None, None, 0.3])


# a measure that may fail is None, and others still must be there
def test_parse_optional_measure():
    print("parsing a log with a measure that may fail")
    values = timing.parse_measures(read_case("timing_failed_measure.log"), ["access_one"], ["access_zero"])
    assert values["access_zero"] is None
    assert values["access_one"] == pytest.approx(2.393818e-9)


# the split at SAE follows the rate and the WL-to-SAE time
def test_split_scales_with_rate_and_time():
    print("checking the split at SAE")
    _, split, _ = timing.access_time(0.9, 1.2, 2.0, SETTLED, 600.0, TABLE_MV, TABLE_NS)
    assert split == pytest.approx(180.0)
    _, split, _ = timing.access_time(0.6, 1.2, 2.0, SETTLED, 300.0, TABLE_MV, TABLE_NS)
    assert split == pytest.approx(180.0)


# a wordline that rises after SAE leaves nothing to sense
def test_no_split_raises():
    print("checking a wordline after SAE")
    with pytest.raises(ValueError):
        timing.access_time(1.3, 1.2, 2.0, SETTLED, 300.0, TABLE_MV, TABLE_NS)


# sense table: exact at its points, log-linear between them
def test_sense_time_interpolates_in_log():
    print("checking the sense table")
    for split, time in zip(TABLE_MV, TABLE_NS):
        assert timing.sense_time(TABLE_MV, TABLE_NS, split) == pytest.approx(time)
    assert timing.sense_time(TABLE_MV, TABLE_NS, 100 * 2 ** 0.5) == pytest.approx(0.55)
    assert timing.sense_time(TABLE_MV, TABLE_NS, 800.0) == pytest.approx(0.40)
    assert timing.sense_time(TABLE_MV, TABLE_NS, 25.0) == pytest.approx(0.80)


# a table out of order or too short is refused
def test_sense_table_refused():
    print("checking bad sense tables")
    with pytest.raises(ValueError):
        timing.sense_time([100.0, 50.0], [0.6, 0.7], 70.0)
    with pytest.raises(ValueError):
        timing.sense_time([100.0], [0.6], 100.0)


# measures of a slice log
def test_parse_slice_log():
    print("parsing a slice log")
    values = timing.parse_measures(read_case("timing_slice.log"), ["access_one", "access_zero", "split_zero"])
    assert values["access_one"] == pytest.approx(2.393818e-9)
    assert values["access_zero"] == pytest.approx(2.386058e-9)
    assert values["split_zero"] == pytest.approx(-0.171195)


# a failed measure raises although other values are there
def test_parse_failed_measure_raises():
    print("parsing a log with a failed measure")
    with pytest.raises(timing.SimulationError, match="access_zero"):
        timing.parse_measures(read_case("timing_failed_measure.log"), ["access_one", "access_zero"])


# a stopped run raises even where its measures are present
def test_parse_error_raises():
    print("parsing a stopped run")
    with pytest.raises(timing.SimulationError, match="Timestep too small"):
        timing.parse_measures(read_case("timing_error.log"), ["access_one"])


# garbled or empty values are missing
@pytest.mark.parametrize("name", ["access_one", "access_zero", "wl_one"])
def test_parse_garbled_raises(name):
    print(f"parsing a garbled {name}")
    with pytest.raises(timing.SimulationError, match=name):
        timing.parse_measures(read_case("timing_garbled.log"), [name])


def test_parse_empty_raises():
    print("parsing an empty log")
    with pytest.raises(timing.SimulationError):
        timing.parse_measures("", ["access_one"])


# the slower read of each stage is taken, whichever read it is
@pytest.mark.parametrize("slower", ["first", "second"])
def test_stage_takes_slower_read(slower):
    print(f"checking stage delays with the {slower} read slower")
    other = "second" if slower == "first" else "first"
    values = stage_values(**{f"wl_{slower}": 0.95e-9, f"wl_{other}": 0.90e-9,
                             f"strobe_{slower}": 2.10e-9, f"strobe_{other}": 2.00e-9})
    stages = timing.stage_figures(values)
    assert stages["t_wl_ns"] == pytest.approx(0.95)
    assert stages["t_strobe_ns"] == pytest.approx(2.10)


@pytest.mark.parametrize("rise, fall", [(0.30e-9, 0.40e-9), (0.40e-9, 0.30e-9)])
def test_stage_takes_slower_q_edge(rise, fall):
    print("checking the data-out register's slower edge")
    assert timing.stage_figures(stage_values(cq_rise=rise, cq_fall=fall))["t_cq_ns"] == pytest.approx(0.40)


# the slice's access is its slower read, in either order
@pytest.mark.parametrize("one, zero", [(2.4e-9, 2.1e-9), (2.1e-9, 2.4e-9)])
def test_slice_takes_slower_read(one, zero):
    print("checking the slice's slower read")
    figures = timing.slice_figures(slice_values(access_one=one, access_zero=zero),
                                   {"start0": False, "start1": True}, 1.08)
    assert figures["slice_access_ns"] == pytest.approx(2.4)
    assert figures["slice_split_one_mv"] == pytest.approx(190.0)
    assert figures["slice_split_zero_mv"] == pytest.approx(170.0)
    assert figures["slice_rail_gap_mv"] == pytest.approx(9.0)


# a cell that lost its preset voids the slice
def test_slice_lost_preset_raises():
    print("checking a cell that lost its preset")
    with pytest.raises(timing.SimulationError, match="cell 1"):
        timing.slice_figures(slice_values(start1=0.2), {"start0": False, "start1": True}, 1.08)


# deck fields
def test_render_leaves_nothing_unfilled():
    print("checking deck fields")
    assert timing.render("Cload x 0 @LOAD@", {"LOAD": "5f"}) == "Cload x 0 5f"
    with pytest.raises(timing.SimulationError, match="@RAIL@"):
        timing.render("Vbl bl 0 @RAIL@", {"LOAD": "5f"})


# wire loads of the top level
def test_wire_loads():
    print("reading the top level's wire loads")
    wires, decap = timing.wire_loads(os.path.join(CASES, "timing_top.sp"))
    assert decap == "Xdecap vddp 0 cap_cmim w=30u l=30u"
    assert wires["so"] == "3f"
    assert wires["ar3"] == "13f"
    assert wires["wsel1"] == "16f"
    assert "so1" not in wires


def test_wire_loads_missing_net_raises():
    print("reading a top level without the SAE wire")
    with pytest.raises(timing.SimulationError, match="sae"):
        timing.wire_loads(os.path.join(CASES, "timing_top_no_sae.sp"))


def test_wire_loads_missing_file_raises():
    print("reading a top level that is not there")
    with pytest.raises(OSError):
        timing.wire_loads(os.path.join(CASES, "timing_top_absent.sp"))


# the other columns' loads
def test_load_lines_count_other_columns():
    print("checking the other columns' loads")
    wires, _ = timing.wire_loads(os.path.join(CASES, "timing_top.sp"))
    loads = {"wl": 2e-15, "sae": 10e-15, "pre_b": 12e-15, "pdx_b": 1e-15, "vpre": 60e-15, "vbn": 4e-15,
             "strobe": 3e-15, "dclk": 2e-15, "hold": 11e-15, "wsel": 4e-15}
    lines = timing.load_lines(loads, wires, 1, 1, ("sae", "vpre")).splitlines()
    caps = {line.split()[1]: line.split()[3] for line in lines if line.startswith("C")}
    assert caps["sae"] == "170f"
    assert caps["vpre"] == "960f"
    assert caps["wl7"] == "30f"
    assert caps["wsel0"] == "43f"
    assert caps["wsel1"] == "48f"
    assert caps["strobe"] == "65f"
    assert "pre_b" not in caps


# a run without its corner cannot start
def test_missing_corner_raises(monkeypatch):
    print("checking a run without the signoff environment")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(CASES, "timing_top.sp"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(timing.SimulationError, match="SIGNOFF_HEADER"):
        timing.corner()


def test_main_without_run_folder_fails(monkeypatch):
    print("checking the command without a run folder")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert timing.main() == 1


def test_required_split_inverts_the_sense_table():
    splits = [50.0, 100.0, 200.0, 400.0]
    times = [0.6, 0.45, 0.35, 0.28]
    assert timing.required_split(splits, times, 0.45) == pytest.approx(100.0, rel=1e-6)
    assert timing.sense_time(splits, times, timing.required_split(splits, times, 0.4)) == pytest.approx(0.4, abs=1e-9)
    assert timing.required_split(splits, times, 5.0) == pytest.approx(0.1)
    assert timing.required_split(splits, times, 0.01) == float("inf")
