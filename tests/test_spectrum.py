import math

import numpy as np
import pytest

from orgel import spectrum
from orgel.spectrum import FS, SpectrumError

COUNT = 8192
BIN = 3997
FIN = BIN * FS / COUNT
INSTANTS = np.arange(COUNT) / FS


def sine(amplitude=100.0, frequency=FIN, phase=0.4, instants=INSTANTS):
    return amplitude * np.sin(2 * math.pi * frequency * instants + phase)


def test_known_harmonic():
    record = sine() + 1.0 * np.sin(2 * math.pi * 3 * FIN * INSTANTS + 1.1)
    measured = spectrum.measure(record, FIN)
    assert measured.signal_bin == BIN
    assert measured.spur_bin == 3 * BIN - COUNT
    assert measured.sfdr_db == pytest.approx(40.0, abs=0.01)
    assert measured.sndr_db == pytest.approx(40.0, abs=0.01)


def test_two_spurs_in_either_order():
    second = 2 * FIN - FS
    one = sine() + 1.0 * np.sin(2 * math.pi * 3 * FIN * INSTANTS) + 0.5 * np.sin(2 * math.pi * second * INSTANTS)
    two = sine() + 0.5 * np.sin(2 * math.pi * 3 * FIN * INSTANTS) + 1.0 * np.sin(2 * math.pi * second * INSTANTS)
    for record in (one, two):
        measured = spectrum.measure(record, FIN)
        assert measured.sfdr_db == pytest.approx(40.0, abs=0.01)
        assert measured.sndr_db == pytest.approx(10 * math.log10(100 ** 2 / 1.25), abs=0.01)
    assert spectrum.measure(one, FIN).spur_bin != spectrum.measure(two, FIN).spur_bin


def test_known_noise():
    noise = np.random.default_rng(4).normal(0.0, 1.0, COUNT)
    measured = spectrum.measure(sine() + noise, FIN)
    assert measured.sndr_db == pytest.approx(10 * math.log10(100 ** 2 / 2), abs=0.15)


def test_dc_is_left_out():
    assert spectrum.measure(sine() + 1.0 * np.sin(2 * math.pi * 3 * FIN * INSTANTS) + 50.0, FIN).sndr_db == \
        pytest.approx(40.0, abs=0.01)


def test_interleaving_image():
    gains = np.where(np.arange(COUNT) % 2, 0.99, 1.01)
    measured = spectrum.measure(gains * sine(), FIN)
    assert measured.spur_bin == COUNT // 2 - BIN
    assert measured.sfdr_db == pytest.approx(40.0, abs=0.01)


def test_offset_tone_at_half_the_rate():
    offsets = np.where(np.arange(COUNT) % 2, -1.0, 1.0)
    measured = spectrum.measure(sine() + offsets, FIN)
    assert measured.spur_bin == COUNT // 2
    assert measured.sfdr_db == pytest.approx(10 * math.log10(100 ** 2 / 2), abs=0.01)


def test_incoherent_frequency_is_refused():
    with pytest.raises(SpectrumError, match="whole number"):
        spectrum.measure(sine(frequency=24.4e6), 24.4e6)


@pytest.mark.parametrize("frequency", [0.0, FS / 2, FS, -FIN, math.nan])
def test_frequency_outside_the_band_is_refused(frequency):
    with pytest.raises(SpectrumError):
        spectrum.measure(sine(), frequency)


@pytest.mark.parametrize("record, message", [
    (None, "no record"),
    ([], "empty"),
    (np.full(COUNT, np.nan), "not finite"),
    (np.zeros((2, COUNT // 2)), "one dimension"),
    (["a"] * COUNT, "not numeric"),
])
def test_garbled_record_is_refused(record, message):
    with pytest.raises(SpectrumError, match=message):
        spectrum.measure(record, FIN)


def test_no_signal_is_refused():
    with pytest.raises(SpectrumError, match="no signal"):
        spectrum.measure(np.zeros(COUNT), FIN)


def test_interleave_order():
    assert spectrum.interleave([1, 3], [2, 4]).tolist() == [1, 2, 3, 4]
    with pytest.raises(SpectrumError, match="channel 1"):
        spectrum.interleave([1, 3], [2])


def test_sine_fit():
    instants = spectrum.channel_instants(COUNT // 2, 1)
    fit = spectrum.sine_fit(sine(37.0, phase=-2.2, instants=instants) + 4.5, instants, FIN)
    assert fit.amplitude == pytest.approx(37.0)
    assert fit.phase == pytest.approx(-2.2)
    assert fit.offset == pytest.approx(4.5)
    assert fit.residual_rms < 1e-9


def channels(skew_ps, first=0.0):
    count = COUNT // 2
    return (sine(instants=spectrum.channel_instants(count, 0) + first * 1e-12),
            sine(instants=spectrum.channel_instants(count, 1) + skew_ps * 1e-12))


@pytest.mark.parametrize("skew", [5.0, -5.0, 0.2, 30.0])
def test_residual_skew_size_and_sign(skew):
    assert spectrum.residual_skew_ps(*channels(skew), FIN) == pytest.approx(skew, abs=1e-3)


def test_late_channel_zero_reads_negative():
    assert spectrum.residual_skew_ps(*channels(0.0, first=5.0), FIN) == pytest.approx(-5.0, abs=1e-3)


def test_residual_skew_under_gain_and_offset():
    first, second = channels(3.0)
    assert spectrum.residual_skew_ps(first + 2.0, 1.02 * second - 1.0, FIN) == pytest.approx(3.0, abs=1e-3)


def test_residual_skew_refuses_missing_input():
    first, second = channels(3.0)
    with pytest.raises(SpectrumError, match="no channel 1"):
        spectrum.residual_skew_ps(first, None, FIN)
    with pytest.raises(SpectrumError, match="1 4095"):
        spectrum.residual_skew_ps(first, second[:-1], FIN)
    with pytest.raises(SpectrumError):
        spectrum.residual_skew_ps(first, second, FS / 2)


def test_fit_refuses_a_frequency_it_cannot_see():
    instants = spectrum.channel_instants(COUNT // 2, 0)
    with pytest.raises(SpectrumError, match="DC"):
        spectrum.sine_fit(np.ones(COUNT // 2), instants, FS / 2)
