"""Read access timing model."""

import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "spice", "flowsense.sp")

COLUMNS = 16
SPLITS_MV = (50.0, 100.0, 200.0, 400.0)
SETUPS_NS = (0.1, 0.2, 0.25, 0.3, 0.35, 0.4, 0.6, 1.0)

# The slice deck reads word 5, which holds ones, and then word 10, which
# holds zeros. The other words alternate.
READ_ONE_WORD = 5
READ_ZERO_WORD = 10

# The split rate comes from the read-failure side (cell read current over
# bitline capacitance). Run alone, the model takes the bitline budget's
# floor, 12 uA into 50 fF, unless FLOWSENSE_SPLIT_RATE_MV_PER_NS is set.
TEST_SPLIT_RATE_MV_PER_NS = 240.0

# Bias levels for the load run. The loads are gate and junction charge, and
# a few tens of millivolts on VPRE or VBN move them by well under 1 %.
LOAD_VPRE = 0.72
LOAD_VBN = 0.45

ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"[Tt]imestep too small|no such command|Unable to open input file|^Undefined parameter|"
    r"Too (few|many) parameters for subcircuit|Unable to find definition of model",
    re.M)
FAILED = re.compile(r"^\s*(?:\.?meas(?:ure)?\s+\w+\s+(\w+).*failed!|Error: measure\s+(\w+))", re.M | re.I)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)", re.M)

WIRED_NETS = ("so", "dw", "dwb", "ar0", "ar1", "ar2", "ar3", "vpre", "vbn", "sae", "strobe", "pre_b",
              "dclk", "wlen", "hold", "pdx", "pdx_b", "wsel0", "wsel1")

STAGE_MEASURES = ("wl_first", "wl_second", "sae_first", "sae_second", "strobe_first", "strobe_second",
                  "cq_rise", "cq_fall", "sae_rise_time", "strobe_rise_time", "wl_rise_time")
SLICE_MEASURES = ("access_one", "access_zero", "wl_one", "sae_one", "strobe_one", "so_one",
                  "split_one", "split_zero", "rail_gap_one", "rail_gap_zero")

_stages = {}


class SimulationError(RuntimeError):
    pass


def parse_measures(text, names, optional=()):
    """Values of the named measures in an ngspice log; any error or missing name raises.

    A measure named in optional may fail and is then None.
    """
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line) and not FAILED.match(line)]
    if errors:
        raise SimulationError("ngspice reported: " + "; ".join(errors[:3]))
    failed = [next(name for name in match.groups() if name) for match in FAILED.finditer(text)]
    values = {}
    for match in VALUE.finditer(text):
        name = match.group(1).lower()
        value = float(match.group(2))
        if not math.isfinite(value):
            raise SimulationError(f"measure {name} is not a number")
        values[name] = value
    missing = [name for name in names if name not in values or name in failed]
    if missing:
        raise SimulationError("missing measures: " + ", ".join(missing))
    found = {name: values[name] for name in names}
    found.update({name: None if name in failed or name not in values else values[name] for name in optional})
    return found


def render(template, fields):
    """Fill @NAME@ fields of a deck template; a field left unfilled raises."""
    text = template
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z_]+@", text)))
    if left:
        raise SimulationError("deck fields left unfilled: " + ", ".join(left))
    return text


def corner():
    """The corner's header, netlist and supply from the signoff environment."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not value or not os.path.isfile(value):
            raise SimulationError(f"{name} does not name a file")
    if not vdd:
        raise SimulationError("SIGNOFF_VDD is not set")
    return header, netlist, float(vdd)


def simulate(name, fields, work_dir, names, optional=()):
    """Write a deck from its template into work_dir, run it and return its measures."""
    header, netlist, vdd = corner()
    with open(os.path.join(DECKS, name + ".sp")) as handle:
        template = handle.read()
    common = {"HEADER": header, "NETLIST": netlist, "HALF": f"{vdd / 2:.6g}",
              "LOW": f"{vdd * 0.1:.6g}", "HIGH": f"{vdd * 0.9:.6g}"}
    deck = os.path.join(work_dir, name + ".sp")
    log = os.path.join(work_dir, name + ".log")
    with open(deck, "w") as handle:
        handle.write(render(template, {**common, **fields}))
    print(f"timing: running {name}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck], cwd=work_dir, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"timing: {name} took {cpu:.1f} s of CPU", flush=True)
    text = done.stdout + done.stderr
    with open(log, "w") as handle:
        handle.write(text)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}; see {log}")
    try:
        return parse_measures(text, names, optional)
    except SimulationError as error:
        raise SimulationError(f"{name}: {error}; see {log}") from None


def storage_node(netlist, word, side):
    """A cell's storage node in the placed column, extracted (xcell5_q) or schematic (xcell5.q)."""
    with open(netlist) as handle:
        extracted = re.search(r"\bxcell0_q\b", handle.read(), re.I) is not None
    return f"xcol.xcell{word}_{side}" if extracted else f"xcol.xcell{word}.{side}"


