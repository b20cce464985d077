"""Waveform files written by ngspice's wrdata."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    """A waveform that cannot be measured."""


def read_wrdata(path, required=()):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by lower-case vector name, with
    the scale under "time" (or the sweep name as written).
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file missing")
    try:
        header, rows = read_rows(path)
    except UnicodeDecodeError as error:
        raise MeasureError(f"{path}: not a text file ({error.reason} at byte {error.start})")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    names = [plain_name(name) for name in header]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names")
    waves = {name: data[:, index] for index, name in enumerate(names)}
    scale = waves[names[0]]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: the scale {names[0]} is not monotonic")
    missing = [name for name in required if plain_name(name) not in waves]
    if missing:
        raise MeasureError(f"{path}: columns missing: {', '.join(missing)}")
    return waves


def read_rows(path):
    """Header names and numeric rows of a wrdata file."""
    with open(path, encoding="utf-8") as handle:
        header = handle.readline().split()
        if not header:
            raise MeasureError(f"{path}: empty file")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}")
    return header, rows


def require_end(t, stop_s, tolerance_s=1e-12):
    """Fail a record that stops before the end of its bench's plan."""
    if t[-1] < stop_s - tolerance_s:
        raise MeasureError(f"the record stops at {t[-1] * 1e9:.3f} ns, before the end of the plan at {stop_s * 1e9:.3f} ns")


def plain_name(name):
    """Vector name without the v( ) that ngspice may write around a node."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def crossings(t, v, level, direction=0):
    """Times at which v crosses level (direction +1 rising, -1 falling, 0 both)."""
    above = v > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    for index in change:
        rising = above[index + 1]
        if direction > 0 and not rising:
            continue
        if direction < 0 and rising:
            continue
        v0, v1 = v[index], v[index + 1]
        t0, t1 = t[index], t[index + 1]
        times.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return np.array(times)


def value_at(t, v, at):
    """Linear interpolation of v at time at, which must lie inside the record."""
    if at < t[0] or at > t[-1]:
        raise MeasureError(f"time {at:.4g} s lies outside the record ({t[0]:.4g} to {t[-1]:.4g} s)")
    return float(np.interp(at, t, v))


def average(t, v, start, stop):
    """Time average of v between start and stop."""
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([value_at(t, v, start)], v[inside], [value_at(t, v, stop)]))
    return float(np.trapezoid(values, times) / (stop - start))


def report(figures):
    """Print figures as 'name = number' lines for signoff."""
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"figure {name} has no value")
        print(f"{name} = {value:.6g}")


def run_dir():
    """The run folder of the current signoff run."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def corner_vdd():
    """Supply of the current signoff corner, in volts."""
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {text}")
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"SIGNOFF_VDD is not a supply: {text}")
    return vdd


def main(measure):
    """Run measure(folder) and print its figures; exit non-zero on any error."""
    try:
        report(measure(run_dir()))
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
