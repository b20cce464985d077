"""Block simulations for the read-path model"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SUPPLY_SWEEP = (1.08, 1.32, 0.04)
OFFSET_SEEDS = range(1, 21)
PARALLEL_RUNS = 2

# Bias block fed 10 uA through 10 Mohm with 200 fF of reference net, awake,
# its rail free to drive the bitlines through the zero-volt current probes.
BIAS = """\
* feed the reference
Iref vdd iref 10u
Rref vdd iref 10meg
Cref iref 0 200f

* wake the bias block
Xbias iref 0 vdd vdd vbn vpre vdd vdd 0 bias

* return the cell sources through the footer
Xsource vssa vdd 0 array_source
"""


class SimulationError(RuntimeError):
    pass


@dataclass
class Environment:
    corner: str
    process: str
    vdd: float
    temp: float
    folder: Path
    header: Path
    netlist: Path

    @classmethod
    def from_os(cls):
        names = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                 "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimulationError("not set: " + ", ".join(missing))
        environment = cls(
            corner=os.environ["SIGNOFF_CORNER"],
            process=os.environ["SIGNOFF_PROCESS"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            folder=Path(os.environ["SIGNOFF_DIR"]),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
        )
        for path in (environment.header, environment.netlist):
            if not path.is_file():
                raise SimulationError(f"missing file {path}")
        return environment

    def netlist_source(self):
        """Whether the column in the netlist is its extracted layout"""
        text = self.netlist.read_text()
        if re.search(r"^\*\s*column, extracted", text, re.MULTILINE):
            return "extracted"
        return "schematic"


def progress(message):
    print(message, file=sys.stderr, flush=True)


# ngspice runs

def write_spiceinit(folder):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (pdk / name).is_file():
            raise SimulationError(f"missing OSDI model {pdk / name}")
        lines.append(f"osdi '{pdk / name}'")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(folder, name, text, figures):
    """Run one deck in its own folder and return the named figures it echoes"""
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    write_spiceinit(work)
    deck = work / f"{name}.sp"
    deck.write_text(text)
    log = work / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work,
                                stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    for pattern in (r"^\s*Error", r"[Tt]imestep too small", r"simulation\(s\) aborted",
                    r"no such vector", r"measure .* failed"):
        hit = re.search(pattern, output, re.MULTILINE | re.IGNORECASE)
        if hit:
            raise SimulationError(f"{deck}: '{hit.group(0).strip()}' in {log}")
    values = {}
    for line in output.splitlines():
        found = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if found:
            values[found.group(1).lower()] = float(found.group(2))
    missing = [figure for figure in figures if figure not in values]
    if missing:
        raise SimulationError(f"{deck}: no value for {', '.join(missing)} in {log}")
    for figure in figures:
        if not math.isfinite(values[figure]):
            raise SimulationError(f"{deck}: {figure} is not finite")
    return work, {figure: values[figure] for figure in figures}


def deck_head(title, environment, header=None):
    return (f"{title}\n"
            f".include {header or environment.header}\n"
            f".include {environment.netlist}\n\n")


def cell_states(instance, read_row):
    """Initial states that store 0 on BL in the read row and 1 on BL in the others"""
    lines = []
    for row in range(16):
        low, high = ("q", "qb") if row == read_row else ("qb", "q")
        lines.append(f".ic v({instance}.xcell{row}_{low})=0 "
                     f"v({instance}.xcell{row}_{high})={{vdd}}")
    return "\n".join(lines) + "\n"


def column_line(wordline0, sae="0"):
    wordlines = " ".join([wordline0] + ["0"] * 15)
    return (f"Xcol bl blb {wordlines} vdd vdd vpre 0 0 0 {sae} vbn so vdd vdd vssa 0 column\n")


def column_deck(title, environment, bitlines, comment, wordline0):
    """Deck head for a column fed by the bias block, up to the start of its control block"""
    text = deck_head(title, environment)
    text += "Vdd vdd 0 {vdd}\n\n" + BIAS + "\n"
    text += bitlines + "\n"
    text += comment + "\n"
    text += column_line(wordline0) + "\n"
    text += cell_states("xcol", 0) + "\n"
    text += ".options method=gear reltol=1e-4\n\n.control\n"
    return text


def supply_points():
    start, stop, step = SUPPLY_SWEEP
    count = int(round((stop - start) / step)) + 1
    return [round(start + index * step, 6) for index in range(count)]


# a) cell read current

def read_current(environment):
    """Differential read current of row 0 against supply, bitlines at VPRE"""
    text = column_deck("model read current: row 0 into bitlines held at VPRE", environment,
                       "* hold both bitlines at the rail through current probes\nVbl vpre bl 0\nVblb vpre blb 0\n",
                       "* raise wordline 0 to VDD, precharge and amplifier off", "vdd")
    text += "save v(vpre) i(vbl) i(vblb) v(xcol.xcell0_q) v(xcol.xcell0_qb)\n"
    # Read from a transient at each supply, because the operating point of
    # the bias block needs gmin stepping, which leaves the cells metastable.
    for supply in supply_points():
        text += f"""
