"""Offset trim search and skew calibration, run on the model of orgel.model."""

import math
from dataclasses import dataclass

import numpy as np

from orgel.model import BLOCK, CODES, FS, TRIM_CODES

MID_SCALE = 127.5
TOP_CODE = 255
BLOCKS = 30
LOOP_GAIN = 0.35
MIN_POWER_LSB2 = 1.0


class CalibrationError(ValueError):
    """The calibration refuses its input and sets no code."""


# checks

def check_frequency(frequency, fs=FS):
    """The input frequency, refused at fs/2 and outside (0, fs/2)."""
    if isinstance(frequency, bool) or not isinstance(frequency, (int, float, np.floating)) \
            or not math.isfinite(frequency):
        raise CalibrationError(f"input frequency {frequency!r} is not a number")
    if frequency == fs / 2:
        raise CalibrationError(f"input at exactly fs/2 ({fs / 2:.6g} Hz): the skew cost has no gradient there")
    if not 0 < frequency < fs / 2:
        raise CalibrationError(f"input frequency {frequency:.6g} Hz is outside (0, fs/2) with fs = {fs:.6g} Hz")
    return float(frequency)


def check_record(record, count=BLOCK):
    """Both channels' codes as floats (2 x count), refused unless they are whole codes 0..255."""
    if record is None:
        raise CalibrationError("no record")
    try:
        channels = len(record)
    except TypeError as error:
        raise CalibrationError(f"the record is {record!r}, not two channels of codes") from error
    if channels != 2:
        raise CalibrationError(f"a record holds two channels, this one {channels}")
    channels = []
    for number, codes in enumerate(record):
        codes = np.asarray(codes)
        if codes.ndim != 1 or not (np.issubdtype(codes.dtype, np.integer) or np.issubdtype(codes.dtype, np.floating)):
            raise CalibrationError(f"channel {number} is not a list of codes")
        if len(codes) != count:
            raise CalibrationError(f"channel {number} holds {len(codes)} codes, {count} expected")
        codes = codes.astype(float)
        if not np.all(np.isfinite(codes)):
            raise CalibrationError(f"channel {number} holds a code that is not finite")
        if np.any(codes != np.round(codes)):
            raise CalibrationError(f"channel {number} holds a code that is not a whole number")
        if np.any((codes < 0) | (codes > TOP_CODE)):
            raise CalibrationError(f"channel {number} holds a code outside 0..{TOP_CODE}")
        channels.append(codes)
    return np.array(channels)


# offset trim

@dataclass(frozen=True)
class Trim:
    codes: tuple
    means: np.ndarray


def pick_trim(means, trim_codes=TRIM_CODES):
    """The trim code whose zero-input mean is nearest mid-scale.

    A larger trim code lowers the threshold, so the mean rises with the code. Where several
    codes share the nearest mean (a noiseless record gives only 127 or 128), we take the one
    next to the code at which the mean crosses mid-scale.
    """
    means = np.asarray(means, dtype=float)
    crossing = int(np.argmax(means >= MID_SCALE)) if np.any(means >= MID_SCALE) else len(means)
    distance = np.abs(means - MID_SCALE)
    best = min(range(len(means)), key=lambda index: (round(distance[index], 12), abs(index - (crossing - 0.5)),
                                                      abs(trim_codes[index])))
    return trim_codes[best]


def trim_offsets(model, rng, count=BLOCK):
    """Set both channels' offset trims from zero-input records, one record a trim code."""
    means = np.empty((2, len(TRIM_CODES)))
    for position, code in enumerate(TRIM_CODES):
        model.trims = [code, code]
        means[:, position] = model.record(rng, 0.0, amplitude_lsb=0.0, count=count).mean(axis=1)
    model.trims = [pick_trim(means[channel]) for channel in (0, 1)]
    return Trim(tuple(model.trims), means)


# skew cost

