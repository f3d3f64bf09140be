"""Behavioural model of the two interleaved channels, with parameters from the transistor runs."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FS = 50e6
TS = 1 / FS
FULL_SCALE_LSB = 128.0
DECISIONS = 8
CODES = 64
CODE_BITS = 6
MID_CODE = 32
BLOCK = 4096
RANGES = ("fine", "wide")
LINES = ("0", "1")
TRIM_CODES = tuple(range(-15, 16))
CHANNEL_KEYS = ("offset_lsb", "weights_lsb", "trim_step_lsb", "tau_ps", "noise_lsb", "jitter_ps")
TOP_KEYS = ("generator", "corner", "seed", "netlist", "lines", "skew_ps", "channels", "decision",
            "capture_ns", "estimates")


class ParameterError(ValueError):
    """The parameter file is missing, incomplete or garbled, or lacks what the model was asked for."""


# reading and checking

def _get(mapping, key, where):
    if not isinstance(mapping, dict):
        raise ParameterError(f"{where} is not an object")
    if key not in mapping:
        raise ParameterError(f"{where} has no key {key!r}")
    return mapping[key]


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ParameterError(f"{where} is {value}, not a finite number")
    return float(value)


def _numbers(value, where, length=None, minimum=1):
    if not isinstance(value, list):
        raise ParameterError(f"{where} is not a list")
    if length is not None and len(value) != length:
        raise ParameterError(f"{where} has {len(value)} values, {length} expected")
    if len(value) < minimum:
        raise ParameterError(f"{where} has {len(value)} values, at least {minimum} needed")
    return np.array([_number(item, f"{where}[{index}]") for index, item in enumerate(value)])


def _text(value, where):
    if not isinstance(value, str) or not value:
        raise ParameterError(f"{where} is {value!r}, not a text")
    return value


def _at_least(value, lowest, where, strict=False):
    if value < lowest or (strict and value == lowest):
        raise ParameterError(f"{where} is {value}, must be {'above' if strict else 'at least'} {lowest}")
    return value


def _sweep(value, where):
    codes = _get(value, "codes", where)
    delays = _numbers(_get(value, "delay_ps", where), f"{where}.delay_ps")
    if not isinstance(codes, list) or len(codes) != len(delays):
        raise ParameterError(f"{where}.codes must be a list as long as {where}.delay_ps ({len(delays)})")
    for index, code in enumerate(codes):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
            raise ParameterError(f"{where}.codes[{index}] is {code!r}, not a code 0..{CODES - 1}")
    if len(set(codes)) != len(codes):
        raise ParameterError(f"{where}.codes holds a code twice")
    return np.array(codes, dtype=int), delays


@dataclass(frozen=True)
class Channel:
    offset_lsb: float
    weights_lsb: np.ndarray
    trim_step_lsb: float
    tau_ps: float
    noise_lsb: float
    jitter_ps: float


def _channel(value, where):
    for key in CHANNEL_KEYS:
        _get(value, key, where)
    weights = _numbers(_get(value, "weights_lsb", where), f"{where}.weights_lsb", length=DECISIONS - 1)
    if np.any(weights <= 0):
        raise ParameterError(f"{where}.weights_lsb holds a move that is not positive")
    return Channel(
        offset_lsb=_number(_get(value, "offset_lsb", where), f"{where}.offset_lsb"),
        weights_lsb=weights,
        trim_step_lsb=_at_least(_number(_get(value, "trim_step_lsb", where), f"{where}.trim_step_lsb"), 0,
                                f"{where}.trim_step_lsb", strict=True),
        tau_ps=_at_least(_number(_get(value, "tau_ps", where), f"{where}.tau_ps"), 0, f"{where}.tau_ps"),
        noise_lsb=_at_least(_number(_get(value, "noise_lsb", where), f"{where}.noise_lsb"), 0,
                            f"{where}.noise_lsb"),
        jitter_ps=_at_least(_number(_get(value, "jitter_ps", where), f"{where}.jitter_ps"), 0,
                            f"{where}.jitter_ps"))


@dataclass(frozen=True)
class Parameters:
    generator: str
    corner: str
    seed: int | None
    netlist: str
    sweeps: dict
    skew_ps: dict
    channels: tuple
    decision_input_lsb: np.ndarray
    decision_time_ns: np.ndarray
    capture_ns: float
    estimates: tuple

    @property
    def jitter_ps(self):
        """The larger of the two channels' sampling-edge jitter."""
        return max(channel.jitter_ps for channel in self.channels)

    def line(self, line, range_name, terms=None):
        """The fitted delay of one line in one range."""
        key = (str(line), range_name)
        if key not in self.sweeps:
            raise ParameterError(f"the parameter file has no sweep of line {line} in the {range_name} range")
        codes, delays = self.sweeps[key]
        return fit_line(codes, delays, terms or line_terms)