* read at {supply} V
alter vdd = {supply}
tran 10p 1n
let last = length(time) - 1
let ibl = i(vbl)[last]
let iblb = i(vblb)[last]
let q = v(xcol.xcell0_q)[last]
let qb = v(xcol.xcell0_qb)[last]
let rail = v(vpre)[last]
echo "point {supply} $&rail $&ibl $&iblb $&q $&qb"
"""
    text += f"""
echo "points = {len(supply_points())}"
.endc

.end
"""
    work, values = run_deck(environment.folder, "read", text, ["points"])
    rows = []
    for line in (work / "read.log").read_text().splitlines():
        if line.startswith("point "):
            rows.append([float(word) for word in line.split()[1:]])
    if len(rows) != int(values["points"]) or any(len(row) != 6 for row in rows):
        raise SimulationError("read deck: missing or garbled points")
    supply, rail, bitline, bitline_bar, q, qb = np.array(rows).T
    if np.any(q >= qb):
        raise SimulationError("read deck: the read cell lost its 0 somewhere in the sweep")
    current_ua = (bitline - bitline_bar) * 1e6
    if np.any(current_ua <= 0):
        raise SimulationError("read deck: no read current into the cell")
    read_ua = float(np.interp(environment.vdd, supply, current_ua))
    return {
        "read_ua": read_ua,
        "vpre_v": float(np.interp(environment.vdd, supply, rail)),
        "supply_v": supply.tolist(),
        "read_ua_vs_supply": current_ua.tolist(),
        "vpre_vs_supply": rail.tolist(),
    }


# c) split onset

def split_onset(environment, wordline_rise_ns, sense_time_ns):
    """Split at the design's sense time in a precharged column with a ramped wordline

    The static read current flows only once the wordline is well up, so the
    split lags r * t_ws. The deck reads row 0 with a wordline that rises as
    fast as the decoder's, and returns the split and its time from the
    wordline's 50 % point.
    """
    ramp_ns = wordline_rise_ns / 0.8
    start_ns = 1.2
    middle_ns = start_ns + ramp_ns / 2
    text = deck_head("model split onset: row 0 read from a precharged column", environment)
    text += "Vdd vdd 0 {vdd}\n\n" + BIAS + "\n"
    text += "* precharge to the rail, then release it before the wordline rises\n"
    text += "Vpre pre_b 0 pwl(0 0 1n 0 1.05n {vdd})\n"
    text += f"Vwl wl0 0 pwl(0 0 {start_ns}n 0 {start_ns + ramp_ns:.4f}n {{vdd}})\n\n"
    text += "Xcol bl blb wl0 " + " ".join(["0"] * 15) + " pre_b vdd vpre 0 0 0 0 vbn so vdd vdd vssa 0 column\n"
    text += cell_states("xcol", 0) + "\n"
    text += f""".options method=gear reltol=1e-4

