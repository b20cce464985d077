"""Committed generated files equal what their generators write now."""

import filecmp
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")

CASES = [
    ("scripts/make_top.py", "spice", ["flowsense.sp"]),
    ("scripts/make_stimulus.py", "benches/stim", ["pattern.inc", "wake.inc", "active.inc", "state.inc", "wake_state.inc"]),
]


@pytest.mark.parametrize("script, folder, names", CASES)
def test_generated_file_is_current(tmp_path, script, folder, names):
    subprocess.run([sys.executable, os.path.join(ROOT, script), str(tmp_path)], check=True)
    for name in names:
        assert filecmp.cmp(tmp_path / name, os.path.join(ROOT, folder, name), shallow=False), f"{folder}/{name} is stale: rerun {script}"


def test_cases_are_current(tmp_path):
    cases = os.path.join(ROOT, "tests", "cases")
    subprocess.run([sys.executable, os.path.join(cases, "make_cases.py"), str(tmp_path)], check=True)
    written = sorted(os.path.relpath(os.path.join(folder, name), tmp_path) for folder, _, names in os.walk(tmp_path) for name in names)
    committed = sorted(os.path.relpath(os.path.join(folder, name), cases) for folder, _, names in os.walk(cases)
                       for name in names if name.endswith(".txt"))
    assert written == committed, "tests/cases differs from what make_cases.py writes"
    for name in written:
        print(f"comparing {name}")
        assert filecmp.cmp(tmp_path / name, os.path.join(cases, name), shallow=False), f"tests/cases/{name} is stale: rerun make_cases.py"