def parse_parameters(data):
    """Check a parameter dictionary against the interface and return it as Parameters."""
    for key in TOP_KEYS:
        _get(data, key, "the parameter file")

    seed = data["seed"]
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int)):
        raise ParameterError(f"seed is {seed!r}, neither an integer nor null")

    lines = data["lines"]
    if not isinstance(lines, dict):
        raise ParameterError("lines is not an object")
    sweeps = {}
    for line in LINES:
        ranges = _get(lines, line, "lines")
        if not isinstance(ranges, dict):
            raise ParameterError(f"lines.{line} is not an object")
        for range_name, sweep in ranges.items():
            if range_name not in RANGES:
                raise ParameterError(f"lines.{line} has the unknown range {range_name!r}")
            sweeps[(line, range_name)] = _sweep(sweep, f"lines.{line}.{range_name}")
    for line in lines:
        if line not in LINES:
            raise ParameterError(f"lines has the unknown line {line!r}")

    skews = data["skew_ps"]
    if not isinstance(skews, dict) or not skews:
        raise ParameterError("skew_ps is not an object with at least one range")
    skew_ps = {}
    for range_name, value in skews.items():
        if range_name not in RANGES:
            raise ParameterError(f"skew_ps has the unknown range {range_name!r}")
        skew_ps[range_name] = _number(value, f"skew_ps.{range_name}")

    channels = data["channels"]
    if not isinstance(channels, list) or len(channels) != 2:
        raise ParameterError("channels must be a list of exactly two channels")
    channels = tuple(_channel(value, f"channels[{index}]") for index, value in enumerate(channels))

    decision = data["decision"]
    inputs = _numbers(_get(decision, "input_lsb", "decision"), "decision.input_lsb", minimum=2)
    times = _numbers(_get(decision, "time_ns", "decision"), "decision.time_ns", length=len(inputs))
    order = np.argsort(inputs)
    inputs, times = inputs[order], times[order]
    if inputs[0] <= 0 or np.any(np.diff(inputs) <= 0):
        raise ParameterError("decision.input_lsb must hold distinct positive inputs")
    if np.any(np.diff(times) >= 0):
        raise ParameterError("decision.time_ns must fall as the input grows")

    estimates = data["estimates"]
    if not isinstance(estimates, list) or not all(isinstance(item, str) for item in estimates):
        raise ParameterError("estimates is not a list of names")

    return Parameters(
        generator=_text(data["generator"], "generator"),
        corner=_text(data["corner"], "corner"),
        seed=seed,
        netlist=_text(data["netlist"], "netlist"),
        sweeps=sweeps,
        skew_ps=skew_ps,
        channels=channels,
        decision_input_lsb=inputs,
        decision_time_ns=times,
        capture_ns=_at_least(_number(data["capture_ns"], "capture_ns"), 0, "capture_ns", strict=True),
        estimates=tuple(estimates))


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from error
    try:
        return parse_parameters(data)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from error


# delay line

def bit_terms(codes):
    """Columns of the delay fit: a constant for d0, then one column a code bit for w0..w5."""
    codes = np.asarray(codes, dtype=int).reshape(-1)
    return np.column_stack([np.ones(len(codes))] + [(codes >> bit) & 1 for bit in range(CODE_BITS)]).astype(float)


