#!/usr/bin/env python3
"""Wake sequencer logic bench in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
KIT_MODELS = [KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"]

# the RTL, and the synthesised netlist on the kit's cell models
VIEWS = {
    "rtl": [ROOT / "rtl/wake_sequencer.sv"],
    "gates": [ROOT / "build/wake_sequencer.v"],
}

# pd_control's delays in ns (benches/pd_timing.sp, schematic)
DELAYS = {
    "ss_cold": {"CLOCK_DELAY": 0.44, "ENABLE_DELAY": 0.084, "RESET_DELAY": 0.80},
    "ff_hot": {"CLOCK_DELAY": 0.22, "ENABLE_DELAY": 0.055, "RESET_DELAY": 0.48},
}


class BenchError(Exception):
    pass


def log(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


def simulate(work, name, top, sources, parameters=None):
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    image = work / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", top]
    for key, value in (parameters or {}).items():
        command.append(f"-P{top}.{key}={value}")
    command += [str(source) for source in sources]
    compiled = subprocess.run(command, capture_output=True, text=True)
    # the kit's models draw 'sorry' notes on specify paths that Icarus skips
    notes = [line for line in compiled.stderr.splitlines() if "sorry: ifnone" not in line]
    (work / f"{name}.compile.log").write_text(compiled.stderr)
    if compiled.returncode != 0 or notes:
        raise BenchError(f"iverilog failed for {name}:\n" + "\n".join(notes))
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (work / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed for {name}, see {name}.log")
    return run.stdout


def tally(output, name, keys):
    found = {}
    for key in keys:
        match = re.search(rf"^{key} (\d+)$", output, re.MULTILINE)
        if not match:
            raise BenchError(f"{name} printed no {key} line")
        found[key] = int(match.group(1))
    for line in output.splitlines():
        if line.startswith(("FAIL ", "UNKNOWN ")):
            log(f"{name}: {line}")
    return found


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    work.mkdir(parents=True, exist_ok=True)
    bench = ROOT / "benches/logic/wake_tb.sv"
    reset_bench = ROOT / "benches/logic/reset_tb.sv"
    checks = failures = unknowns = 0

    # sweep WAKE, PD entry phase and release offset
    for view, sources in VIEWS.items():
        for corner, delays in DELAYS.items():
            name = f"wake_{view}_{corner}"
            log(f"running {name}")
            found = tally(simulate(work, name, "wake_tb", [bench] + sources + KIT_MODELS, delays),
                          name, ["LATE", "CHECKS", "FAILURES"])
            log(f"{name}: {found['CHECKS']} checks, {found['FAILURES']} failed, "
                f"{found['LATE']} late READY on releases under 1 ns ahead of an edge")
            checks += found["CHECKS"]
            failures += found["FAILURES"]

    # reset from power-up, clock stopped and running
    for view, sources in VIEWS.items():
        name = f"reset_{view}"
        log(f"running {name}")
        found = tally(simulate(work, name, "reset_tb", [reset_bench] + sources + KIT_MODELS),
                      name, ["SAMPLES", "UNKNOWN_SAMPLES", "UNKNOWNS"])
        log(f"{name}: {found['SAMPLES']} samples, {found['UNKNOWN_SAMPLES']} unknown")
        unknowns += found["UNKNOWNS"]

    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        log(f"error: {error}")
        sys.exit(1)
