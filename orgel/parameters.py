"""Transistor runs behind the Python model: one corner (nominal) or one mismatch draw, as the model's JSON file."""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from orgel import corner as corners

ROOT = corners.ROOT
EXTRACTED = ROOT / "build" / "extracted" / "delay_pair_merged.spice"
LEAF_CELLS = ("clock_receiver", "delay_pair", "delay_line", "clock_driver", "sampler_cdac", "comparator")

PERIOD = 3.333e-9
START = 0.2e-9
LSB = 0.5 / 256
CODES = 64
RANGES = ("fine", "wide")

# model_channel: the second sample's input, the first CK fall, the fixed moves and the clear at r0
CHANNEL_LEVEL = 16.0
CHANNEL_FIRST = 2.4e-9
DECISIONS = 5
CHANNEL_MOVES = tuple(CHANNEL_FIRST + 4.5 * PERIOD + 0.3e-9 + 1.5e-9 * count for count in range(1, 6))
CHANNEL_SECOND = CHANNEL_MOVES[-1] + 3.6e-9

# A reading counts as settled when the top plates move by less than this in its last 150 ps. Some
# slow_cold draws still creep by 0.020 to 0.024 LSB there, which is 0.15 % of the 16 LSB gain sample.
SETTLED_LSB = 0.05

# model_clock: line 1 codes in measuring order, the cycle that measures each, and the shift of the fine range
CLOCK_CODES = (32, 40, 0, 1, 3, 7, 15, 31, 63)
CLOCK_CYCLES = (2, 3, 5, 6, 7, 8, 9, 10, 11)
CLOCK_SHIFT = 12

# The logic captures CMP up to this long before CK rises. The flow times CMP0 and CMP1 as arriving
# 1.2 ns after CK falls at a 47 % low phase, and its setup slack row holds that at the slow corner,
# so 0.47 T - 1.2 ns is the margin that the routed logic is held to at every corner.
CAPTURE_MARGIN_NS = 0.47 * 3.333 - 1.2


class ParameterError(Exception):
    pass


# decks

def substitute(text, params):
    """The deck text with each named .param line given a new value."""
    for name, value in params.items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=.*$", re.M | re.I)
        if not pattern.search(text):
            raise ParameterError(f"deck has no .param {name}")
        text = pattern.sub(f".param {name}={value}", text)
    return text