.control
save v(bl) v(blb) v(wl0) v(xcol.xcell0_q) v(xcol.xcell0_qb)
tran 5p {middle_ns + sense_time_ns + 0.3:.4f}n
let split = v(blb) - v(bl)
meas tran split_at_sense find split at={(middle_ns + sense_time_ns) * 1e-9:.6g}
meas tran q_end find v(xcol.xcell0_q) at={(middle_ns + sense_time_ns) * 1e-9:.6g}
meas tran qb_end find v(xcol.xcell0_qb) at={(middle_ns + sense_time_ns) * 1e-9:.6g}
let split_mv = 1000*split_at_sense
echo "split_mv = $&split_mv"
let cell_margin = qb_end - q_end
echo "cell_margin = $&cell_margin"
.endc

.end
"""
    _, values = run_deck(environment.folder, "onset", text, ["split_mv", "cell_margin"])
    if values["cell_margin"] <= 0:
        raise SimulationError("onset deck: the read cell lost its 0")
    if values["split_mv"] <= 0:
        raise SimulationError(f"onset deck: no split at the sense time ({values['split_mv']:.1f} mV)")
    return {"split_onset_mv": values["split_mv"], "wordline_rise_ns": wordline_rise_ns}


# b) bitline capacitance

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(token):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-zA-Z]*",
                         token.strip(), re.IGNORECASE)
    if not found:
        raise ValueError(f"not a SPICE number: {token!r}")
    scale = _SCALE[found.group(2).lower()] if found.group(2) else 1.0
    return float(found.group(1)) * scale


def net_capacitance(path, subcircuit, net):
    """Sum the capacitors on one net of one subcircuit, in farads"""
    text = Path(path).read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    inside = False
    found = False
    total = 0.0
    count = 0
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subcircuit.lower()
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("c"):
            continue
        if len(words) < 4:
            raise ValueError(f"unparsed capacitor line: {line!r}")
        nodes = [words[1].lower(), words[2].lower()]
        if net.lower() not in nodes or nodes[0] == nodes[1]:
            continue
        value = words[3]
        if "=" in value:
            value = value.split("=", 1)[1]
        total += spice_number(value)
        count += 1
    if not found:
        raise ValueError(f"no subcircuit {subcircuit} in {path}")
    return total, count


def bitline_capacitance(environment):
    """Wire capacitance of BL from the netlist, and its total from a charge run"""
    wire, count = net_capacitance(environment.netlist, "column", "BL")
    text = column_deck("model bitline capacitance: BL of the column, every wordline low", environment,
                       "* pull BL 100 mV under the rail in 1 ns, BLB held\n"
                       "Vbl vpre bl pwl(0 0 0.3n 0 1.3n 0.1)\nVblb vpre blb 0\n",
                       "* every wordline, precharge and amplifier off", "0")
    text += """save v(bl) i(vbl)
tran 5p 1.3n

* Take the leakage at the start of the ramp off the charge
meas tran leak find i(vbl) at=0.3n
meas tran charge integ i(vbl) from=0.3n to=1.3n
meas tran v_start find v(bl) at=0.3n
meas tran v_end find v(bl) at=1.3n
let cbl_ff = 1e15*(charge - leak*1n)/(v_end - v_start)
echo "cbl_ff = $&cbl_ff"
.endc

