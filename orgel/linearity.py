"""Whole-ADC linearity from an adc bench run: codes against an ideal quantizer at each sample's own instant."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LSB = 0.5 / 256
CODES = 256
SAMPLES = 32
FRAME_CYCLES = 12
# a word is read at the VALID fall in cycle 3 of the frame after its sample, 12.5 cycles less one
# insertion delay after the sampling instant, so this window holds exactly one PHI_S fall per channel
PAIRING_WINDOW_CYCLES = (11.0, 13.5)
GAIN_RANGE = (0.75, 1.25)
MAJOR_CARRIES = (64, 128, 192)


class RecordError(ValueError):
    """The bench record is missing, garbled or cannot be a working converter's."""


@dataclass
class Word:
    time: float
    channel: int
    code: int


@dataclass
class Record:
    vdd: float
    clock_falls: np.ndarray
    samples: dict
    words: list


def _bit(voltage, vdd, what):
    if voltage < 0.2 * vdd:
        return 0
    if voltage > 0.8 * vdd:
        return 1
    raise RecordError(f"{what} is {voltage:.3f} V, neither a 0 nor a 1 at VDD = {vdd} V")


def read_record(path):
    """Parse the edge file that benches/adc.sp writes."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    vdd = None
    clock_falls, samples, raw_words = [], {0: [], 1: []}, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            kind, values = fields[0], [float(field) for field in fields[1:]]
        except ValueError as error:
            raise RecordError(f"{path}:{number}: unparsed line {line!r}") from error
        if kind == "vdd" and len(values) == 1:
            vdd = values[0]
        elif kind == "ck_fall" and len(values) == 1:
            clock_falls.append(values[0])
        elif kind == "sample" and len(values) == 3 and values[0] in (0, 1):
            samples[int(values[0])].append((values[1], values[2]))
        elif kind == "word" and len(values) == 10:
            raw_words.append(values)
        else:
            raise RecordError(f"{path}:{number}: unparsed line {line!r}")
    if vdd is None or vdd <= 0:
        raise RecordError(f"{path}: no supply voltage line")
    words = []
    for values in raw_words:
        channel = _bit(values[1], vdd, "CHAN")
        bits = [_bit(value, vdd, f"D{7 - index}") for index, value in enumerate(values[2:])]
        code = sum(bit << (7 - index) for index, bit in enumerate(bits))
        words.append(Word(values[0], channel, code))
    return Record(vdd, np.array(sorted(clock_falls)),
                  {channel: np.array(sorted(pairs)).reshape(-1, 2) for channel, pairs in samples.items()}, words)


def ideal_code(voltage):
    """Ideal clipped 8-bit quantizer, offset binary, transitions at whole LSBs."""
    return np.clip(np.floor(np.asarray(voltage) / LSB) + CODES // 2, 0, CODES - 1)


def clock_period(clock_falls):
    if len(clock_falls) < 3:
        raise RecordError("fewer than three CK falling edges")
    steps = np.diff(clock_falls)
    period = float(np.median(steps))
    if period <= 0 or np.any(np.abs(steps - period) > 0.05 * period):
        raise RecordError("CK falling edges are not periodic")
    return period


def pair_words(record, period, count=SAMPLES):
    """Each of the first `count` words with the PHI_S fall of its own channel that sampled it."""
    if not record.words:
        raise RecordError("no VALID word in the record")
    if record.words[0].channel != 0:
        raise RecordError("the first word after reset is not channel 0")
    if len(record.words) < count:
        raise RecordError(f"{len(record.words)} words, {count} needed")
    low, high = (cycles * period for cycles in PAIRING_WINDOW_CYCLES)
    paired = []
    for index, word in enumerate(record.words[:count]):
        if word.channel != index % 2:
            raise RecordError(f"word {index} is channel {word.channel}; the channels must alternate")
        instants = record.samples[word.channel]
        window = (instants[:, 0] > word.time - high) & (instants[:, 0] < word.time - low) if len(instants) else []
        if np.count_nonzero(window) != 1:
            raise RecordError(f"word {index} at {word.time * 1e9:.3f} ns has no single sampling instant")
        instant, voltage = instants[np.flatnonzero(window)[0]]
        paired.append((word, instant, voltage))
    return paired


@dataclass
class Result:
    max_error_lsb: float
    gain: float
    offset_lsb: float
    errors: np.ndarray
    ideal: np.ndarray
    codes: np.ndarray
    channels: np.ndarray
    instants: np.ndarray
    voltages: np.ndarray
    insertion_ps: dict
    spacing_error_ps: float
    carries: dict


def best_fit(ideal, codes):
    """Least-squares gain and offset of codes against ideal codes, fitted where neither is at a rail."""
    inside = (ideal > 0) & (ideal < CODES - 1) & (codes > 0) & (codes < CODES - 1)
    if np.count_nonzero(inside) < 4 or np.ptp(ideal[inside]) < 8:
        raise RecordError("too few unclipped samples to fit gain and offset")
    gain, offset = np.polyfit(ideal[inside], codes[inside], 1)
    if gain <= 0:
        raise RecordError(f"fitted gain {gain:.3f} is negative: a swapped sign, a garbled record")
    if not GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
        raise RecordError(f"fitted gain {gain:.3f} is outside {GAIN_RANGE}: a garbled record")
    return float(gain), float(offset)


def carry_crossings(codes, carries=MAJOR_CARRIES):
    """For each carry, the consecutive words (index, code before, code after) that lie on either side of it."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or len(codes) < 2:
        raise RecordError("fewer than two words to look for carries")
    crossings = {}
    for carry in carries:
        below = codes < carry
        crossings[carry] = [(int(index), int(codes[index]), int(codes[index + 1]))
                            for index in np.flatnonzero(below[:-1] != below[1:])]
    return crossings


