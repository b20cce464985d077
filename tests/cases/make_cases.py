#!/usr/bin/env python3
"""Write the known waveforms that the measurement tests read."""

import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", ".."))

from measure import sequence  # noqa: E402
from measure.sequence import Access  # noqa: E402

VDD = 1.2
NS = 1e-9
EDGE = 0.05 * NS


class Signal:
    """A piecewise-linear signal built from level changes."""

    def __init__(self, level):
        self.times = [0.0]
        self.values = [level]

    def go(self, at_s, level, edge_s=EDGE):
        self.times += [at_s, at_s + edge_s]
        self.values += [self.values[-1], level]

    def pulse(self, at_s, level, width_s):
        base = self.values[-1]
        self.go(at_s, level)
        self.go(at_s + width_s, base)


def write_table(path, signals, stop_s, drop=(), garble=None, extra_times=(), digits=5):
    """Write signals on the union of their breakpoints, as wrdata would."""
    times = sorted({t for signal in signals.values() for t in signal.times if t <= stop_s} | {stop_s} | set(extra_times))
    times = np.array(times)
    names = [name for name in signals if name not in drop]
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + [name if name.startswith("i_") else f"v({name})" for name in names]) + "\n")
        for row, at in enumerate(times):
            values = [np.interp(at, signals[name].times, signals[name].values) for name in names]
            fields = [f"{at:.7e}"] + [f"{value:.{digits}g}" if digits < 5 else f"{value:.5e}" for value in values]
            if garble is not None and row == garble:
                fields[3] = "1.2e-0x"
            handle.write(" ".join(fields) + "\n")
    print(f"wrote {path}")


def write_binary(path, source):
    """Copy a text table with one field replaced by Latin-1 bytes."""
    with open(source, "rb") as handle:
        lines = handle.read().split(b"\n")
    fields = lines[5].split()
    fields[-1] = b"0.85\xb5V\xff"
    lines[5] = b" ".join(fields)
    with open(path, "wb") as handle:
        handle.write(b"\n".join(lines))
    print(f"wrote {path}")


def clock(stop_s):
    clk = Signal(0.0)
    cycle = 0
    while sequence.edge_ns(cycle) * NS < stop_s:
        rise = sequence.edge_ns(cycle) * NS - EDGE / 2
        clk.pulse(rise, VDD, sequence.PERIOD_NS / 2 * NS)
        cycle += 1
    return clk


# Pattern cases: a short sequence with known delays, splits and glitches
PATTERN_ACCESSES = [
    Access("idle"),
    Access("write", 0, 0xAAAA, "checker"),
    Access("read", 0, 0xAAAA, "checker"),
    Access("read", 1, 0x5555, "checker"),
    Access("write", 3, 0xFFFF, "all_columns"),
    Access("read", 3, 0xFFFF, "all_columns"),
    Access("read", 3, 0xFFFF, "repeat"),
    Access("read", 3, 0xFFFF, "repeat"),
    Access("idle"),
]

MACRO = "xmacro"
R_LEVEL = 0.843


