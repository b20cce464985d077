#!/usr/bin/env python3
"""Short benches at the corner crossings"""

import csv
import datetime
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/flowsense.toml"
LIMITS = "signoff/flowsense.limits.toml"
BUILD = Path("build/crossings")
CROSSINGS_CONFIG = BUILD / "crossings.toml"
REPORT = Path("doc/crossings.md")
WORKERS = 2

BENCHES = ["cell_mc", "offset", "sa_bias", "butterfly", "rail_loop", "vssa"]

# name, process, vdd, temp, passives, what the crossing pairs
CROSSINGS = [
    ("ss_hot", "ss", 1.08, 105, "wcs", "slow MOS, hot, low supply"),
    ("ff_hot_low", "ff", 1.08, 105, "bcs", "fast MOS, hot, low supply"),
    ("fs_cold", "fs", 1.08, -40, "wcs", "fast NMOS and slow PMOS, cold, low supply"),
    ("sf_cold", "sf", 1.08, -40, "wcs", "slow NMOS and fast PMOS, cold, low supply"),
    ("ss_cold_bcs", "ss", 1.08, -40, "bcs", "slow MOS against low R and C"),
    ("ff_hot_wcs", "ff", 1.32, 105, "wcs", "fast MOS against high R and C"),
]

ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")
FIGURE = re.compile(r"(\w+)=([^,]+)")


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout.strip()


def load_rows():
    rows = []
    for path in (LIMITS, CONFIG):
        with open(ROOT / path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def configured_benches():
    with open(ROOT / CONFIG, "rb") as handle:
        return {bench["name"] for bench in tomllib.load(handle).get("bench", [])}


def write_config(extra_benches):
    lines = [f'include = "{CONFIG}"', ""]
    for name, process, vdd, temp, passives, _ in CROSSINGS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"',
                  f"vdd = {vdd}", f"temp = {temp}", f'res = "{passives}"',
                  f'cap = "{passives}"', f'hbt = "{passives}"', ""]
    for bench in extra_benches:
        lines += ["[[bench]]", f'name = "{bench}"', f'deck = "benches/{bench}.sp"', ""]
    (ROOT / CROSSINGS_CONFIG).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / CROSSINGS_CONFIG).write_text("\n".join(lines))
    subprocess.run(["signoff", "validate", str(CROSSINGS_CONFIG)], cwd=ROOT, check=True)


def limit_text(row):
    bounds = []
    if "min" in row:
        bounds.append(f"≥ {row['min']:g}")
    if "max" in row:
        bounds.append(f"≤ {row['max']:g}")
    text = " and ".join(bounds) + (f" {row['unit']}" if row.get("unit") else "")
    if row.get("samples"):
        text += f" ({row.get('statistic', 'every sample')} of {row['samples']})"
    if row.get("stretch"):
        text += ", stretch"
    return text


def run_one(bench, corner):
    out = BUILD / "runs" / f"{bench}.{corner}"
    command = ["signoff", "sim", str(CROSSINGS_CONFIG), bench, "--corner", corner,
               "-j", "1", "--out", str(out)]
    started = datetime.datetime.now(datetime.timezone.utc)
    clock = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - clock
    print(f"  {bench} at {corner}: exit {result.returncode} after {seconds:.0f} s", flush=True)
    return {"bench": bench, "corner": corner, "command": " ".join(command),
            "started": started.strftime("%Y-%m-%d %H:%M UTC"), "seconds": seconds,
            "exit": result.returncode, "stdout": result.stdout, "stderr": result.stderr,
            "out": out}


def parse_run(run, rows):
    prefix = re.compile(rf"^{run['bench']} {run['corner']}( mismatch)?: (.*)$")
    figures, failure, verdicts, netlist = {}, None, {}, "unknown"
    for line in run["stdout"].splitlines():
        match = prefix.match(line)
        if match:
            body = match.group(2)
            if re.match(r"\w+=", body):
                figures.update((name, value.strip()) for name, value in FIGURE.findall(body))
            else:
                failure = body
            continue
        match = ROW_LINE.match(line)
        if match:
            verdicts[match.group(1)] = (match.group(2), match.group(3))
        if line.startswith("Not a sign-off."):
            text = line[len("Not a sign-off. "):].split("; runs in")[0]
            plain = text.startswith("Schematic of") and "xtract" not in text.lower()
            netlist = "schematic" if plain else text
    if run["exit"] not in (0, 1) or (run["exit"] and not verdicts and failure is None):
        failure = (run["stderr"].strip() or run["stdout"].strip() or "no output").splitlines()[-1]

    # value of each row as signoff reports it
    values = {}
    table = ROOT / run["out"] / "spec" / "values.csv"
    if table.exists():
        with open(table) as handle:
            for entry in csv.DictReader(handle):
                values[entry["row"]] = (entry["value"], entry["where"], entry["netlist"])

    lines = []
    bench_rows = [row for row in rows if row["figure"].split(".")[0] == run["bench"]]
    judged = set()
    for row in bench_rows:
        figure = row["figure"].split(".", 1)[1]
        judged.add(figure)
        status, _ = verdicts.get(row["name"], ("not measured", ""))
        value, where, row_netlist = values.get(row["name"], ("", "", netlist))
        shown = f"{float(value):.4g}" if value else "no value"
        if value and "sample" in where:
            shown += f" ({where.split(', ', 1)[1]})"
        met = "met" if status.startswith("met") else status
        lines.append((figure, shown, f"{row['name']}: {limit_text(row)}", met, row_netlist))
    for figure, value in figures.items():
        if figure not in judged:
            lines.append((figure, value, "no row", "", netlist))
    if failure is not None and not figures:
        lines.append(("(run)", f"failed: {failure}", "", "not run", netlist))
    return lines