def compose(deck, setting, params):
    """Title, corner header, cells and deck body, from signoff's files or from the project's."""
    text = substitute((ROOT / "benches" / deck).read_text(), params)
    title, _, body = text.partition("\n")
    if setting["signoff"]:
        leaf = re.compile(r"^\.include\s+\$ROOT/spice/(" + "|".join(LEAF_CELLS) + r")\.sp\s*$", re.I)
        body = "\n".join(line for line in body.splitlines() if not leaf.match(line))
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        return f"{title}\n{header}\n{cells}\n{corners.inline(body)}\n"
    if not EXTRACTED.is_file():
        raise ParameterError(f"{EXTRACTED.relative_to(ROOT)} is missing; run make extracted")
    netlists = {"delay_pair": EXTRACTED, **setting.get("netlists", {})}
    return f"{title}\n{corners.header(setting['corner'], setting['seed'])}{corners.inline(body, netlists)}\n"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(deck, setting, params=None):
    """Run one deck in its own folder; the log text and the folder."""
    name = Path(deck).stem
    folder = setting["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(corners.spiceinit())
    (folder / "run.sp").write_text(compose(deck, setting, params or {}))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    before = cpu_seconds()
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    setting["cpu"][name] = cpu_seconds() - before
    text = (folder / "run.log").read_text(errors="replace")
    problems = [line.strip() for line in text.splitlines() if re.match(r"\s*(Error|error:)", line)]
    problems += [line.strip() for line in text.splitlines() if "Timestep too small" in line]
    if result.returncode != 0 or problems:
        shown = "; ".join(problems[:3]) or "".join(text.strip().splitlines()[-1:])
        raise ParameterError(f"{name}: ngspice exit {result.returncode} ({shown}), see {folder / 'run.log'}")
    return text, folder


def printed(text, name):
    """The value of a 'name = value' line, which must be there once."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)", text, re.M)
    if len(found) != 1:
        raise ParameterError(f"{len(found)} lines '{name} = ...' in the log, expected one")
    value = float(found[0])
    if not math.isfinite(value):
        raise ParameterError(f"{name} reads {found[0]}")
    return value


def load(path, columns):
    """Time and the named columns of a wrdata file, every vector on its own time column."""
    if not path.is_file():
        raise ParameterError(f"{path}: no waveform file")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns) or data.shape[0] < 2:
        raise ParameterError(f"{path}: {data.shape[1]} columns, expected {2 * len(columns)}")
    if not np.all(np.isfinite(data)) or not np.all(np.diff(data[:, 0]) >= 0):
        raise ParameterError(f"{path}: values not finite or time not monotonic")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(columns)}


def crossings(time, wave, level, direction):
    """Interpolated times where wave crosses level, rising (+1), falling (-1) or either (0)."""
    above = wave > level
    change = above[1:] != above[:-1]
    if direction > 0:
        change &= above[1:]
    elif direction < 0:
        change &= ~above[1:]
    index = np.nonzero(change)[0]
    v0, v1 = wave[index], wave[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def first(edges, after, before, what):
    inside = edges[(edges > after) & (edges < before)]
    if len(inside) == 0:
        raise ParameterError(f"no {what} between {after * 1e9:.3f} and {before * 1e9:.3f} ns")
    return inside[0]


def clock_falls(time, clock, level, cycles):
    """The falling CK edge in the middle of each given cycle.

    The receiver with the routed clock root on CK falls up to 0.6 ns after the bench clock at
    slow_cold (model_mc, seed 9), so the edge is looked for until 1.2 ns after it.
    """
    edges = crossings(time, clock, level, -1)
    result = []
    for cycle in cycles:
        expected = START + (cycle + 0.5) * PERIOD
        result.append(first(edges, expected - 0.4e-9, expected + 1.2e-9, f"CK fall of cycle {cycle}"))
    return result


def line_delays(time, waves, level, cycles, output):
    """CK falling to the line output falling, in ps, at each given cycle."""
    falls = crossings(time, waves[output], level, -1)
    return [1e12 * (first(falls, edge, edge + PERIOD / 2, f"{output} fall after CK at {edge * 1e9:.3f} ns") - edge)
            for edge in clock_falls(time, waves["ck"], level, cycles)]


# corner mode: lines

def lines_corner(setting):
    text, folder = simulate("model_lines.sp", setting)
    level = printed(text, "half_v")
    time, waves = load(folder / "model_lines.txt", ("ck", "out0", "out1", "half"))
    cycles = {"fine": [2 + code for code in range(CODES)],
              "wide": [67 + 3 * (code // 2) + code % 2 for code in range(CODES)]}
    lines = {}
    for line in "01":
        lines[line] = {}
        for kind in RANGES:
            delays = line_delays(time, waves, level, cycles[kind], "out" + line)
            lines[line][kind] = {"codes": list(range(CODES)), "delay_ps": delays}
    skew = {kind: lines["1"][kind]["delay_ps"][32] - lines["0"][kind]["delay_ps"][32] for kind in RANGES}
    return lines, skew


# draw mode: clock path

def clock_draw(setting, ranges):
    fine = "fine" in ranges
    text, folder = simulate("model_clock.sp", setting, {"fine": int(fine)})
    level = printed(text, "half_v")
    time, waves = load(folder / "model_clock.txt", ("ck", "out0", "out1", "phis0", "phis1"))
    lines = {"0": {}, "1": {}}
    skew = {}
    for kind in RANGES:
        if kind not in ranges:
            continue
        offset = 0 if kind == "wide" else CLOCK_SHIFT
        cycles = [offset + cycle for cycle in CLOCK_CYCLES]
        delays1 = line_delays(time, waves, level, cycles, "out1")
        delays0 = line_delays(time, waves, level, cycles[:1], "out0")
        order = np.argsort(CLOCK_CODES)
        lines["1"][kind] = {"codes": [CLOCK_CODES[i] for i in order], "delay_ps": [delays1[i] for i in order]}
        lines["0"][kind] = {"codes": [32], "delay_ps": delays0}
        edge = clock_falls(time, waves["ck"], level, cycles[:1])[0]
        phases = [first(crossings(time, waves[name], level, -1), edge, edge + PERIOD, f"{name} fall")
                  for name in ("phis0", "phis1")]
        skew[kind] = 1e12 * (phases[1] - phases[0])
    jitter = [jitter_from(text, "model_clock", channel) for channel in (0, 1)]
    return lines, skew, jitter, low_phase(time, waves["ck"], level)


def low_phase(time, clock, level):
    """CK's mean low phase over the steady cycles 2 to 10."""
    falls = clock_falls(time, clock, level, range(2, 11))
    rises = crossings(time, clock, level, 1)
    return float(np.mean([first(rises, fall, fall + PERIOD, "CK rise") - fall for fall in falls]))


# channels

CHANNEL_COLUMNS = ("half", "ck", "cmp", "topp", "topn", "phis", "phib", "cmpck", "di1", "di2", "set", "rst")


def convert(path):
    """A channel's threshold near zero input, gain, DAC moves and trim step."""
    time, waves = load(path, CHANNEL_COLUMNS)
    half = float(np.median(waves["half"]))
    supply = 2 * half
    top = waves["topn"] - waves["topp"]

    def at(wave, when):
        return float(np.interp(when, time, wave))

    # top plates before each decision and move, and after sample 2
    readings = [CHANNEL_FIRST + k * PERIOD - 30e-12 for k in range(DECISIONS)]
    readings += [moment - 30e-12 for moment in CHANNEL_MOVES] + [CHANNEL_SECOND]
    held = [at(top, moment) for moment in readings]
    second = held.pop()

    # gain: the same idle DAC with zero input and with CHANNEL_LEVEL
    gain = (second - held[0]) / CHANNEL_LEVEL
    if not 0.3 * LSB < gain < 1.2 * LSB:
        raise ParameterError(f"{path.name}: top-plate gain {gain / LSB:.3f}")
    for index, moment in enumerate(readings):
        drift = abs(at(top, moment) - at(top, moment - 150e-12)) / gain
        if drift > SETTLED_LSB:
            raise ParameterError(f"{path.name}: top plates still moved {drift:.3f} LSB before reading {index + 1}")

    # steps: bits 2 to 0 and one trim code as decisions 1 to 4 chose, the trim on to 15 codes in the
    # direction decision 4 chose, then DN5, UP6, DN4 and DN3
    ones = [at(waves["cmp"], CHANNEL_FIRST + (k + 0.5) * PERIOD + 60e-12) > half for k in range(DECISIONS)]
    moves = np.diff(held)
    directions = [-1 if ones[min(k, DECISIONS - 2)] else 1 for k in range(DECISIONS)] + [1, -1, 1, 1]
    for index, (step, direction) in enumerate(zip(moves, directions)):
        if np.sign(step) != direction:
            raise ParameterError(f"{path.name}: top-plate step {index + 1} went the wrong way")
    steps = np.abs(moves) / gain
    weights = [float(steps[index]) for index in (6, 5, 7, 8, 0, 1, 2)]
    trim_step = float(abs(held[5] - held[3]) / 15 / gain)

    # threshold: the split of the decisions that misorders the fewest
    points = sorted(zip(held[:DECISIONS], ones))
    best = None
    for index in range(len(points) + 1):
        errors = sum(one for _, one in points[:index]) + sum(not one for _, one in points[index:])
        if best is None or errors < best[0]:
            best = (errors, index)
    errors, index = best
    if index == 0 or index == len(points):
        raise ParameterError(f"{path.name}: every decision fell on one side, threshold beyond 7 LSB")
    if errors > 1:
        raise ParameterError(f"{path.name}: {errors} decisions disagree with any threshold")
    threshold = (points[index - 1][0] + points[index][0]) / 2
    offset = float((threshold - held[0]) / gain)
    bracket = float((points[index][0] - points[index - 1][0]) / gain)

    # decision times: CK falling to SET or RST rising, the latch's own decision, which every
    # decision makes, and the SR latch's delay to CMP from the decisions that flipped CMP
    falls = crossings(time, waves["ck"], half, -1)
    flips = crossings(time, waves["cmp"], half, 0)
    fired = crossings(time, np.maximum(waves["set"], waves["rst"]), half, 1)
    decisions, latch = [], []
    for k in range(DECISIONS):
        moment = CHANNEL_FIRST + k * PERIOD
        fall = first(falls, moment - 0.2e-9, moment + 0.3e-9, f"CK fall of decision {k + 1}")
        resolved = first(fired, fall, fall + PERIOD / 2, f"SET or RST of decision {k + 1}")
        decisions.append((float(abs(held[k] - threshold) / gain), float(resolved - fall)))
        inside = flips[(flips > resolved) & (flips < fall + PERIOD / 2)]
        if len(inside):
            latch.append(float(inside[0] - resolved))

    # integration time of the first stage for the decision nearest threshold: comparator clock
    # rising to the mean of DI1 and DI2 at 0.4 of the supply
    nearest = min(range(DECISIONS), key=lambda k: abs(held[k] - threshold))
    edge = CHANNEL_FIRST + nearest * PERIOD
    rise = first(crossings(time, waves["cmpck"], half, 1), edge - 0.1e-9, edge + PERIOD / 2, "CMPCK rise")
    middle = (waves["di1"] + waves["di2"]) / 2
    reached = first(crossings(time, middle, 0.4 * supply, 1), rise, rise + PERIOD / 2, "DI at 0.4 VDD")
    return {
        "gain": gain, "offset_lsb": offset, "bracket_lsb": bracket, "weights_lsb": weights,
        "trim_step_lsb": trim_step, "integration_s": reached - rise, "decisions": decisions,
        "latch_s": latch,
    }


def channels_run(setting, count):
    text, folder = simulate("model_channel.sp", setting, {"channels": count})
    return [convert(folder / f"model_channel{index}.txt") for index in range(count)]


def noise_run(setting, count):
    """Each channel's tracking time constant, kT/C voltage and comparator density, from its own devices."""
    text, _ = simulate("model_noise.sp", setting, {"channels": count})
    figures = []
    for channel in range(count):
        tau = printed(text, f"tau{channel}_s")
        if not 10e-12 < tau < 500e-12:
            raise ParameterError(f"channel {channel}: tracking time constant {tau * 1e12:.1f} ps")
        figures.append({"tau_s": tau, "ktc_v": printed(text, f"ktc{channel}_v"),
                        "density_v2hz": printed(text, f"comparator{channel}_density_v2hz")})
    return figures


def jitter_run(setting):
    text, _ = simulate("model_jitter.sp", setting)
    return jitter_from(text, "model_jitter", 0), printed(text, "ck_low_s")


RECEIVER_STAGES = 5
CHANNEL_STAGES = 9


def jitter_from(text, name, channel):
    """Root sum of the stages' noise over slew along one channel's sampling edge, in ps.

    The receiver's stages serve both channels, so their lines say 'both'.
    """
    total = 0.0
    rows = re.findall(rf"^stage (both|{channel}) (\d+) = (\S+) (\S+) (\S+)", text, re.M)
    stages = sorted((where, int(stage)) for where, stage, *_ in rows)
    expected = sorted([("both", stage) for stage in range(RECEIVER_STAGES)] +
                      [(str(channel), RECEIVER_STAGES + stage) for stage in range(CHANNEL_STAGES)])
    if stages != expected:
        raise ParameterError(f"{name}: {len(rows)} stage lines for channel {channel}, expected "
                             f"{RECEIVER_STAGES + CHANNEL_STAGES}")
    for where, stage, sigma, slew, found in rows:
        sigma, slew = float(sigma), float(slew)
        if float(found) != 1 or not math.isfinite(sigma) or not abs(slew) > 1e8:
            raise ParameterError(f"{name} stage {where} {stage}: edge not found or no noise ({sigma}, {slew})")
        total += (sigma / slew) ** 2
    return 1e12 * math.sqrt(total)


FIT_SIZES = (0.05, 0.2, 0.5, 2.0)
DECISION_FIT_LSB = 8.0


def decision_curve(conversions):
    """t = t0 - tau ln|x| fitted to every decision of the conversions, at the sizes the model reads.

    A decision's time is CK falling to SET or RST rising plus the SR latch's delay to CMP, the
    median over the decisions that flipped CMP. Only decisions within 8 LSB of threshold enter,
    where the latch regenerates from a small imbalance. The conversions fire the comparator every
    cycle, as the converter does, so no single decision from an operating point is needed.
    """
    latch = [delay for conversion in conversions for delay in conversion["latch_s"]]
    if not latch:
        raise ParameterError("no decision flipped CMP, so the SR latch's delay is unknown")
    delay = float(np.median(latch))
    points = [(x, t + delay) for conversion in conversions for x, t in conversion["decisions"] if x <= DECISION_FIT_LSB]
    inputs = np.array([x for x, _ in points])
    if len(points) < 3 or inputs.max() < 2 * inputs.min():
        raise ParameterError(f"{len(points)} decisions within {DECISION_FIT_LSB:g} LSB do not span a factor of 2")
    times = np.array([t for _, t in points]) * 1e9
    slope, intercept = np.polyfit(np.log(inputs), times, 1)
    if not slope < 0:
        raise ParameterError(f"decision times do not fall as the input grows (slope {slope:.4f} ns)")
    return {"input_lsb": list(FIT_SIZES),
            "time_ns": [float(intercept + slope * math.log(size)) for size in FIT_SIZES],
            "measured": [[float(x), float(t)] for x, t in zip(inputs, times)],
            "latch_ns": delay * 1e9}


def channel_figures(conversion, noise, jitter):
    """The interface's channel entry; noise adds kT/C and the comparator's first stage."""
    comparator = math.sqrt(noise["density_v2hz"] / (2 * conversion["integration_s"])) / conversion["gain"]
    return {
        "offset_lsb": conversion["offset_lsb"],
        "weights_lsb": conversion["weights_lsb"],
        "trim_step_lsb": conversion["trim_step_lsb"],
        "tau_ps": noise["tau_s"] * 1e12,
        "noise_lsb": math.hypot(noise["ktc_v"] / LSB, comparator),
        "jitter_ps": jitter,
    }


def capture_ns(low_s):
    """CK falling to the logic's capture, from this corner's or draw's own CK low phase."""
    if not 0.4 * PERIOD < low_s < 0.6 * PERIOD:
        raise ParameterError(f"CK low phase {low_s * 1e9:.3f} ns is outside 40 to 60 % of the period")
    return low_s * 1e9 - CAPTURE_MARGIN_NS


# modes

def corner_mode(setting):
    lines, skew = lines_corner(setting)
    noise = noise_run(setting, 1)[0]
    conversion = channels_run(setting, 1)[0]
    jitter, low = jitter_run(setting)
    channel = channel_figures(conversion, noise, jitter)
    return {
        "lines": lines,
        "skew_ps": skew,
        "channels": [channel, dict(channel)],
        "decision": decision_curve([conversion]),
        "ck_low_s": low,
        "notes": [
            "nominal: both channels and both clock drivers are the same schematic, so channel 0 was "
            "measured and copied to channel 1, and skew_ps is the line skew at code 32",
            f"the offset comes from a conversion of zero input, within +-{conversion['bracket_lsb'] / 2:.2f} LSB",
            "the decision curve is fitted to every decision of the conversion: the latch's own time plus "
            "the SR latch's delay to CMP from the decisions that flipped it",
        ],
    }


def draw_mode(setting, ranges):
    lines, skew, jitter, low = clock_draw(setting, ranges)
    noise = noise_run(setting, 2)
    conversions = channels_run(setting, 2)
    return {
        "lines": lines,
        "skew_ps": skew,
        "channels": [channel_figures(*figures) for figures in zip(conversions, noise, jitter)],
        "decision": decision_curve(conversions),
        "ck_low_s": low,
        "notes": [
            "offsets come from a conversion of zero input with bits 2 to 0 and the trim searching, "
            "each within half its bracket: "
            + ", ".join(f"{c['offset_lsb']:.2f} +- {c['bracket_lsb'] / 2:.2f} LSB" for c in conversions),
            "weights and trim steps are top-plate steps over the top plates' response to a 16 LSB input",
            "the decision curve is fitted to every decision of both conversions: the latch's own time plus "
            "the SR latch's delay to CMP from the decisions that flipped it",
            "each channel's tau_ps and noise_lsb come from .ac and .noise of its own sampler and comparator "
            "instances at this seed, and its jitter_ps from .noise along its own line and clock driver "
            "after the shared receiver",
        ],
    }


def check(result):
    """Every number finite, the lists of the lengths the model reads."""
    def walk(value, where):
        if isinstance(value, dict):
            for key, item in value.items():
                walk(item, f"{where}.{key}")
        elif isinstance(value, list):
            for index, item in enumerate(value):
                walk(item, f"{where}[{index}]")
        elif isinstance(value, float) and not math.isfinite(value):
            raise ParameterError(f"{where} is {value}")
    walk(result, "parameters")
    for line, ranges in result["lines"].items():
        for kind, table in ranges.items():
            if len(table["codes"]) != len(table["delay_ps"]) or not table["codes"]:
                raise ParameterError(f"line {line} {kind}: codes and delays differ in length")
    for channel in result["channels"]:
        if len(channel["weights_lsb"]) != 7:
            raise ParameterError("a channel has not seven weights")
        if not channel["jitter_ps"] >= 0 or not channel["tau_ps"] > 0:
            raise ParameterError("a channel has no jitter or no tracking time constant")
    if len(result["decision"]["input_lsb"]) != len(result["decision"]["time_ns"]):
        raise ParameterError("decision curve lengths differ")


def settings(arguments):
    signoff = bool(os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"))
    if signoff:
        name = os.environ.get("SIGNOFF_CORNER", "")
        seed_text = os.environ.get("SIGNOFF_SEED", "")
        seed = int(seed_text) if seed_text.strip() else None
        default = Path(os.environ.get("SIGNOFF_DIR", ".")) / "parameters"
    else:
        name = arguments.corner
        seed = arguments.seed
        suffix = "" if seed is None else f"_seed{seed}"
        default = ROOT / "build" / "parameters" / f"{arguments.mode}_{name}{suffix}"
    table = corners.corners()
    if name not in table:
        raise ParameterError(f"unknown corner {name!r}")
    if arguments.mode == "corner" and seed is not None:
        raise ParameterError("corner mode is nominal and takes no seed")
    if arguments.mode == "draw" and seed is None:
        raise ParameterError("draw mode needs a seed")
    folder = Path(arguments.folder) if arguments.folder else Path(default)
    folder.mkdir(parents=True, exist_ok=True)
    netlists = {}
    for entry in arguments.netlist:
        cell, _, path = entry.partition("=")
        if not cell or not path or not Path(path).is_file():
            raise ParameterError(f"--netlist takes CELL=PATH of an existing file, not {entry!r}")
        if signoff:
            raise ParameterError("--netlist is for runs outside signoff, whose netlist is signoff's own")
        netlists[cell] = Path(path).resolve()
    return {"signoff": signoff, "corner": name, "seed": seed, "process": table[name]["process"],
            "folder": folder.resolve(), "cpu": {}, "netlists": netlists}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=("corner", "draw"))
    parser.add_argument("--out", required=True, help="JSON file to write")
    parser.add_argument("--corner", default="slow_cold", help="corner of a plain run")
    parser.add_argument("--seed", type=int, help="mismatch seed of a plain run")
    parser.add_argument("--folder", help="run folder, default build/parameters/MODE_CORNER[_seedN]")
    parser.add_argument("--ranges", default="wide", help="draw mode: wide, fine or wide,fine")
    parser.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH",
                        help="outside signoff, simulate CELL from PATH in place of spice/CELL.sp")
    arguments = parser.parse_args(argv)
    try:
        setting = settings(arguments)
        ranges = [kind.strip() for kind in arguments.ranges.split(",") if kind.strip()]
        if not ranges or any(kind not in RANGES for kind in ranges):
            raise ParameterError(f"--ranges takes wide, fine or both, not {arguments.ranges!r}")
        if arguments.mode == "corner":
            measured = corner_mode(setting)
        else:
            measured = draw_mode(setting, ranges)
        result = {
            "generator": "orgel.parameters",
            "corner": setting["corner"],
            "seed": setting["seed"],
            "netlist": "extracted delay_pair, schematic blocks",
            "lines": measured["lines"],
            "skew_ps": measured["skew_ps"],
            "channels": measured["channels"],
            "decision": measured["decision"],
            "ck_low_ns": measured["ck_low_s"] * 1e9,
            "capture_ns": capture_ns(measured["ck_low_s"]),
            "estimates": ["channels.jitter_ps", "channels.noise_lsb"],
            "notes": measured["notes"],
            "cpu_s": {name: round(seconds, 2) for name, seconds in setting["cpu"].items()},
        }
        check(result)
    except ParameterError as error:
        print(f"parameters: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(json.dumps(result, indent=1) + "\n")
    print(f"parameters: {arguments.mode} at {setting['corner']} written to {arguments.out}, "
          f"{sum(setting['cpu'].values()):.1f} s of ngspice CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