def pattern_signals(slow_rise_ns, slow_fall_ns, least_split_mv, glitch=False, wrong_sign=False, late=(), strays=(),
                    holds=(), rail=()):
    """Q settles 1.5 ns after each read edge except one slow bit of each polarity.

    The addressed wordline is high from 0.4 to 2.4 ns after each access
    edge. strays lists (cycle, word, level) bumps of 0.5 ns at 1.0 ns.
    late lists (cycle, bit, delay_ns) bits that move at another delay, or
    never in that cycle with a delay of None. holds lists (cycle, bit)
    bits that leave their level from 9.3 to 9.7 ns, between the sample
    and the capture edge. rail lists (cycle, level) steps of VPRE from
    1 ns before the cycle's edge to 0.5 ns after it; R stays at R_LEVEL.
    """
    stop_s = sequence.edge_ns(len(PATTERN_ACCESSES)) * NS
    signals = {"clk": clock(stop_s), "vdd": Signal(VDD)}
    sae, strobe, vpre = Signal(0.0), Signal(0.0), Signal(0.85)
    q = [Signal(0.0) for _ in range(16)]
    bl = [Signal(0.85) for _ in range(16)]
    blb = [Signal(0.85) for _ in range(16)]
    wl = [Signal(0.0) for _ in range(16)]
    previous = 0
    for cycle, step in enumerate(PATTERN_ACCESSES):
        edge_s = sequence.edge_ns(cycle) * NS
        if step.op != "idle":
            wl[step.address].pulse(edge_s + 0.4 * NS, VDD, 2.0 * NS)
        for stray_cycle, word, level in strays:
            if stray_cycle == cycle:
                wl[word].pulse(edge_s + 1.0 * NS, level, 0.5 * NS)
        for rail_cycle, level in rail:
            if rail_cycle == cycle:
                vpre.go(edge_s - 1.0 * NS, level)
                vpre.go(edge_s + 0.5 * NS, 0.85)
        if step.op == "write" and step.tag == "all_columns":
            vpre.go(edge_s + 1.0 * NS, 0.80)
            vpre.go(edge_s + 3.0 * NS, 0.85, 10 * NS)
        if step.op != "read":
            continue
        sae.pulse(edge_s + 0.9 * NS, VDD, 0.9 * NS)
        strobe.pulse(edge_s + 1.4 * NS, VDD, 0.4 * NS)
        unmoved = 0
        for bit in range(16):
            one = (step.data >> bit) & 1
            # bitlines split at 0.3 V/ns from 0.4 ns, 157.5 mV at SAE; column 7 of read 1 is the least
            rate = 0.3 / NS
            if cycle == 3 and bit == 7:
                rate = least_split_mv * 1e-3 / (0.525 * NS)
            falling = blb[bit] if one else bl[bit]
            if wrong_sign and cycle == 2 and bit == 4:
                falling = bl[bit] if one else blb[bit]
            falling.go(edge_s + 0.4 * NS, 0.85 - rate * 1.5 * NS, 1.5 * NS)
            falling.go(edge_s + 2.5 * NS, 0.85, 1.0 * NS)
            was = (previous >> bit) & 1
            if one == was:
                continue
            delay = 1.5
            if cycle == 2 and bit == 5:
                delay = slow_rise_ns
            if cycle == 3 and bit == 1:
                delay = slow_fall_ns
            for late_cycle, late_bit, late_ns in late:
                if (late_cycle, late_bit) == (cycle, bit):
                    delay = late_ns
            if delay is None:
                unmoved |= 1 << bit
                continue
            q[bit].go(edge_s + delay * NS - 0.1 * NS, VDD if one else 0.0, 0.2 * NS)
        for hold_cycle, bit in holds:
            if hold_cycle == cycle:
                q[bit].pulse(edge_s + 9.3 * NS, VDD - q[bit].values[-1], 0.4 * NS)
        if glitch and step.tag == "repeat" and cycle == 7:
            q[9].pulse(edge_s + 1.2 * NS, 0.5, 0.3 * NS)
        previous = step.data ^ unmoved
    signals.update({f"{MACRO}.sae": sae, f"{MACRO}.strobe": strobe, f"{MACRO}.vpre": vpre})
    signals.update({f"q{bit}": q[bit] for bit in range(16)})
    signals.update({f"{MACRO}.bl{bit}": bl[bit] for bit in range(16)})
    signals.update({f"{MACRO}.blb{bit}": blb[bit] for bit in range(16)})
    signals.update({f"{MACRO}.wl{word}": wl[word] for word in range(16)})
    signals.update({f"{MACRO}.xbias.r": Signal(R_LEVEL), f"{MACRO}.vddp": Signal(VDD - 0.05)})
    return signals, stop_s