def wire_loads(path=TOP):
    """Estimated wire loads and the VDDP decoupling line of the generated top level."""
    loads = {}
    decap = None
    with open(path) as handle:
        for line in handle:
            wire = re.match(r"C\w+ (\w+) VSS (\d+\.?\d*[fp])\s*$", line)
            if wire:
                net = wire[1].lower()
                # one data bit's wire stands for every bit's
                per_bit = re.fullmatch(r"(so|dw|dwb)(\d+)", net)
                if per_bit and per_bit[2] != "0":
                    continue
                loads[per_bit[1] if per_bit else net] = wire[2]
            elif line.startswith("Xdecap "):
                words = line.split()
                decap = " ".join([words[0], words[1].lower(), "0"] + words[3:])
    missing = [net for net in WIRED_NETS if net not in loads]
    if decap is None or missing:
        raise SimulationError(f"{path} lacks the VDDP decoupling or the wire of " + ", ".join(missing or ["none"]))
    return loads, decap


def farads(text):
    """A SPICE value with an f or p suffix, in farads."""
    scale = {"f": 1e-15, "p": 1e-12}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def column_loads(work_dir):
    """Capacitance of one extracted column and its io on each shared net, from a charge run."""
    header, netlist, vdd = corner()
    steps = {"vpre": 0.05, "vbn": 0.05, "pdx_b": 0.05, "hold": 0.05, "pre_b": vdd, "wl": vdd,
             "sae": vdd, "strobe": vdd, "dclk": vdd, "wsel": vdd}
    names = [f"q_{net}" for net in steps] + ["cell_start"]
    fields = {"VPRE": LOAD_VPRE, "VBN": LOAD_VBN, "CELL_Q": storage_node(netlist, READ_ONE_WORD, "q"),
              "CELL_QB": storage_node(netlist, READ_ONE_WORD, "qb")}
    values = simulate("stage_load", fields, work_dir, names)
    if values["cell_start"] < 0.9 * vdd:
        raise SimulationError("stage_load: the stored one did not take")
    return {net: abs(values[f"q_{net}"]) / step for net, step in steps.items()}