def main():
    started = datetime.datetime.now(datetime.timezone.utc)
    commit = git("rev-parse", "--short", "HEAD")
    dirty = bool(git("status", "--porcelain", "--untracked-files=no"))
    rows = load_rows()

    # choose the benches
    configured = configured_benches()
    benches, missing, extra = [], [], []
    for bench in BENCHES:
        if (ROOT / "benches" / f"{bench}.sp").exists():
            benches.append(bench)
            if bench not in configured:
                extra.append(bench)
        else:
            missing.append(bench)
            print(f"benches/{bench}.sp is not in the tree yet, so {bench} is not run", flush=True)

    # write the configuration
    print(f"writing {CROSSINGS_CONFIG}", flush=True)
    write_config(extra)

    # run every bench at every crossing
    jobs = [(bench, corner[0]) for bench in benches for corner in CROSSINGS]
    print(f"running {len(jobs)} bench runs, {WORKERS} at a time", flush=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(lambda job: run_one(*job), jobs))

    # write the report
    report = render(started, commit, dirty, runs, rows, missing, extra)
    (ROOT / REPORT).write_text(report)
    print(f"wrote {REPORT}", flush=True)
    return 0


def render(started, commit, dirty, runs, rows, missing, extra):
    state = " with uncommitted changes" if dirty else ""
    out = ["# Corner crossings", ""]
    out += [
        "The specification's ranges (1.08 to 1.32 V, -40 to 105 C, every process corner) allow "
        "corners beyond the five that CI runs. Each block's shortest testbench is run once at "
        "these crossings, outside CI, by `make crossings` (scripts/crossings.py). The script "
        f"writes its own configuration ({CROSSINGS_CONFIG}), which includes {CONFIG} and adds "
        "the crossings as corners, and runs `signoff sim` once for each testbench and crossing. "
        "The verdicts in the tables are the ones that `signoff sim` prints for each row of the "
        "specification. Note that `--corner` judges every row at the crossing, including the rows "
        "whose own corners are fewer (pair_saturation, the bitcell mismatch rows). For a "
        "mismatch run, a figure without a row gives the range of its samples and their sigma. "
        "A run that fails is listed under Misses with ngspice's first error, and its rows as "
        "not measured.",
        "",
        f"This file is generated by scripts/crossings.py. The runs started on "
        f"{started.strftime('%Y-%m-%d at %H:%M UTC')} on commit {commit}{state}. The last "
        "column of the figures gives the netlist that each figure comes from (schematic or "
        "extracted layout).",
        "",
        "## Crossings",
        "",
        "| Crossing | MOS | Supply | Temperature | Resistors, capacitors, HBT | Pairs |",
        "|---|---|---|---|---|---|",
    ]
    for name, process, vdd, temp, passives, about in CROSSINGS:
        out.append(f"| {name} | {process} | {vdd:g} V | {temp} C | {passives} | {about} |")
    out += [
        "",
        "The skewed MOS corners are taken cold at 1.08 V, because the margins that these "
        "testbenches measure (read and write margins, read current, the headroom of the sense "
        "amplifier's pair and tail, the rail margin) are expected to be smallest at the low "
        "end of the supply. The high end of "
        "the supply bears mainly on leakage, which the whole-macro wake testbench measures at "
        "ff_hot. The HBT corner follows the passives, and the macro contains no HBT.",
        "",
    ]
    if missing or extra:
        out += ["## Testbenches", ""]
        for bench in missing:
            out.append(f"benches/{bench}.sp is not in the tree yet, so {bench} is not run.")
        for bench in extra:
            out.append(f"{bench} has no entry in {CONFIG}, so it is run from the crossings "
                       "configuration's own entry and has no row.")
        out.append("")

    # misses first
    table = []
    for run in runs:
        for figure, value, limit, met, netlist in parse_run(run, rows):
            table.append((run, figure, value, limit, met, netlist))
    misses = [line for line in table if line[4] and line[4] != "met"]
    out += ["## Misses", ""]
    if misses:
        out += ["| Testbench | Figure | Crossing | Value | Row and limit | Verdict |",
                "|---|---|---|---|---|---|"]
        for run, figure, value, limit, met, _ in misses:
            out.append(f"| {run['bench']} | {figure} | {run['corner']} | {value} | {limit} | {met} |")
    else:
        out.append("Every row was met at every crossing.")
    out += ["", "## Figures", "",
            "| Testbench | Figure | Crossing | Value | Row and limit | Verdict | Netlist |",
            "|---|---|---|---|---|---|---|"]
    for run, figure, value, limit, met, netlist in table:
        out.append(f"| {run['bench']} | {figure} | {run['corner']} | {value} | {limit} | "
                   f"{met} | {netlist} |")
    out += ["", "## Runs", "",
            "| Testbench | Crossing | Started | Seconds | Exit | Command |",
            "|---|---|---|---|---|---|"]
    for run in runs:
        out.append(f"| {run['bench']} | {run['corner']} | {run['started']} | "
                   f"{run['seconds']:.0f} | {run['exit']} | `{run['command']}` |")
    out.append("")
    return "\n".join(out)


if __name__ == "__main__":
    sys.exit(main())
