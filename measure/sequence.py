"""Access sequences of the whole-macro benches.

The stimulus files in benches/stim/ are written from these lists by
scripts/make_stimulus.py, and the post scripts judge the waveforms
against the same lists.
"""

from dataclasses import dataclass

PERIOD_NS = 10.0
FIRST_EDGE_NS = 5.0          # CLK rises at 5, 15, 25 ns ...
EDGE_NS = 0.1                # bench rise and fall time
LAUNCH_NS = 0.2              # inputs change this long after each rising edge
SAMPLE_NS = 9.0              # Q is judged this long after its read edge
WORDS = 16
BITS = 16
CHECKER = 0xAAAA


@dataclass(frozen=True)
class Access:
    """One clock cycle: op is 'write', 'read' or 'idle'."""
    op: str
    address: int = 0
    data: int = 0
    tag: str = ""


def checkerboard(word, inverse=False):
    """Checkerboard word: bits alternate along the word and from word to word."""
    value = CHECKER if word % 2 == 0 else CHECKER ^ 0xFFFF
    return value ^ 0xFFFF if inverse else value


def edge_ns(cycle):
    """Rising edge of a cycle, by its index."""
    return FIRST_EDGE_NS + cycle * PERIOD_NS


# Pattern bench: power-down, wake, checkerboard, inverse, all-column write and read
PATTERN_PD_RELEASE_NS = 10.3      # just after CLK falls at 10 ns
PATTERN_WAKE = 0


def pattern_accesses():
    cycles = [Access("idle"), Access("idle"), Access("idle")]
    for inverse in (False, True):
        phase = "inverse" if inverse else "checker"
        for word in range(WORDS):
            cycles.append(Access("write", word, checkerboard(word, inverse), phase))
        for word in range(WORDS):
            cycles.append(Access("read", word, checkerboard(word, inverse), phase))
    cycles.append(Access("write", 3, 0xFFFF, "all_columns"))
    cycles.append(Access("read", 3, 0xFFFF, "all_columns"))
    cycles.append(Access("read", 3, 0xFFFF, "repeat"))
    cycles.append(Access("read", 3, 0xFFFF, "repeat"))
    cycles.append(Access("idle"))
    return cycles


def pattern_stop_ns():
    return edge_ns(len(pattern_accesses()))


# Wake bench: start in power-down with the data preset, read all words after each wake
WAKE_PD_NS = 1000.0
WAKE_SETTINGS = 0
ENTRY_OFFSET_NS = 5.3         # power-down entry, after the last access has ended
RELEASE_OFFSETS_NS = (5.3, 9.0)  # after a falling edge; 1 ns before a rising edge
CLOCK_STOP_AFTER_NS = 20.0
CLOCK_RUN_BEFORE_NS = 250.0


def wake_data(word):
    """Words kept through power-down; the first is all ones."""
    return 0xFFFF if word == 0 else checkerboard(word)


def wake_plan():
    """Cycles of the wake bench and its power-down windows, (entry, release) in ns.

    The bench starts in power-down, with the words of wake_data preset on
    the cells, so the first window opens at 0. The first release comes
    0.3 ns after a falling edge, the second 1 ns before a rising edge.
    READY rises on the first rising edge after each release (WAKE = 0),
    HOLD clears at the falling edge after that, and the reads start on the
    following rising edge.
    """
    cycles = []
    windows = []
    entry = 0.0
    for number, offset in enumerate(RELEASE_OFFSETS_NS):
        release_cycle = len(cycles) + int(round(WAKE_PD_NS / PERIOD_NS))
        release = edge_ns(release_cycle) + offset
        windows.append((entry, release))
        while len(cycles) <= release_cycle:
            cycles.append(Access("idle", tag="power_down"))
        cycles.append(Access("idle", tag="ready"))
        for word in range(WORDS):
            cycles.append(Access("read", word, wake_data(word), f"wake{number + 1}"))
        entry = edge_ns(len(cycles)) + ENTRY_OFFSET_NS
    cycles.append(Access("idle"))
    return cycles, windows


def wake_clock_stops():
    """Stretches in which the wake bench holds CLK low, (first, last) edge in ns.

    The host may stop the clock in power-down. Each window stops it from
    the first falling edge CLOCK_STOP_AFTER_NS after entry until
    CLOCK_RUN_BEFORE_NS before release, so that the supply current is
    still averaged with a running clock and no clock edge holds the
    simulator's step down in between.
    """
    _, windows = wake_plan()
    stops = []
    for entry, release in windows:
        first = entry + CLOCK_STOP_AFTER_NS
        last = release - CLOCK_RUN_BEFORE_NS
        if last > first:
            stops.append((first, last))
    return stops


def wake_stop_ns():
    cycles, _ = wake_plan()
    return edge_ns(len(cycles))


# Active bench: reads and writes alternating at 100 MHz
ACTIVE_PAIRS = 8
ACTIVE_SKIP = 2              # cycles at the start of the busy stretch left out of the average


def active_accesses():
    cycles = [Access("idle"), Access("idle"), Access("idle")]
    for pair in range(ACTIVE_PAIRS + ACTIVE_SKIP // 2):
        word = (5 * pair) % WORDS
        cycles.append(Access("write", word, checkerboard(pair, pair % 2 == 1), "busy"))
        cycles.append(Access("read", word, checkerboard(pair, pair % 2 == 1), "busy"))
    cycles.append(Access("idle"))
    return cycles


def active_window_ns():
    """Averaging window: whole cycles of the busy stretch after its first ACTIVE_SKIP."""
    cycles = active_accesses()
    busy = [index for index, step in enumerate(cycles) if step.tag == "busy"]
    first = busy[ACTIVE_SKIP]
    return edge_ns(first), edge_ns(busy[-1] + 1)