def cell_signals(unwritten=()):
    """Q node of every cell: the pattern cases' two writes, 0.6 ns after their edges.

    unwritten lists (bit, word, cycle, at_ns) changes with the word's
    wordline low.
    """
    cells = {(bit, word): Signal(0.0) for bit in range(16) for word in range(16)}
    for cycle, step in enumerate(PATTERN_ACCESSES):
        if step.op != "write":
            continue
        edge_s = sequence.edge_ns(cycle) * NS
        for bit in range(16):
            cell = cells[(bit, step.address)]
            level = VDD if (step.data >> bit) & 1 else 0.0
            if level != cell.values[-1]:
                cell.go(edge_s + 0.6 * NS, level)
    for bit, word, cycle, at_ns in unwritten:
        cell = cells[(bit, word)]
        cell.go(sequence.edge_ns(cycle) * NS + at_ns * NS, VDD - cell.values[-1])
    return {f"{MACRO}.xcol{bit}.xcell{word}_q": cell for (bit, word), cell in cells.items()}


def still_cells(flip=False):
    """Q node of every cell, held in a checkerboard; one cell flips twice when asked."""
    cells = {f"{MACRO}.xcol{bit}.xcell{word}_q": Signal(VDD if (bit + word) % 2 else 0.0)
             for bit in range(16) for word in range(16)}
    if flip:
        cells[f"{MACRO}.xcol5.xcell9_q"].go(100 * NS, VDD)
        cells[f"{MACRO}.xcol5.xcell9_q"].go(200 * NS, 0.0)
    return cells


# Wake cases: two short power-downs, each followed by two reads
WAKE_WINDOWS = [(40.3, 300.3), (350.3, 609.0)]


def wake_cycles():
    cycles = []
    while sequence.edge_ns(len(cycles)) < 300.3:
        cycles.append(Access("idle", tag="power_down"))
    cycles.append(Access("idle", tag="ready"))
    cycles += [Access("read", 0, 0xFFFF, "wake1"), Access("read", 1, 0x5555, "wake1")]
    while sequence.edge_ns(len(cycles)) < 609.0:
        cycles.append(Access("idle", tag="power_down"))
    cycles.append(Access("idle", tag="ready"))
    cycles += [Access("read", 0, 0xFFFF, "wake2"), Access("read", 1, 0x5555, "wake2")]
    cycles.append(Access("idle"))
    return cycles


def wake_signals(held_low=True, wrong_first=False, release=True, slow_ns=2.0):
    cycles = wake_cycles()
    stop_s = sequence.edge_ns(len(cycles)) * NS
    signals = {"clk": clock(stop_s), "vdd": Signal(VDD), "pd": Signal(0.0)}
    supply, vddp_current = Signal(3e-6), Signal(3e-6)
    vddp, vbn, vpre, rref, sae = Signal(VDD), Signal(0.45), Signal(0.85), Signal(0.85), Signal(0.0)
    array_current, sequencer_current, vssa = Signal(1e-6), Signal(0.2e-6), Signal(0.0)
    q = [Signal(0.0 if held_low else VDD) for _ in range(16)]
    previous = [0 if held_low else 1] * 16
    windows = list(WAKE_WINDOWS)
    for cycle, step in enumerate(cycles):
        edge_s = sequence.edge_ns(cycle) * NS

        # enter and leave power-down in time order with the reads
        if windows and windows[0][0] * NS < edge_s:
            entry, release_ns = windows.pop(0)
            signals["pd"].go(entry * NS, VDD)
            vddp.go(entry * NS + 1 * NS, 0.0, 1 * NS)
            vbn.go(entry * NS + 1 * NS, 0.0, 1 * NS)
            if held_low:
                for bit in range(16):
                    q[bit].go(entry * NS + 2 * NS, 0.0)
                previous = [0] * 16
            supply.go(entry * NS + 10 * NS, 0.4e-6, 20 * NS)
            vddp_current.go(entry * NS + 10 * NS, 0.1e-6, 20 * NS)
            array_current.go(entry * NS + 10 * NS, 0.25e-6, 20 * NS)
            sequencer_current.go(entry * NS + 10 * NS, 0.01e-6, 20 * NS)
            # the source line settles at 0.3 V in the first window and is still rising in the second
            vssa.go(entry * NS + 1 * NS, 0.3 if entry == WAKE_WINDOWS[0][0] else 0.2, 100 * NS)
            if release:
                signals["pd"].go(release_ns * NS, 0.0)
            supply.go(release_ns * NS, 3e-6)
            vddp_current.go(release_ns * NS, 3e-6)
            array_current.go(release_ns * NS, 1e-6)
            sequencer_current.go(release_ns * NS, 0.2e-6)
            vssa.go(release_ns * NS + 0.1 * NS, 0.0, 0.1 * NS)
            vddp.go(release_ns * NS + 0.2 * NS, VDD, 1 * NS)
            vbn.go(release_ns * NS + 1.0 * NS, 0.45, 4 * NS)
        if step.op != "read":
            continue
        sae.pulse(edge_s + 0.9 * NS, VDD, 0.9 * NS)
        first = cycles[cycle - 1].tag == "ready"
        for bit in range(16):
            one = (step.data >> bit) & 1
            if wrong_first and first and step.tag == "wake1" and bit == 3:
                one = 0
            if one != previous[bit]:
                delay = slow_ns if (bit == 12 and first) else 1.5
                q[bit].go(edge_s + delay * NS - 0.1 * NS, VDD if one else 0.0, 0.2 * NS)
                previous[bit] = one
    signals.update({"i_vdd": supply, "i_vddp": vddp_current, "rref": rref,
                    f"{MACRO}.sae": sae, f"{MACRO}.vddp": vddp, f"{MACRO}.vbn": vbn, f"{MACRO}.vpre": vpre,
                    "i_array": array_current, "i_sequencer": sequencer_current, f"{MACRO}.vssa": vssa})
    signals.update({f"q{bit}": q[bit] for bit in range(16)})
    return signals, stop_s