def skew_cost(record, frequency, fs=FS, count=BLOCK):
    """Skew cost of one block after mean subtraction, normalised by the block's mean power.

    The cost is e = E[y0[k] y1[k-1]] - E[y1[k-1] y0[k-1]], the autocorrelation difference of
    "Timing Skew Calibration for Time Interleaved Analog to Digital Converters", Section 2.2.2
    under "Razavi Autocorrelation Approach". It is positive when channel 1 samples late.
    """
    check_frequency(frequency, fs)
    first, second = check_record(record, count)
    first = first - first.mean()
    second = second - second.mean()
    power = (np.mean(first ** 2) + np.mean(second ** 2)) / 2
    if power < MIN_POWER_LSB2:
        raise CalibrationError(f"the record's power is {power:.3g} LSB^2: no input to calibrate on")
    # The pairs wrap around the block. For a coherent record y1[-1] then stands for the sample
    # before the block, and the sine's own products cancel exactly instead of leaving a bias of
    # about a picosecond at 24.4 MHz.
    previous = np.roll(second, 1)
    cost = np.mean(first * previous) - np.mean(previous * np.roll(first, 1))
    return float(cost / power)


def implied_skew_ps(cost, frequency, fs=FS):
    """Skew that a normalised cost means for a sine at frequency.

    For a sine the cost is 2 sin(w Ts) sin(w skew), Ts = 1/fs, so the skew follows through asin.
    """
    gain = 2 * math.sin(2 * math.pi * check_frequency(frequency, fs) / fs)
    ratio = cost / gain
    if abs(ratio) > 1:
        raise CalibrationError(f"cost {cost:.4g} is beyond what any skew gives at {frequency:.6g} Hz: "
                               "a garbled or mispaired record")
    return math.asin(ratio) / (2 * math.pi * frequency) * 1e12


def block_error(record, frequency, span_ps, fs=FS, count=BLOCK):
    """Normalised cost of one block and its implied skew, refused beyond the wide range's span."""
    cost = skew_cost(record, frequency, fs, count)
    skew = implied_skew_ps(cost, frequency, fs)
    if abs(skew) > abs(span_ps):
        raise CalibrationError(f"the record implies a skew of {skew:.1f} ps, beyond the wide span of "
                               f"{abs(span_ps):.1f} ps: a record paired one sample off or a broken clock")
    return cost, skew


def step_size(frequency, step_ps, loop_gain=LOOP_GAIN, fs=FS):
    """mu in codes per unit of normalised cost.

    The cost is divided by the block's power, so mu does not depend on the input amplitude.
    The normalised cost then grows by 2 w sin(w Ts) for every second of skew, and this mu
    removes loop_gain of the remaining skew each block at any frequency and line step. At
    24.4 MHz and 4.5 ps a code it is about 3340.
    """
    omega = 2 * math.pi * check_frequency(frequency, fs)
    slope = 2 * omega * math.sin(omega / fs) * step_ps * 1e-12
    if slope <= 0:
        raise CalibrationError("line 1 does not slow down as its code grows, so the loop would run away")
    return loop_gain / slope


# delay code loop

@dataclass(frozen=True)
class Step:
    block: int
    code: int
    cost: float
    implied_skew_ps: float
    delay: float
    next_code: int


def applied_code(delay):
    return int(min(CODES - 1, max(0, math.floor(delay + 0.5))))


def calibrate(model, rng, frequency, amplitude_lsb, phase=0.0, blocks=BLOCKS, mu=None, span_ps=None,
              on_record=None):
    """Run the skew loop from the model's present code and leave the last applied code set.

    The update is the LMS step of "Timing Skew Calibration for Time Interleaved Analog to
    Digital Converters", Section 3.7, d[n+1] = d[n] - mu e[n] on channel 1's code. d stays
    unrounded between blocks and is held within 0..63 like the applied code, so a loop that ran
    into an end comes back as soon as the skew does. A refused block puts the starting code
    back before the error is raised.
    """
    check_frequency(frequency)
    if span_ps is None:
        span_ps = model.parameters.line(1, "wide").span_ps
    if mu is None:
        mu = step_size(frequency, model.line.step_ps)
    start = model.code
    delay = float(start)
    steps = []
    for block in range(blocks):
        code = model.code
        record = model.record(rng, frequency, amplitude_lsb, phase)
        if on_record:
            on_record(block, record)
        try:
            cost, skew = block_error(record, frequency, span_ps)
        except CalibrationError:
            model.code = start
            raise
        delay = min(CODES - 1.0, max(0.0, delay - mu * cost))
        model.code = applied_code(delay)
        steps.append(Step(block, code, cost, skew, delay, model.code))
    return steps


def pinned(steps):
    """0 or 63 when the loop ended held at that end with the cost still pushing past it, else None."""
    if not steps:
        return None
    last = steps[-1]
    if last.delay == 0 and last.cost > 0:
        return 0
    if last.delay == CODES - 1 and last.cost < 0:
        return CODES - 1
    return None