def load_lines(loads, wires, columns, ios, nets):
    """Capacitors for the columns and io cells that a deck leaves out, plus the top level's wire."""
    lines = []

    def add(net, capacitance):
        lines.append(f"Cload_{net} {net} 0 {capacitance * 1e15:.4g}f")

    for word in range(16):
        add(f"wl{word}", (COLUMNS - columns) * loads["wl"])
    for net in ("sae", "pre_b", "pdx_b", "vpre", "vbn"):
        if net in nets:
            add(net, (COLUMNS - columns) * loads[net] + farads(wires[net]))
    for net in ("strobe", "dclk", "hold"):
        add(net, (COLUMNS - ios) * loads[net] + farads(wires[net]))
    for half in (0, 1):
        present = columns if half == 0 else 0
        add(f"wsel{half}", (COLUMNS // 2 - present) * loads["wsel"] + farads(wires[f"wsel{half}"]))
    for net in ("wlen", "pdx") + tuple(f"ar{bit}" for bit in range(4)):
        add(net, farads(wires[net]))
    if ios:
        for net in ("so", "dw", "dwb"):
            add(net, farads(wires[net]))
    title = "* other columns and io cells from the stage_load charge run at this corner, and the top level's wire"
    return "\n".join([title] + lines)


def stage_figures(values):
    """Stage delays in ns from the control run's measures in seconds, the slower read of each."""
    ns = {name: values[name] * 1e9 for name in STAGE_MEASURES}
    return {
        "t_wl_ns": max(ns["wl_first"], ns["wl_second"]),
        "t_sae_ns": max(ns["sae_first"], ns["sae_second"]),
        "t_strobe_ns": max(ns["strobe_first"], ns["strobe_second"]),
        "t_cq_ns": max(ns["cq_rise"], ns["cq_fall"]),
        "t_cq_fall_ns": ns["cq_fall"],
        "sae_rise_ns": ns["sae_rise_time"],
        "wl_rise_ns": ns["wl_rise_time"],
        "strobe_rise_ns": ns["strobe_rise_time"],
    }


def stage_delays(work_dir):
    """Control, decoder and data-out register delays at the corner, in ns."""
    if work_dir in _stages:
        return _stages[work_dir]
    loads = column_loads(work_dir)
    wires, decap = wire_loads()
    fields = {"DECAP": decap, "LOADS": load_lines(loads, wires, 0, 1, ("sae", "pre_b", "pdx_b"))}
    stages = stage_figures(simulate("stage_control", fields, work_dir, STAGE_MEASURES))
    stages["loads"] = loads
    _stages[work_dir] = stages
    return stages


def sense_table(work_dir, stages):
    """SO 50 % less SAE 50 % in ns for each held split, BL at the rail and BLB below it."""
    header, netlist, vdd = corner()
    wires, decap = wire_loads()
    io_wires = [f"Cwire_{net} {net} 0 {wires[net]}" for net in ("so", "dw", "dwb")]
    # a linear ramp's 10 to 90 % time is 0.8 of its length
    ramp_ns = stages["sae_rise_ns"] / 0.8
    sae_start_ns = 1.5
    step_ns = sae_start_ns + ramp_ns / 2 - (stages["t_sae_ns"] - stages["t_wl_ns"])
    if step_ns < 0.2:
        raise SimulationError(f"stage_sense: the split would step in at {step_ns:.2f} ns, before the bias settles")
    fields = {"DECAP": decap, "LOADS": "\n".join(io_wires), "SAE_START": f"{sae_start_ns}n",
              "SAE_END": f"{sae_start_ns + ramp_ns:.4f}n", "STEP_START": f"{step_ns:.4f}n",
              "STEP_END": f"{step_ns + 0.05:.4f}n", "RAIL": "0.7", "RUNS": ""}

    # find the rail, then split about it
    rail = simulate("stage_sense", fields, work_dir, ["rail"])["rail"]
    runs = []
    for index, split in enumerate(SPLITS_MV):
        runs += [f"alterparam split={split / 1000:.4f}", "reset", f"tran 5p {sae_start_ns + 2.5}n 0 20p",
                 f"meas tran sae{index} when v(sae)={vdd / 2:.6g} rise=1",
                 f"meas tran so{index} when v(so)={vdd / 2:.6g} rise=1",
                 f"meas tran so_rise{index} trig v(so) val={vdd * 0.1:.6g} rise=1 targ v(so) val={vdd * 0.9:.6g} rise=1"]
    fields.update({"RAIL": f"{rail:.6g}", "RUNS": "\n".join(runs)})
    names = [f"{node}{index}" for index in range(len(SPLITS_MV)) for node in ("sae", "so", "so_rise")]
    values = simulate("stage_sense", fields, work_dir, names)
    times = [(values[f"so{index}"] - values[f"sae{index}"]) * 1e9 for index in range(len(SPLITS_MV))]
    so_rise_ns = max(values[f"so_rise{index}"] for index in range(len(SPLITS_MV))) * 1e9
    return np.array(SPLITS_MV), np.array(times), so_rise_ns


def setup_table(work_dir, stages, so_rise_ns):
    """Data-out register clock-to-Q in ns for a rising SO that reaches mid-rail each setup time ahead of STROBE."""
    header, netlist, vdd = corner()
    wires, decap = wire_loads()
    io_wires = [f"Cwire_{net} {net} 0 {wires[net]}" for net in ("so", "dw", "dwb")]
    strobe_ramp = stages["strobe_rise_ns"] / 0.8 * 1e-9
    so_ramp = so_rise_ns / 0.8 * 1e-9
    strobe_start = 4e-9
    strobe_middle = strobe_start + strobe_ramp / 2
    runs = []
    for index, setup in enumerate(SETUPS_NS):
        runs += [f"alterparam setup={setup * 1e-9:.4g}", "reset", "tran 5p 7n 0 20p",
                 f"meas tran strobe{index} when v(strobe)={vdd / 2:.6g} td=3.5n rise=1",
                 f"meas tran q{index} when v(q)={vdd / 2:.6g} td=3.5n rise=1"]
    fields = {"DECAP": decap, "LOADS": "\n".join(io_wires), "RUNS": "\n".join(runs),
              "STROBE_START": f"{strobe_start:.6g}", "STROBE_END": f"{strobe_start + strobe_ramp:.6g}",
              "SO_START": f"{strobe_middle - so_ramp / 2:.6g}", "SO_END": f"{strobe_middle + so_ramp / 2:.6g}"}
    # a setup too short for the register leaves Q low, so its measure fails
    names = [f"strobe{index}" for index in range(len(SETUPS_NS))]
    optional = [f"q{index}" for index in range(len(SETUPS_NS))]
    values = simulate("stage_io", fields, work_dir, names, optional)
    times = [None if values[f"q{index}"] is None else (values[f"q{index}"] - values[f"strobe{index}"]) * 1e9
             for index in range(len(SETUPS_NS))]
    return setup_limit(SETUPS_NS, times)


def setup_limit(setups_ns, times_ns):
    """The setups, from the shortest that the register captures and every longer one, and their clock-to-Q."""
    first = len(times_ns)
    while first > 0 and times_ns[first - 1] is not None:
        first -= 1
    if len(times_ns) - first < 2:
        raise SimulationError("the data-out register captured SO at fewer than two setups")
    return np.array(setups_ns[first:], dtype=float), np.array(times_ns[first:], dtype=float)


def clock_to_q(setups_ns, times_ns, setup_ns):
    """Clock-to-Q at a setup time, linear between table points and held at its ends.

    A negative setup, SO after STROBE, takes the zero-setup value, and the
    access then counts from SO.
    """
    setups = np.asarray(setups_ns, dtype=float)
    if len(setups) < 2 or np.any(np.diff(setups) <= 0):
        raise ValueError("the setup table needs two or more rising setups")
    return float(np.interp(setup_ns, setups, np.asarray(times_ns, dtype=float)))


def sense_time(splits_mv, times_ns, split_mv):
    """Sense time at a split, interpolated in the logarithm of the split.

    Outside the table the nearest two points are extended, because the held
    split makes the time fall roughly with its logarithm.
    """
    if split_mv <= 0:
        raise ValueError(f"the split at SAE is {split_mv:.1f} mV, so the read cannot resolve")
    logs = np.log(np.asarray(splits_mv, dtype=float))
    times = np.asarray(times_ns, dtype=float)
    if len(logs) < 2 or np.any(np.diff(logs) <= 0):
        raise ValueError("the sense table needs two or more rising splits")
    target = math.log(split_mv)
    index = int(np.clip(np.searchsorted(logs, target) - 1, 0, len(logs) - 2))
    slope = (times[index + 1] - times[index]) / (logs[index + 1] - logs[index])
    return float(times[index] + slope * (target - logs[index]))


def required_split(splits_mv, times_ns, available_ns, smallest_mv=0.1, largest_mv=5000.0):
    """Least split in mV whose sense time fits in available_ns, from the sense table.

    The table's log-linear ends are extended, so a split far below the table
    is an estimate. A budget that even the largest split misses gives inf.
    """
    def excess(split_mv):
        return sense_time(splits_mv, times_ns, split_mv) - available_ns

    if excess(smallest_mv) <= 0:
        return smallest_mv
    if excess(largest_mv) > 0:
        return math.inf
    low, high = smallest_mv, largest_mv
    for _ in range(200):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-9:
            break
    return high


def access_time(t_wl, t_sae, t_strobe, register, split_rate_mv_per_ns, splits_mv, times_ns, onset_ns=0.0):
    """Model access time in ns, the split at SAE in mV and the clock-to-Q used.

    register gives the data-out register's clock-to-Q for a setup time of
    SO ahead of STROBE, so a late SO costs what it costs the register. The
    split grows from onset_ns after the wordline's 50 % point.
    """
    split = split_rate_mv_per_ns * max(t_sae - t_wl - onset_ns, 0.0)
    sensed = t_sae + sense_time(splits_mv, times_ns, split)
    t_cq = register(t_strobe - sensed)
    return max(t_strobe, sensed) + t_cq, split, t_cq


def slice_figures(values, expected, vdd):
    """Slice figures from its measures in seconds and volts; a cell that lost its preset raises."""
    for name, one in expected.items():
        if (values[name] > vdd / 2) != one:
            raise SimulationError(f"slice_read: cell {name[5:]} does not hold its preset value")
    return {
        "slice_access_ns": max(values["access_one"], values["access_zero"]) * 1e9,
        "slice_access_one_ns": values["access_one"] * 1e9,
        "slice_access_zero_ns": values["access_zero"] * 1e9,
        "slice_wl_ns": values["wl_one"] * 1e9,
        "slice_sae_ns": values["sae_one"] * 1e9,
        "slice_strobe_ns": values["strobe_one"] * 1e9,
        "slice_so_ns": values["so_one"] * 1e9,
        "slice_split_one_mv": values["split_one"] * 1e3,
        "slice_split_zero_mv": -values["split_zero"] * 1e3,
        "slice_rail_gap_mv": max(abs(values["rail_gap_one"]), abs(values["rail_gap_zero"])) * 1e3,
    }


def slice_access(work_dir, loads):
    """Access time of the transistor slice, the slower of a read of ones and of zeros."""
    header, netlist, vdd = corner()
    wires, decap = wire_loads()
    state, nodes, measures, expected = [], [], [], {}
    for word in range(16):
        one = word == READ_ONE_WORD or (word != READ_ZERO_WORD and word % 2 == 1)
        high = storage_node(netlist, word, "q" if one else "qb")
        state.append(f".ic v({high})={{vdd}}")
        nodes.append(f"v({storage_node(netlist, word, 'q')})")
        measures.append(f"meas tran start{word} find v({storage_node(netlist, word, 'q')}) at=1n")
        expected[f"start{word}"] = one
    fields = {"DECAP": decap, "STATE": "\n".join(state), "STATE_NODES": " ".join(nodes),
              "STATE_MEASURES": "\n".join(measures),
              "LOADS": load_lines(loads, wires, 1, 1, ("sae", "pre_b", "pdx_b", "vpre", "vbn"))}
    values = simulate("slice_read", fields, work_dir, list(SLICE_MEASURES) + list(expected))
    return slice_figures(values, expected, vdd)


def design_sense_time(work_dir):
    """The design's sense timing, SAE less WL at 50 %, in ns, from the control block run."""
    stages = stage_delays(work_dir)
    return stages["t_sae_ns"] - stages["t_wl_ns"]


def access_figures(work_dir, split_rate_mv_per_ns, onset_ns=0.0):
    """Model and slice access times at the signoff corner, and their disagreement."""
    stages = stage_delays(work_dir)
    splits, times, so_rise_ns = sense_table(work_dir, stages)
    setups, rises = setup_table(work_dir, stages, so_rise_ns)

    model, split, t_cq = access_time(stages["t_wl_ns"], stages["t_sae_ns"], stages["t_strobe_ns"],
                                     lambda setup: stages["t_cq_ns"], split_rate_mv_per_ns, splits, times, onset_ns)
    sense = sense_time(splits, times, split)
    setup = stages["t_strobe_ns"] - stages["t_sae_ns"] - sense
    figures = {
        "model_access_ns": model,
        "t_wl_ns": stages["t_wl_ns"],
        "t_sae_ns": stages["t_sae_ns"],
        "t_strobe_ns": stages["t_strobe_ns"],
        "wl_rise_ns": stages["wl_rise_ns"],
        "t_cq_ns": t_cq,
        "t_sense_ns": sense,
        "model_so_ns": stages["t_sae_ns"] + sense,
        "split_at_sae_mv": split,
        "setup_ns": setup,
        "setup_min_ns": float(setups[0]),
        "required_split_mv": required_split(splits, times, stages["t_strobe_ns"] - float(setups[0]) - stages["t_sae_ns"]),
    }

    # Charge a late SO what it costs the data-out register. Below the
    # shortest setup that it captures, the read fails and no time is given.
    if setup >= setups[0]:
        def register(setup_ns):
            return max(stages["t_cq_fall_ns"], clock_to_q(setups, rises, setup_ns))

        figures["model_access_setup_ns"] = access_time(stages["t_wl_ns"], stages["t_sae_ns"], stages["t_strobe_ns"],
                                                       register, split_rate_mv_per_ns, splits, times, onset_ns)[0]
    for split_mv, time_ns in zip(splits, times):
        figures[f"t_sense_{int(split_mv)}mv_ns"] = float(time_ns)
    for setup_ns, time_ns in zip(setups, rises):
        figures[f"t_cq_setup_{int(round(setup_ns * 1000))}ps_ns"] = float(time_ns)
    figures.update(slice_access(work_dir, stages["loads"]))
    figures["access_error_pct"] = 100 * abs(model - figures["slice_access_ns"]) / figures["slice_access_ns"]
    return figures


def main():
    work_dir = os.environ.get("SIGNOFF_DIR")
    if not work_dir or not os.path.isdir(work_dir):
        print("timing: failed: SIGNOFF_DIR does not name the run folder", file=sys.stderr)
        return 1
    rate = float(os.environ.get("FLOWSENSE_SPLIT_RATE_MV_PER_NS", TEST_SPLIT_RATE_MV_PER_NS))
    print(f"timing: corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, split rate {rate:g} mV/ns", flush=True)
    try:
        figures = access_figures(work_dir, rate)
    except (SimulationError, ValueError, OSError) as error:
        print(f"timing: failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