# Active cases: the bench's own plan, 4 mA for 2 ns after every busy edge on 1 mA
def active_signals():
    cycles = sequence.active_accesses()
    stop_s = sequence.edge_ns(len(cycles)) * NS
    supply = Signal(1e-3)
    for cycle, step in enumerate(cycles):
        if step.tag == "busy":
            supply.pulse(sequence.edge_ns(cycle) * NS, 5e-3, 2 * NS)
    return {"clk": clock(stop_s), "vdd": Signal(VDD), "i_vdd": supply}, stop_s


# Butterfly cases: steep piecewise-linear half-cells with known trip points
def half_cell(trip, gain=1000.0):
    vin = np.linspace(0.0, VDD, 1201)
    vout = np.clip(VDD / 2 - gain * (vin - trip), 0.0, VDD)
    return vin, vout


def asymmetric_cell():
    """Half-cells whose butterfly crosses at Q = 0.4 V, QB = 0.8 V.

    The upper lobe is the square from (0, 0.8) to (0.4, 1.2). The lower
    lobe lies between a line of curve a from (0.4, 0.6) to (1.2, 0) and a
    line of curve b from (0.7, 0.8) to (1.2, 0). Its largest square, of
    side 0.2429 V, has its lower corner on curve a at Q = 0.4571 V,
    QB = 0.5571 V, so it lies on the upper side of Q = QB, where a split
    at Q = QB leaves a largest square of 0.2242 V.
    """
    vin = np.linspace(0.0, VDD, 1201)
    a = np.interp(vin, [0.0, 0.399, 0.4, VDD], [VDD, VDD, 0.6, 0.0])
    b = np.interp(vin, [0.0, 0.8, 0.801, VDD], [VDD, 0.7, 0.0, 0.0])
    return vin, a, b


def write_curve(path, vin, vout, garble=False):
    with open(path, "w") as handle:
        handle.write("v-sweep v(out)\n")
        for index, (x, y) in enumerate(zip(vin, vout)):
            handle.write(f"{x:.6e} {'nan' if garble and index == 600 else f'{y:.6e}'}\n")
    print(f"wrote {path}")


