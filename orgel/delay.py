"""Delay-line code sweep: steps, spans, insertion delay and CK duty cycle from the delay_line bench's waveform."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

CODES = 64
PERIOD = 3.333e-9
SETTLE = 4
MIN_CYCLES = 16
RANGES = ("fine", "wide")
WAVE = "delay_line.txt"


class MeasureError(Exception):
    pass


def load(path):
    """Time and the CK, PHI_S0, PHI_S1 and half-supply columns of a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != 8:
        raise MeasureError(f"{path}: expected 8 columns (4 vectors), found {data.shape[1]}")
    time = data[:, 0]
    if not np.all(np.diff(time) >= 0) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: time not monotonic or values not finite")
    return time, data[:, 1], data[:, 3], data[:, 5], data[:, 7]


def falling(time, wave, level):
    """Interpolated times where wave falls through level."""
    above = wave > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (v0 - level) / (v0 - v1) * (t1 - t0)


def rising(time, wave, level):
    """Interpolated times where wave rises through level."""
    below = wave < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def duty(time, clock, level, period, settle=SETTLE):
    """CK high time over period in percent, the mean over every whole cycle that starts after settle periods."""
    low, high = clock.min(), clock.max()
    if not (low < 0.2 * level and high > 1.8 * level):
        raise MeasureError(f"CK swings {low:.3g} to {high:.3g} V, not rail to rail about {level:.3g} V")
    rises = rising(time, clock, level)
    falls = falling(time, clock, level)
    rises = rises[rises > time[0] + settle * period]
    values = []
    for start, end in zip(rises[:-1], rises[1:]):
        if not 0.9 * period < end - start < 1.1 * period:
            raise MeasureError(f"CK cycle at {start:.4g} s lasts {end - start:.4g} s")
        inside = falls[(falls > start) & (falls < end)]
        if len(inside) != 1:
            raise MeasureError(f"CK cycle at {start:.4g} s falls {len(inside)} times")
        values.append((inside[0] - start) / (end - start))
    if len(values) < MIN_CYCLES:
        raise MeasureError(f"{len(values)} steady CK cycles, expected at least {MIN_CYCLES}")
    return 100 * float(np.mean(values))


def delays(time, clock, phase, level, period):
    """Delay of every PHI_S falling edge from the CK falling edge before it."""
    clock_edges = falling(time, clock, level)
    phase_edges = falling(time, phase, level)
    if len(phase_edges) == 0:
        raise MeasureError("no PHI_S falling edge")
    result = []
    for edge in phase_edges:
        before = clock_edges[clock_edges < edge]
        if len(before) == 0:
            raise MeasureError(f"PHI_S falls at {edge:.4g} s before any CK falling edge")
        delay = edge - before[-1]
        if not 0 < delay < period:
            raise MeasureError(f"PHI_S fall at {edge:.4g} s is {delay:.4g} s after CK")
        result.append(delay)
    return np.array(result)


def figures(sweeps):
    """Worst-of-lines figures in ps from each range's per-line delays over codes 0 to 63."""
    table = {}
    for name in sorted(set(sweeps["fine"]) | set(sweeps["wide"])):
        rows = {}
        for kind in RANGES:
            values = np.asarray(sweeps[kind].get(name, ()), dtype=float)
            if values.shape != (CODES,):
                raise MeasureError(f"line {name}, {kind} range: {values.size} PHI_S edges, expected {CODES}")
            rows[kind] = values * 1e12
        fine, wide = rows["fine"], rows["wide"]
        fine_steps, wide_steps = np.diff(fine), np.diff(wide)
        table[name] = {
            "fine_min_step_ps": fine_steps.min(),
            "fine_max_step_ps": fine_steps.max(),
            "fine_span_ps": fine[-1] - fine[0],
            "wide_min_step_ps": wide_steps.min(),
            "wide_span_ps": wide[-1] - wide[0],
            "insertion_ps": wide[-1],
            "insertion_min_ps": fine[0],
        }
    if not table:
        raise MeasureError("no line")
    worst = {
        "wide_span_ps": min, "wide_min_step_ps": min, "fine_min_step_ps": min,
        "fine_max_step_ps": max, "fine_span_ps": min, "insertion_ps": max, "insertion_min_ps": min,
    }
    return {key: pick(row[key] for row in table.values()) for key, pick in worst.items()}


def waves(path):
    """Time, CK, PHI_S0 and PHI_S1 of a waveform file, with the half-supply level."""
    time, clock, phase0, phase1, half = load(path)
    level = float(np.median(half))
    if not 0.4 < level < 0.8:
        raise MeasureError(f"{path}: half-supply column reads {level:.4g} V")
    return time, clock, phase0, phase1, level


def sweep(time, clock, phase0, phase1, level, period=PERIOD):
    """Per-line delays of every PHI_S fall, in time order."""
    return {
        "0": delays(time, clock, phase0, level, period),
        "1": delays(time, clock, phase1, level, period),
    }


def split(lines):
    """Per-range delays from per-line delays: the fine range's codes 0 to 63, then the wide range's."""
    ranges = {kind: {} for kind in RANGES}
    for name, values in lines.items():
        if len(values) != len(RANGES) * CODES:
            raise MeasureError(f"line {name}: {len(values)} PHI_S edges, expected {len(RANGES) * CODES}")
        for index, kind in enumerate(RANGES):
            ranges[kind][name] = values[index * CODES:(index + 1) * CODES]
    return ranges


def measure(folder):
    time, clock, phase0, phase1, level = waves(Path(folder) / WAVE)
    result = figures(split(sweep(time, clock, phase0, phase1, level)))
    result["duty_pct"] = duty(time, clock, level, PERIOD)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder holding the bench's waveform file")
    args = parser.parse_args(argv)
    try:
        result = measure(args.folder)
    except MeasureError as error:
        print(f"delay_line: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