def analyse(record, count=SAMPLES):
    period = clock_period(record.clock_falls)
    paired = pair_words(record, period, count)
    codes = np.array([word.code for word, _, _ in paired], dtype=float)
    channels = np.array([word.channel for word, _, _ in paired])
    instants = np.array([instant for _, instant, _ in paired])
    voltages = np.array([voltage for _, _, voltage in paired])
    ideal = ideal_code(voltages)
    gain, offset = best_fit(ideal, codes)
    predicted = np.clip(gain * ideal + offset, 0, CODES - 1)
    errors = codes - predicted

    insertion = {}
    for channel in (0, 1):
        delays = []
        for instant in instants[channels == channel]:
            earlier = record.clock_falls[record.clock_falls < instant]
            if not len(earlier):
                raise RecordError(f"no CK falling edge before the sample at {instant * 1e9:.3f} ns")
            delays.append(instant - earlier[-1])
        insertion[channel] = float(np.mean(delays)) * 1e12
    spacing = np.diff(instants) - (FRAME_CYCLES // 2) * period
    return Result(float(np.max(np.abs(errors))), gain, offset - (CODES // 2) * (1 - gain), errors, ideal, codes,
                  channels, instants, voltages, insertion, float(np.max(np.abs(spacing))) * 1e12,
                  carry_crossings(codes))


def report(result, out=sys.stdout):
    print("# sample channel instant_ns input_lsb ideal code error_lsb", file=out)
    for index in range(len(result.codes)):
        print(f"# {index:2d} {result.channels[index]} {result.instants[index] * 1e9:9.3f} "
              f"{result.voltages[index] / LSB:8.2f} {int(result.ideal[index]):3d} {int(result.codes[index]):3d} "
              f"{result.errors[index]:6.2f}", file=out)
    print(f"max_error_lsb = {result.max_error_lsb:.4f}", file=out)
    print(f"fit_gain = {result.gain:.5f}", file=out)
    print(f"fit_offset_lsb = {result.offset_lsb:.4f}", file=out)
    print(f"insertion0_ps = {result.insertion_ps[0]:.1f}", file=out)
    print(f"insertion1_ps = {result.insertion_ps[1]:.1f}", file=out)
    print(f"spacing_error_ps = {result.spacing_error_ps:.2f}", file=out)
    for carry, pairs in result.carries.items():
        steps = ", ".join(f"words {index} and {index + 1} ({before} to {after})" for index, before, after in pairs)
        print(f"# carry {carry}: {steps or 'not crossed'}", file=out)
    print(f"carries_crossed = {sum(1 for pairs in result.carries.values() if pairs)}", file=out)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", ".")) / "adc_edges.txt"
    try:
        report(analyse(read_record(path)))
    except RecordError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