def line_terms(codes):
    """The bit columns and a bow in (code / 63)^2 and (code / 63)^3.

    A stage slows less for each added femtofarad as its load grows, so the extracted wide range
    bows up to 4 ps away from any sum of bit weights. The bow terms take that up.
    """
    codes = np.asarray(codes, dtype=int).reshape(-1)
    share = codes / (CODES - 1)
    return np.column_stack([bit_terms(codes), share ** 2, share ** 3])


@dataclass(frozen=True)
class LineFit:
    coefficients: np.ndarray
    terms: object
    codes: np.ndarray
    delay_ps: np.ndarray

    def __call__(self, codes):
        values = self.terms(codes) @ self.coefficients
        return float(values[0]) if np.ndim(codes) == 0 else values

    @property
    def errors_ps(self):
        return self(self.codes) - self.delay_ps

    @property
    def worst_error_ps(self):
        return float(np.max(np.abs(self.errors_ps)))

    @property
    def span_ps(self):
        return self(CODES - 1) - self(0)

    @property
    def step_ps(self):
        return self.span_ps / (CODES - 1)


def fit_line(codes, delay_ps, terms=line_terms):
    """Least-squares fit of delay(code) = d0 + sum of bit_i(code) * w_i plus the bow, or of other terms."""
    codes = np.asarray(codes, dtype=int)
    delay_ps = np.asarray(delay_ps, dtype=float)
    if codes.ndim != 1 or codes.shape != delay_ps.shape or not len(codes):
        raise ParameterError("a delay sweep needs as many delays as codes, and at least one")
    if not np.all(np.isfinite(delay_ps)):
        raise ParameterError("a delay sweep holds a delay that is not finite")
    matrix = terms(codes)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ParameterError(f"codes {codes.tolist()} do not determine every term of the delay fit")
    coefficients = np.linalg.lstsq(matrix, delay_ps, rcond=None)[0]
    return LineFit(coefficients, terms, codes, delay_ps)


def delay_error_ps(codes, delay_ps, terms=line_terms):
    """Worst distance between the fitted line and its own measured points."""
    return fit_line(codes, delay_ps, terms).worst_error_ps


def worst_delay_error(parameters, terms=line_terms):
    """The largest delay_error_ps over every line and range in the file, with its line and range."""
    if not parameters.sweeps:
        raise ParameterError("the parameter file holds no delay sweep")
    errors = {key: delay_error_ps(*sweep, terms) for key, sweep in sorted(parameters.sweeps.items())}
    line, range_name = max(errors, key=errors.get)
    return errors[(line, range_name)], line, range_name


# comparator

def late_threshold_lsb(input_lsb, time_ns, capture_ns):
    """Overdrive below which the comparator output reaches CMP after the capture instant.

    Regeneration makes the decision time grow with the log of one over the overdrive, so we
    interpolate in log(input) and extend the end segments the same way.
    """
    inputs = np.log(np.asarray(input_lsb, dtype=float))
    times = np.asarray(time_ns, dtype=float)
    if capture_ns > times[0]:
        segment = slice(0, 2)
    elif capture_ns < times[-1]:
        segment = slice(-2, None)
    else:
        return float(np.exp(np.interp(capture_ns, times[::-1], inputs[::-1])))
    (x0, x1), (t0, t1) = inputs[segment], times[segment]
    return float(np.exp(x0 + (capture_ns - t0) * (x1 - x0) / (t1 - t0)))


# converter

def _successive(residues, first, threshold, weights, late_lsb):
    """Decisions 2 to 8 after a given first decision, each late one holding the previous bit."""
    bits = np.empty((len(residues), DECISIONS), dtype=np.int64)
    bits[:, 0] = first
    residue = residues.copy()
    for step in range(1, DECISIONS):
        residue -= np.where(bits[:, step - 1] == 1, weights[step - 1], -weights[step - 1])
        overdrive = residue - threshold
        bits[:, step] = np.where(np.abs(overdrive) < late_lsb, bits[:, step - 1], overdrive > 0)
    return bits