def main(root):
    # pattern cases
    folder = os.path.join(root, "pattern")
    os.makedirs(folder, exist_ok=True)
    signals, stop = pattern_signals(2.1, 2.7, 95)
    write_table(os.path.join(folder, "slow_fall.txt"), signals, stop)
    signals, stop = pattern_signals(3.0, 1.8, 120)
    write_table(os.path.join(folder, "slow_rise.txt"), signals, stop)
    signals, stop = pattern_signals(2.1, 2.7, 95, glitch=True)
    write_table(os.path.join(folder, "glitch.txt"), signals, stop)
    signals, stop = pattern_signals(2.1, 2.7, 95, wrong_sign=True)
    write_table(os.path.join(folder, "wrong_sign.txt"), signals, stop)
    signals, stop = pattern_signals(2.1, 2.7, 95, late=((3, 6, None),))
    write_table(os.path.join(folder, "stuck_bit.txt"), signals, stop)
    # an unaddressed wordline rises in a read and in an idle cycle, in both orders
    signals, stop = pattern_signals(2.1, 2.7, 95, strays=((2, 5, 0.45), (8, 3, 0.35)))
    write_table(os.path.join(folder, "stray_read_first.txt"), signals, stop)
    signals, stop = pattern_signals(2.1, 2.7, 95, strays=((2, 5, 0.35), (8, 3, 0.45)))
    write_table(os.path.join(folder, "stray_idle_first.txt"), signals, stop)
    signals, stop = pattern_signals(2.1, 2.7, 95)
    write_table(os.path.join(folder, "no_wordline.txt"), signals, stop, drop=(f"{MACRO}.wl7",))
    write_table(os.path.join(folder, "no_sae.txt"), signals, stop, drop=(f"{MACRO}.sae",))
    write_table(os.path.join(folder, "garbled.txt"), signals, stop, garble=40)
    signals[f"{MACRO}.sae"] = Signal(0.0)
    write_table(os.path.join(folder, "sae_dead.txt"), signals, stop)

    # a record that stops within the last, idle cycle, and one with bytes that are not text
    signals, stop = pattern_signals(2.1, 2.7, 95)
    write_table(os.path.join(folder, "short_record.txt"), signals, stop - 3 * NS)
    write_binary(os.path.join(folder, "binary.txt"), os.path.join(folder, "slow_fall.txt"))

    # bit 3 valid only after the sample, in the first and in the second checker read
    signals, stop = pattern_signals(2.1, 2.7, 95, late=((2, 3, 9.5),))
    write_table(os.path.join(folder, "late_first.txt"), signals, stop)
    signals, stop = pattern_signals(2.1, 2.7, 95, late=((3, 3, 9.5),))
    write_table(os.path.join(folder, "late_second.txt"), signals, stop)

    # bit 3 not moving in its read at all, in either read
    signals, stop = pattern_signals(2.1, 2.7, 95, late=((2, 3, None),))
    write_table(os.path.join(folder, "never_first.txt"), signals, stop)
    signals, stop = pattern_signals(2.1, 2.7, 95, late=((3, 3, None),))
    write_table(os.path.join(folder, "never_second.txt"), signals, stop)

    # Q leaving its level after the sample and before the capture edge,
    # and bit 0 moving to the next read's level 0.4 ns before that edge
    signals, stop = pattern_signals(2.1, 2.7, 95, holds=((2, 9),))
    write_table(os.path.join(folder, "hold_first.txt"), signals, stop)
    signals, stop = pattern_signals(2.1, 2.7, 95, holds=((3, 9),))
    write_table(os.path.join(folder, "hold_second.txt"), signals, stop)
    signals, stop = pattern_signals(2.1, 2.7, 95, late=((3, 0, -0.4),))
    write_table(os.path.join(folder, "early_next.txt"), signals, stop)

    # VPRE off R at read edges, the larger error first or last; larger
    # steps at a write edge and an idle edge must not count
    others = ((1, R_LEVEL + 0.040), (8, R_LEVEL - 0.045))
    signals, stop = pattern_signals(2.1, 2.7, 95, rail=others + ((2, R_LEVEL + 0.024), (7, R_LEVEL - 0.018)))
    write_table(os.path.join(folder, "rail_first.txt"), signals, stop)
    signals, stop = pattern_signals(2.1, 2.7, 95, rail=others + ((2, R_LEVEL - 0.018), (7, R_LEVEL + 0.024)))
    write_table(os.path.join(folder, "rail_last.txt"), signals, stop)

    # cell records beside one main record, on its time points: written
    # changes only, then three unwritten ones (an unaddressed word in a
    # read, the read word 5 ns after its edge, and the read word under its
    # own wordline pulse)
    signals, stop = pattern_signals(2.1, 2.7, 95)
    written = cell_signals()
    unwritten = cell_signals(unwritten=((2, 9, 6, 3.0), (5, 3, 7, 5.0), (8, 3, 6, 1.0)))
    grid = {t for table in (written, unwritten) for signal in table.values() for t in signal.times if t <= stop}
    write_table(os.path.join(folder, "cells_main.txt"), signals, stop, extra_times=grid)
    main_times = {t for signal in signals.values() for t in signal.times if t <= stop} | {stop}
    write_table(os.path.join(folder, "cells_written.txt"), written, stop, extra_times=grid | main_times, digits=3)
    write_table(os.path.join(folder, "cells_unwritten.txt"), unwritten, stop, extra_times=grid | main_times, digits=3)
    write_table(os.path.join(folder, "cells_other_times.txt"), written, stop, digits=3)
    write_table(os.path.join(folder, "cells_missing.txt"), written, stop, drop=(f"{MACRO}.xcol4.xcell2_q",), extra_times=grid | main_times, digits=3)

    # wake cases
    folder = os.path.join(root, "wake")
    os.makedirs(folder, exist_ok=True)
    signals, stop = wake_signals()
    write_table(os.path.join(folder, "good.txt"), signals, stop)
    signals, stop = wake_signals(slow_ns=3.5)
    write_table(os.path.join(folder, "slow_bit.txt"), signals, stop)
    signals, stop = wake_signals(held_low=False)
    write_table(os.path.join(folder, "not_held_low.txt"), signals, stop)
    signals, stop = wake_signals(wrong_first=True)
    write_table(os.path.join(folder, "wrong_first.txt"), signals, stop)
    signals, stop = wake_signals(release=False)
    write_table(os.path.join(folder, "no_release.txt"), signals, stop)
    signals, stop = wake_signals()
    write_table(os.path.join(folder, "garbled.txt"), signals, stop, garble=25)
    write_table(os.path.join(folder, "short_record.txt"), signals, stop - 3 * NS)

    # wake cell cases: every cell still, then one cell flipping twice
    write_table(os.path.join(folder, "cells_still.txt"), still_cells(), stop, digits=3)
    write_table(os.path.join(folder, "cells_flip.txt"), still_cells(flip=True), stop, digits=3)

    # active cases
    folder = os.path.join(root, "active")
    os.makedirs(folder, exist_ok=True)
    signals, stop = active_signals()
    write_table(os.path.join(folder, "good.txt"), signals, stop)
    write_table(os.path.join(folder, "short_record.txt"), signals, stop - 3 * NS)

    # butterfly cases
    folder = os.path.join(root, "butterfly")
    os.makedirs(folder, exist_ok=True)
    write_curve(os.path.join(folder, "trip_0v40.txt"), *half_cell(0.40))
    write_curve(os.path.join(folder, "trip_0v60.txt"), *half_cell(0.60))
    write_curve(os.path.join(folder, "trip_0v55.txt"), *half_cell(0.55))
    vin, vout = half_cell(0.60)
    write_curve(os.path.join(folder, "garbled.txt"), vin, vout, garble=True)
    write_curve(os.path.join(folder, "rising.txt"), vin, VDD - vout)
    write_curve(os.path.join(folder, "stuck_high.txt"), vin, np.clip(VDD - 0.05 * vin, 0, VDD))

    # sweeps that stop at 0.70 V or start at 0.10 V
    write_curve(os.path.join(folder, "short_sweep.txt"), vin[vin <= 0.7 + 1e-9], vout[vin <= 0.7 + 1e-9])
    write_curve(os.path.join(folder, "late_start.txt"), vin[vin >= 0.1 - 1e-9], vout[vin >= 0.1 - 1e-9])

    # a strongly asymmetric cell
    vin, a, b = asymmetric_cell()
    write_curve(os.path.join(folder, "asymmetric_a.txt"), vin, a)
    write_curve(os.path.join(folder, "asymmetric_b.txt"), vin, b)
    write_binary(os.path.join(folder, "binary.txt"), os.path.join(folder, "trip_0v60.txt"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else HERE)
