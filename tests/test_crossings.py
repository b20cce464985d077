# Crossings report

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import crossings  # noqa: E402

ROWS = [
    {"name": "rnm", "figure": "butterfly.rnm_mv", "min": 150, "unit": "mV"},
    {"name": "offset_sigma", "figure": "offset.offset_mv", "max": 8, "unit": "mV",
     "samples": 30, "statistic": "sigma"},
]


def fake_run(tmp_path, bench, corner, stdout, exit_code, values=None):
    out = tmp_path / f"{bench}.{corner}"
    (out / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + (values or [])
    (out / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return {"bench": bench, "corner": corner, "stdout": stdout, "stderr": "",
            "exit": exit_code, "out": out}


def parse(tmp_path, bench, corner, stdout, exit_code, values=None):
    return crossings.parse_run(fake_run(tmp_path, bench, corner, stdout, exit_code, values), ROWS)


# judged and unjudged figures
def test_met_row_and_plain_figures(tmp_path):
    stdout = ("butterfly fs_cold: rnm_mv=240.32, rnm_lobe1_mv=240.32, rnm_lobe2_mv=251.1\n"
              "row rnm, met on the schematic: 240.324 mV (at least 150) at fs_cold\n"
              "Not a sign-off. Schematic of bitcell; runs in somewhere\n")
    lines = parse(tmp_path, "butterfly", "fs_cold", stdout, 0,
                   ["rnm,fs_cold,240.324,mV,schematic"])
    assert lines[0] == ("rnm_mv", "240.3", "rnm: ≥ 150 mV", "met", "schematic")
    assert ("rnm_lobe2_mv", "251.1", "no row", "", "schematic") in lines
    assert len(lines) == 3


# a missed row keeps its verdict
def test_missed_row(tmp_path):
    stdout = ("butterfly fs_hot: rnm_mv=95.5, rnm_lobe1_mv=95.5, rnm_lobe2_mv=97\n"
              "row rnm, not met on the schematic: 95.5 mV (at least 150) at fs_hot\n"
              "Not a sign-off. Schematic of bitcell; runs in somewhere\n")
    lines = parse(tmp_path, "butterfly", "fs_hot", stdout, 1,
                   ["rnm,fs_hot,95.5,mV,schematic"])
    assert lines[0][3] == "not met on the schematic"
    assert lines[0][1] == "95.5"


# a run that fails is written as a failure
def test_failed_run_is_written(tmp_path):
    stdout = ('butterfly ss_hot: ngspice: Error: RHS "v(x)" invalid; see run.log\n'
              "row rnm, not measured: 1 of 1 runs gave no value: at ss_hot, ngspice: Error\n"
              "Not a sign-off. Schematic of bitcell; runs in somewhere\n")
    lines = parse(tmp_path, "butterfly", "ss_hot", stdout, 1)
    assert lines[0] == ("rnm_mv", "no value", "rnm: ≥ 150 mV", "not measured", "schematic")
    assert lines[-1][0] == "(run)" and lines[-1][3] == "not run"


# a command that stops before any output
def test_crash_without_output(tmp_path):
    run = fake_run(tmp_path, "offset", "fs_cold", "", 2)
    run["stderr"] = "SIGNOFF ERROR: there is no corner fs_cold\n"
    lines = crossings.parse_run(run, ROWS)
    assert lines[0][3] == "not measured"
    assert lines[-1] == ("(run)", "failed: SIGNOFF ERROR: there is no corner fs_cold",
                         "", "not run", "unknown")


# a mismatch row names its statistic
def test_mismatch_row(tmp_path):
    stdout = ("offset ss_hot mismatch: offset=-0.0068..0.0081(sigma 0.00375), "
              "offset_mv=-6.8208..8.0562(sigma 3.75)\n"
              "row offset_sigma, met on the schematic: 3.75 mV (at most 8) at ss_hot, sigma of 30 samples\n")
    lines = parse(tmp_path, "offset", "ss_hot", stdout, 0,
                   ['offset_sigma,"ss_hot, sigma of 30 samples",3.7519,mV,schematic'])
    assert lines[0] == ("offset_mv", "3.752 (sigma of 30 samples)",
                        "offset_sigma: ≤ 8 mV (sigma of 30)", "met", "schematic")
    assert ("offset", "-0.0068..0.0081(sigma 0.00375)", "no row", "", "unknown") in lines