.end
"""
    _, values = run_deck(environment.folder, "cbl", text, ["cbl_ff"])
    total_ff = values["cbl_ff"]
    if total_ff < wire * 1e15:
        raise SimulationError(f"bitline total {total_ff:.1f} fF below its wire {wire * 1e15:.1f} fF")
    return {"cbl_wire_ff": wire * 1e15, "cbl_wire_capacitors": count, "cbl_ff": total_ff}


# c) offset spread

def mismatch_header(environment, seed):
    """The corner's header with mismatch model sections and a seed of its own"""
    lines = []
    switched = 0
    for line in environment.header.read_text().splitlines():
        found = re.match(r"^(\.lib\s+\S+corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+)\s*$",
                         line, re.IGNORECASE)
        if found and not found.group(2).endswith("_mismatch"):
            line = f"{found.group(1)}{found.group(2)}_mismatch"
            switched += 1
        elif re.match(r"^\.option\s+seed\s*=", line, re.IGNORECASE):
            continue
        lines.append(line)
    if switched == 0 or not any("MOSlv" in line and "_mismatch" in line for line in lines):
        raise SimulationError(f"{environment.header}: no MOS model section to switch to mismatch")
    lines.append(f".option seed={seed}")
    path = environment.folder / "offset" / f"header_seed{seed}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def offset_deck(environment, header, title, ac=False):
    text = deck_head(title, environment, header)
    text += "Vdd vdd 0 {vdd}\n\n" + BIAS + "\n"
    text += f"""* split the bitlines about VPRE by dif, through 1 kohm
Bbl blx 0 v = v(vpre) + 0.5*v(dif)
Bblb blbx 0 v = v(vpre) - 0.5*v(dif)
Vdif dif 0 0{" ac 1" if ac else ""}
Rbl blx bl 1k
Rblb blbx blb 1k

* wordlines and write driver off, amplifier on
"""
    text += column_line("0", sae="vdd")
    text += "\n* load SO with a gate like the data-out register's\nXload soq so vdd 0 sg13g2_inv_1\n\n"
    return text


def offset_sample(environment, seed):
    header = mismatch_header(environment, seed)
    text = offset_deck(environment, header, f"model offset: extracted column, seed {seed}")
    text += """.options method=gear reltol=1e-4

.control
save so vdd
op
let vh = v(vdd)/2
set vh = $&vh

* find the crossing on a coarse grid, then on a fine one around it
dc vdif -0.05 0.05 0.002
meas dc coarse when v(so)=$vh rise=1
let low = coarse - 0.003
let high = coarse + 0.003
set low = $&low
set high = $&high
dc vdif $low $high 0.0001
meas dc offset when v(so)=$vh rise=1
let offset_mv = 1000*offset
echo "offset_mv = $&offset_mv"
.endc

.end
"""
    _, values = run_deck(environment.folder / "offset", f"seed{seed}", text, ["offset_mv"])
    return values["offset_mv"]


def offset_spread(environment, seeds=OFFSET_SEEDS):
    seeds = list(seeds)
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        offsets = list(pool.map(lambda seed: offset_sample(environment, seed), seeds))
    samples = np.array(offsets)
    return {
        "offset_seeds": seeds,
        "offset_samples_mv": samples.tolist(),
        "offset_mean_mv": float(samples.mean()),
        "offset_sigma_mv": float(samples.std(ddof=1)),
    }


# d) noise of the sense amplifier

def sense_noise(environment):
    """Input-referred rms noise of the amplifier at balance, from .noise"""
    text = offset_deck(environment, None, "model noise: extracted column's amplifier at balance",
                       ac=True)
    text += """.options method=gear reltol=1e-4
.options sparse

.control
op
let vh = v(vdd)/2
set vh = $&vh

* balance the amplifier at its own offset
dc vdif -0.05 0.05 0.0005
meas dc balance when v(so)=$vh rise=1
alter vdif dc = $&balance

* Take the gain to OUT at low frequency, then the noise at OUT over the
* whole band. Every vector is saved, because .noise writes nothing when a
* save list leaves out its own vectors.
ac lin 1 1e3 1e3
let gain = abs(v(xcol.xsense_out))
echo "gain = $&gain"
noise v(xcol.xsense_out) vdif dec 20 1e3 1e11
setplot noise2
let onoise = onoise_total
echo "onoise_total = $&onoise"
.endc

.end
"""
    _, values = run_deck(environment.folder, "noise", text, ["gain", "onoise_total"])
    if values["gain"] <= 1 or values["onoise_total"] <= 0:
        raise SimulationError(f"noise deck: gain {values['gain']}, output noise {values['onoise_total']}")
    noise_v = values["onoise_total"] / values["gain"]
    return {"noise_gain": values["gain"], "noise_out_uv": values["onoise_total"] * 1e6,
            "noise_uv_estimate": noise_v * 1e6}
