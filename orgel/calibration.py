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
SETTLE_BLOCKS = 10

# Quantization (0.29 LSB) with the comparator and kT/C noise of the slow corners (about 0.2 LSB).
NOISE_FLOOR_LSB = 0.35

# A block is held when its cost moves by less than this for a picosecond of skew, which a full-scale
# sine does below about 1.8 MHz and within about 0.13 MHz of fs/2, or when its noise alone leaves
# one block's skew uncertain by more than RESOLUTION_PS.
MIN_GRADIENT_PER_PS = 5e-6
RESOLUTION_PS = 8.0

# A block's skew must exceed the wide span by this many of its own noise sigmas before the record
# is refused, so a noisy block near the span is held or used rather than called mispaired.
SPAN_SIGMAS = 4.0


class CalibrationError(ValueError):
    """The calibration refuses its input and sets no code."""


class HeldBlock(CalibrationError):
    """The block carries too little gradient to move the code on; the loop keeps its code."""


# checks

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

@dataclass(frozen=True)
class Block:
    power_lsb2: float
    cost: float
    correlation: float
    gradient_per_ps: float
    skew_ps: float
    resolution_ps: float


def block_statistics(record, fs=FS, count=BLOCK):
    """Skew cost of one block after mean subtraction, and what the block itself says about it.

    The cost is e = E[y0[k] y1[k-1]] - E[y1[k-1] y0[k-1]], the autocorrelation difference of
    "Timing Skew Calibration for Time Interleaved Analog to Digital Converters", Section 2.2.2
    under "Razavi Autocorrelation Approach", divided by the block's mean power. It is positive
    when channel 1 samples late. For a sine the two products are cos(theta - phi) and
    cos(theta + phi), with theta = w Ts and phi = w skew, so their mean, the lag-one correlation,
    gives theta and with it the cost's gradient 2 theta sin(theta) / Ts, and their arcs give the
    skew itself. The noise of the cost at the converter's noise floor follows from the block's
    own sample-to-sample differences, and over the gradient it is the skew one block resolves.
    """
    first, second = check_record(record, count)
    first = first - first.mean()
    second = second - second.mean()
    mean_power = (np.mean(first ** 2) + np.mean(second ** 2)) / 2
    if mean_power < MIN_POWER_LSB2:
        raise HeldBlock(f"too little gradient in the block: its power is {mean_power:.3g} LSB^2, no input to "
                        "calibrate on")

    # Pair k holds y0[k], y1[k-1] and y0[k-1]. The means are weighted by a Hann window over the
    # pairs, because a block boundary cuts a non-coherent input anywhere and a flat mean then
    # leaves the cut's own products in the cost: 7 ps rms from block to block for a noiseless
    # full-scale 24.41 MHz sine on tests/cases/model_ideal.json, against 0.14 ps with the window.
    weights = np.hanning(count + 1)[1:-1]
    weights /= weights.sum()
    now, previous, before = first[1:], second[:-1], first[:-1]
    power = float(weights @ (now ** 2 + before ** 2 + 2 * previous ** 2)) / 4
    early = float(np.clip(weights @ (now * previous) / power, -1, 1))
    late = float(np.clip(weights @ (previous * before) / power, -1, 1))
    cost = early - late
    correlation = (early + late) / 2

    period_ps = 1e12 / fs
    theta = math.acos(correlation)
    gradient = 2 * theta * math.sin(theta) / period_ps
    arcs = math.acos(early) + math.acos(late)
    skew = period_ps * (math.acos(late) - math.acos(early)) / arcs if arcs else 0.0

    # noise of the cost: each sample's noise meets its neighbours' difference in the other channel
    differences = weights ** 2 @ ((now - before) ** 2 + (second[1:] - previous) ** 2)
    cost_noise = NOISE_FLOOR_LSB * math.sqrt(differences) / power
    resolution = cost_noise / gradient if gradient > 0 else math.inf
    return Block(float(power), float(cost), float(correlation), float(gradient), float(skew), float(resolution))


