"""SNDR, SFDR and per-channel sine fits of coherently sampled interleaved records."""

import math
from dataclasses import dataclass

import numpy as np

FS = 50e6
COHERENCE = 1e-6


class SpectrumError(ValueError):
    """The record or the frequency cannot be measured."""


def samples(record, what="record"):
    """A record as a one-dimensional float array, refused when missing, empty or not finite."""
    if record is None:
        raise SpectrumError(f"no {what}")
    try:
        values = np.asarray(record, dtype=float)
    except (TypeError, ValueError) as error:
        raise SpectrumError(f"{what} is not numeric ({error})") from error
    if values.ndim != 1:
        raise SpectrumError(f"{what} has shape {values.shape}, one dimension expected")
    if not len(values):
        raise SpectrumError(f"{what} is empty")
    if not np.all(np.isfinite(values)):
        raise SpectrumError(f"{what} holds a value that is not finite")
    return values


def check_frequency(frequency, fs=FS):
    if not (isinstance(frequency, (int, float, np.floating)) and math.isfinite(frequency)):
        raise SpectrumError(f"input frequency {frequency!r} is not a number")
    if not 0 < frequency < fs / 2:
        raise SpectrumError(f"input frequency {frequency:.6g} Hz is outside (0, fs/2) with fs = {fs:.6g} Hz")
    return float(frequency)


def signal_bin(frequency, count, fs=FS):
    """Bin of a coherently sampled input, refused when the record holds no whole number of cycles."""
    cycles = check_frequency(frequency, fs) * count / fs
    whole = round(cycles)
    if abs(cycles - whole) > COHERENCE:
        raise SpectrumError(f"{frequency:.9g} Hz makes {cycles:.6f} cycles in {count} samples, not a whole number")
    return int(whole)


def interleave(channel0, channel1):
    """One record from both channels, channel 0 first."""
    first, second = samples(channel0, "channel 0"), samples(channel1, "channel 1")
    if len(first) != len(second):
        raise SpectrumError(f"channel 0 holds {len(first)} samples and channel 1 {len(second)}")
    return np.column_stack([first, second]).reshape(-1)


@dataclass(frozen=True)
class Spectrum:
    sndr_db: float
    sfdr_db: float
    signal_bin: int
    spur_bin: int
    power: np.ndarray


def _db(ratio):
    return math.inf if ratio == math.inf else 10 * math.log10(ratio)


def measure(record, frequency, fs=FS):
    """SNDR and SFDR (dB) of a coherent record, rectangular window, DC left out.

    Every bin but DC and the signal's counts as noise or distortion, which takes in the
    harmonics, the offset tone at fs/2 and the interleaving image at fs/2 - fin.
    """
    values = samples(record)
    count = len(values)
    if count < 4:
        raise SpectrumError(f"{count} samples are too few for a spectrum")
    signal = signal_bin(frequency, count, fs)

    power = np.abs(np.fft.rfft(values)) ** 2
    power[1:(count + 1) // 2] *= 2
    power /= count ** 2

    others = power.copy()
    others[[0, signal]] = 0
    noise = others.sum()
    spur = int(np.argmax(others))
    if power[signal] == 0:
        raise SpectrumError(f"no signal in bin {signal}")
    sndr = _db(power[signal] / noise if noise else math.inf)
    sfdr = _db(power[signal] / others[spur] if others[spur] else math.inf)
    return Spectrum(sndr, sfdr, signal, spur, power)


@dataclass(frozen=True)
class SineFit:
    amplitude: float
    phase: float
    offset: float
    residual_rms: float


def channel_instants(count, channel, fs=FS, start=0):
    """Nominal sampling instants of one channel: channel 0 at 2k Ts, channel 1 at (2k + 1) Ts."""
    return (2 * (start + np.arange(count)) + channel) / fs


def sine_fit(values, instants, frequency):
    """Three-parameter least-squares fit, values = amplitude sin(2 pi f t + phase) + offset."""
    values = samples(values)
    instants = samples(instants, "instants")
    if len(values) != len(instants):
        raise SpectrumError(f"{len(values)} values against {len(instants)} instants")
    if len(values) < 4:
        raise SpectrumError(f"{len(values)} samples are too few for a sine fit")
    omega = 2 * math.pi * frequency
    matrix = np.column_stack([np.sin(omega * instants), np.cos(omega * instants), np.ones(len(values))])
    if np.linalg.cond(matrix) > 1e6:
        raise SpectrumError(f"{frequency:.6g} Hz cannot be told from DC at these instants")
    (in_phase, quadrature, offset), *_ = np.linalg.lstsq(matrix, values, rcond=None)
    residual = values - matrix @ np.array([in_phase, quadrature, offset])
    return SineFit(float(math.hypot(in_phase, quadrature)), float(math.atan2(quadrature, in_phase)), float(offset),
                   float(np.sqrt(np.mean(residual ** 2))))


def channel_fits(channel0, channel1, frequency, fs=FS, start=0):
    frequency = check_frequency(frequency, fs)
    first, second = samples(channel0, "channel 0"), samples(channel1, "channel 1")
    if len(first) != len(second):
        raise SpectrumError(f"channel 0 holds {len(first)} samples and channel 1 {len(second)}")
    return (sine_fit(first, channel_instants(len(first), 0, fs, start), frequency),
            sine_fit(second, channel_instants(len(second), 1, fs, start), frequency))


def residual_skew_ps(channel0, channel1, frequency, fs=FS, start=0):
    """How late channel 1 samples against channel 0, from the phases of both channels' sine fits."""
    first, second = channel_fits(channel0, channel1, frequency, fs, start)
    difference = (second.phase - first.phase + math.pi) % (2 * math.pi) - math.pi
    return difference / (2 * math.pi * frequency) * 1e12