def convert(inputs_lsb, channel, trim_code, late_lsb, latch=0):
    """Codes of one channel's successive conversions, and the comparator latch after the last.

    The comparator decides on its overdrive, the residue less its trimmed threshold. Decision 1
    of a conversion that is late holds the last bit of the conversion before, so those samples
    are resolved in order once both of their outcomes are known.
    """
    inputs = np.asarray(inputs_lsb, dtype=float)
    threshold = channel.offset_lsb - trim_code * channel.trim_step_lsb
    overdrive = inputs - threshold
    late = np.abs(overdrive) < late_lsb
    bits = _successive(inputs, (overdrive > 0).astype(np.int64), threshold, channel.weights_lsb, late_lsb)

    held = np.flatnonzero(late)
    if len(held):
        outcomes = [_successive(inputs[held], np.full(len(held), bit), threshold, channel.weights_lsb, late_lsb)
                    for bit in (0, 1)]
        for position, index in enumerate(held):
            previous = bits[index - 1, -1] if index else latch
            bits[index] = outcomes[previous][position]

    codes = bits @ (1 << np.arange(DECISIONS - 1, -1, -1))
    return codes, int(bits[-1, -1]) if len(bits) else latch


class Model:
    """Both channels of one parameter file, with line 1 in one range and its code and the trims set."""

    def __init__(self, parameters, range_name, terms=None):
        if range_name not in RANGES:
            raise ParameterError(f"unknown range {range_name!r}, expected one of {RANGES}")
        if range_name not in parameters.skew_ps:
            raise ParameterError(f"the parameter file has no skew_ps for the {range_name} range")
        self.parameters = parameters
        self.range = range_name
        self.line = parameters.line(1, range_name, terms)
        self.late_lsb = late_threshold_lsb(parameters.decision_input_lsb, parameters.decision_time_ns,
                                           parameters.capture_ns)
        self.code = MID_CODE
        self.trims = [0, 0]
        self.latches = [0, 0]
        self.start = 0

    def skew_ps(self, code=None):
        """Channel 1 late against channel 0, with line 0 at code 32 and line 1 at code."""
        code = self.code if code is None else code
        return self.parameters.skew_ps[self.range] + self.line(code) - self.line(MID_CODE)

    def record(self, rng, frequency, amplitude_lsb=FULL_SCALE_LSB, phase=0.0, count=BLOCK):
        """Codes of count conversions a channel (shape 2 x count), carrying on in time from the last record."""
        return self.record_tones(rng, [(frequency, amplitude_lsb, phase)], count)

    def record_tones(self, rng, tones, count=BLOCK):
        """Codes of an input that is a sum of (frequency, amplitude in LSB, phase) tones."""
        inputs = self.sample(rng, tones, count)
        codes = np.empty((2, count), dtype=np.int64)
        for number, channel in enumerate(self.parameters.channels):
            codes[number], self.latches[number] = convert(inputs[number], channel, self.trims[number], self.late_lsb,
                                                          self.latches[number])
        return codes

    def sample(self, rng, tones, count=BLOCK):
        """Each channel's input in LSB at its own sampling instants (2 x count), before the quantizer.

        Every tone passes through the channel's own tracking pole, so a channel with the longer
        time constant holds the input of about tau earlier and seems to sample that much early.
        """
        tones = [tuple(float(value) for value in tone) for tone in tones]
        if not tones or count <= 0 or any(len(tone) != 3 for tone in tones):
            raise ValueError("a record needs at least one (frequency, amplitude, phase) tone and one sample")
        for frequency, amplitude, phase in tones:
            if not (math.isfinite(frequency) and frequency >= 0 and math.isfinite(amplitude) and math.isfinite(phase)):
                raise ValueError("every tone needs a finite frequency of at least 0, a finite amplitude and phase")
        index = self.start + np.arange(count)
        self.start += count
        inputs = np.empty((2, count))
        for number, channel in enumerate(self.parameters.channels):
            instants = (2 * index + number) * TS + rng.normal(0.0, channel.jitter_ps * 1e-12, count)
            if number:
                instants += self.skew_ps() * 1e-12
            inputs[number] = 0.0
            for frequency, amplitude, phase in tones:
                omega = 2 * math.pi * frequency
                pole = 1 / (1 + 1j * omega * channel.tau_ps * 1e-12)
                inputs[number] += amplitude * abs(pole) * np.sin(omega * instants + phase + np.angle(pole))
            inputs[number] += rng.normal(0.0, channel.noise_lsb, count)
        return inputs