def block_error(record, span_ps, fs=FS, count=BLOCK):
    """The statistics of a block that the loop can step on.

    A block whose skew lies beyond the wide span by more than its own noise is refused, because
    no skew the line can reach gives that cost. A block with too little gradient for its noise
    is held.
    """
    block = block_statistics(record, fs, count)
    if abs(block.skew_ps) - SPAN_SIGMAS * block.resolution_ps > abs(span_ps):
        raise CalibrationError(f"the block implies a skew of {block.skew_ps:.1f} ps, beyond the wide span of "
                               f"{abs(span_ps):.1f} ps: a garbled record or one paired a sample off")
    if block.gradient_per_ps < MIN_GRADIENT_PER_PS:
        raise HeldBlock(f"too little gradient in the block: its cost moves {block.gradient_per_ps:.2e} a "
                        f"picosecond, under {MIN_GRADIENT_PER_PS:.0e} (lag-one correlation "
                        f"{block.correlation:+.5f})")
    if block.resolution_ps > RESOLUTION_PS:
        raise HeldBlock(f"too little gradient in the block for its noise: it resolves the skew to "
                        f"{block.resolution_ps:.1f} ps, over {RESOLUTION_PS:g} ps")
    return block


def step_size(block, step_ps, loop_gain=LOOP_GAIN):
    """mu in codes per unit of normalised cost, from the block's own gradient.

    mu e is then loop_gain of the block's skew in line steps, so each block removes loop_gain of
    the remaining skew wherever the input sits in the band. At 24.4 MHz and 4.5 ps a code it is
    about 3340.
    """
    if not step_ps > 0:
        raise CalibrationError("line 1 does not slow down as its code grows, so the loop would run away")
    return loop_gain / (block.gradient_per_ps * step_ps)


# delay code loop

@dataclass(frozen=True)
class Step:
    block: int
    code: int
    cost: float
    implied_skew_ps: float
    resolution_ps: float
    mu: float
    delay: float
    next_code: int
    held: str | None


def applied_code(delay):
    return int(min(CODES - 1, max(0, math.floor(delay + 0.5))))


def calibrate(model, source, blocks=BLOCKS, span_ps=None, on_record=None):
    """Run the skew loop from the model's present code and leave the last applied code set.

    source() gives the next block of output codes (2 x 4096) with the model at its present code.
    The loop sees nothing else of the input. Its update is the LMS step of "Timing Skew
    Calibration for Time Interleaved Analog to Digital Converters", Section 3.7,
    d[n+1] = d[n] - mu e[n] on channel 1's code, with the cost divided by the block's power and
    mu from the block's own gradient (step_size). For a sine that gradient is exact, so the loop
    removes 35 % of the skew a block from about 1.8 MHz to within 0.13 MHz of fs/2. For any other
    spectrum the lag-one correlation overstates the gradient, because theta sin(theta) is concave
    in cos(theta), so the loop takes a smaller part of the skew a block but never a larger one.
    d stays unrounded
    between blocks and is held within 0..63 like the applied code, so a loop that ran into an end
    comes back as soon as the skew does. A held block leaves d and the code as they are. A refused
    block puts the starting code back before the error is raised.

    Where the best code sits next to a carry much larger than the mean step, d settles between two
    codes and the loop takes them in turn, each for a share of the blocks inversely proportional to
    its own skew. The loop therefore leaves set the code it applied most often over its last ten
    blocks that moved, which is the one nearer zero skew.
    """
    if span_ps is None:
        span_ps = model.parameters.line(1, "wide").span_ps
    step_ps = model.line.step_ps
    if not step_ps > 0:
        raise CalibrationError("line 1 does not slow down as its code grows, so the loop would run away")
    start = model.code
    delay = float(start)
    steps = []
    for block in range(blocks):
        code = model.code
        record = source()
        if on_record:
            on_record(block, record)
        try:
            statistics = block_error(record, span_ps)
        except HeldBlock as held:
            steps.append(Step(block, code, math.nan, math.nan, math.nan, 0.0, delay, code, str(held)))
            continue
        except CalibrationError:
            model.code = start
            raise
        mu = step_size(statistics, step_ps)
        delay = min(CODES - 1.0, max(0.0, delay - mu * statistics.cost))
        model.code = applied_code(delay)
        steps.append(Step(block, code, statistics.cost, statistics.skew_ps, statistics.resolution_ps, mu, delay,
                          model.code, None))
    model.code = settled_code(steps, model.code)
    return steps


def settled_code(steps, code):
    """The code applied most often over the last blocks that moved, the later one on a tie."""
    applied = [step.next_code for step in steps if not step.held][-SETTLE_BLOCKS:]
    if not applied:
        return code
    return max(reversed(applied), key=applied.count)


def held_blocks(steps):
    return [step for step in steps if step.held]


def pinned(steps):
    """0 or 63 when the loop ended held at that end with the cost still pushing past it, else None."""
    moved = [step for step in steps if not step.held]
    if not moved:
        return None
    last = moved[-1]
    if last.delay == 0 and last.cost > 0:
        return 0
    if last.delay == CODES - 1 and last.cost < 0:
        return CODES - 1
    return None
