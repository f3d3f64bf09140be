import copy
import json
import math
import time

import numpy as np
import pytest

from orgel import model, spectrum
from orgel.model import Model, ParameterError, parse_parameters

CASE = "tests/cases/model_ideal.json"
WEIGHTS = np.array([0.61, 1.18, 2.47, 4.9, 9.7, 19.6])
IDEAL_WEIGHTS = (64.0, 32.0, 16.0, 8.0, 4.0, 2.0, 1.0)
FIN = 3997 * model.FS / 8192


@pytest.fixture
def data():
    with open(CASE) as handle:
        return json.load(handle)


def ideal_channel(**changes):
    values = dict(offset_lsb=0.0, weights_lsb=np.array(IDEAL_WEIGHTS), trim_step_lsb=0.5, tau_ps=0.0,
                  noise_lsb=0.0, jitter_ps=0.0)
    values.update(changes)
    return model.Channel(**values)


def quiet(data):
    """No jitter and no input noise in either channel."""
    for channel in data["channels"]:
        channel["jitter_ps"] = 0.0
        channel["noise_lsb"] = 0.0
    return data


def line_delays(codes, first=450.0, weights=WEIGHTS):
    return first + model.bit_terms(codes)[:, 1:] @ weights


def checkerboard(codes):
    """A pattern that no fit term can follow, with a peak of exactly 1.

    It is the part of a two-bit checkerboard orthogonal to every term of the line fit over all 64 codes.
    """
    every = np.arange(model.CODES)
    raw = (2 * (every & 1) - 1) * (2 * ((every >> 1) & 1) - 1.0)
    terms = model.line_terms(every)
    pattern = raw - terms @ np.linalg.lstsq(terms, raw, rcond=None)[0]
    return (pattern / np.max(np.abs(pattern)))[np.asarray(codes)]


# parameter file

def test_case_file_loads():
    parameters = model.load_parameters(CASE)
    assert parameters.channels[1].weights_lsb.tolist() == list(IDEAL_WEIGHTS)
    assert parameters.skew_ps == {"wide": 0.0, "fine": 0.0}
    assert parameters.line(1, "wide").step_ps == pytest.approx(4.5)
    assert parameters.line(0, "fine").span_ps == pytest.approx(63 * 0.75)


def test_missing_file(tmp_path):
    with pytest.raises(ParameterError, match="missing"):
        model.load_parameters(tmp_path / "none.json")


def test_not_json(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text("{ \"generator\": ")
    with pytest.raises(ParameterError, match="not JSON"):
        model.load_parameters(path)


@pytest.mark.parametrize("key", model.TOP_KEYS)
def test_every_key_is_required(data, key):
    del data[key]
    with pytest.raises(ParameterError, match=key):
        parse_parameters(data)


@pytest.mark.parametrize("key", model.CHANNEL_KEYS)
def test_every_channel_key_is_required(data, key):
    del data["channels"][1][key]
    with pytest.raises(ParameterError, match=key):
        parse_parameters(data)


def test_nan_is_refused(data, tmp_path):
    path = tmp_path / "nan.json"
    path.write_text(json.dumps(data).replace('"tau_ps": 50.0', '"tau_ps": NaN', 1))
    with pytest.raises(ParameterError, match="tau_ps is nan"):
        model.load_parameters(path)
    data["lines"]["1"]["wide"]["delay_ps"][5] = math.inf
    with pytest.raises(ParameterError, match="finite"):
        parse_parameters(data)


@pytest.mark.parametrize("change, message", [
    (lambda d: d["channels"][0]["weights_lsb"].pop(), "6 values, 7 expected"),
    (lambda d: d["channels"].append(d["channels"][0]), "exactly two"),
    (lambda d: d["lines"]["0"]["wide"]["delay_ps"].pop(), "as long as"),
    (lambda d: d["decision"]["time_ns"].pop(), "values, 4 expected"),
    (lambda d: d["lines"]["1"]["wide"]["codes"].__setitem__(3, 64), "not a code"),
    (lambda d: d["lines"]["1"]["wide"]["codes"].__setitem__(3, 2), "twice"),
    (lambda d: d["channels"][0].__setitem__("noise_lsb", True), "not a number"),
    (lambda d: d["channels"][0].__setitem__("tau_ps", "50"), "not a number"),
    (lambda d: d["channels"][0].__setitem__("trim_step_lsb", 0.0), "above 0"),
    (lambda d: d.__setitem__("seed", 1.5), "seed"),
    (lambda d: d["decision"].__setitem__("time_ns", [1.2, 1.3, 1.1, 1.0]), "fall"),
])
def test_garbled_values_are_refused(data, change, message):
    change(data)
    with pytest.raises(ParameterError, match=message):
        parse_parameters(data)


@pytest.mark.parametrize("change", [
    lambda d: d["lines"]["1"].__setitem__("medium", d["lines"]["1"]["wide"]),
    lambda d: d["skew_ps"].__setitem__("coarse", 1.0),
    lambda d: d["lines"].__setitem__("2", {}),
])
def test_unknown_ranges_and_lines_are_refused(data, change):
    change(data)
    with pytest.raises(ParameterError, match="unknown"):
        parse_parameters(data)


def test_model_needs_its_range(data):
    del data["skew_ps"]["fine"]
    parameters = parse_parameters(data)
    Model(parameters, "wide")
    with pytest.raises(ParameterError, match="no skew_ps for the fine range"):
        Model(parameters, "fine")
    del data["lines"]["1"]["wide"]
    with pytest.raises(ParameterError, match="no sweep of line 1 in the wide range"):
        Model(parse_parameters(data), "wide")
    with pytest.raises(ParameterError, match="unknown range"):
        Model(parameters, "medium")


# delay line fit

def test_fit_recovers_known_weights():
    codes = np.arange(model.CODES)
    bow = -4.0 * (codes / 63) ** 2 + 1.5 * (codes / 63) ** 3
    fit = model.fit_line(codes, line_delays(codes) + bow)
    assert fit.coefficients[0] == pytest.approx(450.0, abs=1e-9)
    assert fit.coefficients[1:7] == pytest.approx(WEIGHTS, abs=1e-9)
    assert fit.coefficients[7:] == pytest.approx([-4.0, 1.5], abs=1e-9)
    assert fit.worst_error_ps < 1e-9
    assert fit.span_ps == pytest.approx(WEIGHTS.sum() - 2.5)


def test_draw_codes_determine_the_fit():
    codes = np.array([32, 40, 0, 1, 3, 7, 15, 31, 63])
    fit = model.fit_line(codes, line_delays(codes))
    assert fit(np.arange(model.CODES)) == pytest.approx(line_delays(np.arange(model.CODES)), abs=1e-9)
    assert fit(37) == pytest.approx(450.0 + WEIGHTS[[0, 2, 5]].sum())


def test_fit_reports_known_worst_error():
    codes = np.arange(model.CODES)
    delays = line_delays(codes) + 0.8 * checkerboard(codes)
    fit = model.fit_line(codes, delays)
    assert fit.coefficients[1:7] == pytest.approx(WEIGHTS, abs=1e-9)
    assert fit.coefficients[7:] == pytest.approx([0, 0], abs=1e-9)
    assert model.delay_error_ps(codes, delays) == pytest.approx(0.8, abs=1e-9)


def test_fit_takes_another_term():
    def with_interaction(codes):
        return np.column_stack([model.bit_terms(codes), checkerboard(codes)])
    codes = np.arange(model.CODES)
    delays = line_delays(codes) + 0.8 * checkerboard(codes)
    assert model.delay_error_ps(codes, delays, with_interaction) < 1e-9


def test_fit_refuses_an_undetermined_bit():
    codes = np.arange(32)
    with pytest.raises(ParameterError, match="do not determine"):
        model.fit_line(codes, line_delays(codes))


def test_worst_delay_error_in_either_order(data):
    codes = np.arange(model.CODES)
    bumps = {"0": 0.8, "1": 0.3}
    for line, bump in bumps.items():
        data["lines"][line]["wide"]["delay_ps"] = (line_delays(codes) + bump * checkerboard(codes)).tolist()
    first = model.worst_delay_error(parse_parameters(data))
    swapped = copy.deepcopy(data)
    swapped["lines"]["0"], swapped["lines"]["1"] = data["lines"]["1"], data["lines"]["0"]
    second = model.worst_delay_error(parse_parameters(swapped))
    assert first[0] == pytest.approx(0.8) and first[1:] == ("0", "wide")
    assert second[0] == pytest.approx(0.8) and second[1:] == ("1", "wide")


# comparator and quantizer

def test_late_threshold_follows_the_curve():
    inputs, times = [0.05, 0.5], [1.379, 1.156]
    assert model.late_threshold_lsb(inputs, times, 1.156) == pytest.approx(0.5)
    assert model.late_threshold_lsb(inputs, times, 1.379) == pytest.approx(0.05)
    halfway = model.late_threshold_lsb(inputs, times, (1.156 + 1.379) / 2)
    assert halfway == pytest.approx(math.sqrt(0.05 * 0.5))
    assert model.late_threshold_lsb(inputs, times, 1.379 + 0.223) == pytest.approx(0.005)
    assert model.late_threshold_lsb(inputs, times, 1.156 - 0.223) == pytest.approx(5.0)


def test_ideal_quantizer():
    inputs = np.linspace(-131.3, 131.3, 2000)
    codes, _ = model.convert(inputs, ideal_channel(), 0, 0.0)
    assert np.array_equal(codes, np.clip(np.floor(inputs) + 128, 0, 255))


def test_threshold_and_trim_move_the_codes():
    inputs = np.array([-0.3, 0.2, 2.7, 3.2])
    codes, _ = model.convert(inputs, ideal_channel(offset_lsb=3.0), 0, 0.0)
    assert codes.tolist() == [124, 125, 127, 128]
    codes, _ = model.convert(inputs, ideal_channel(offset_lsb=3.0), 6, 0.0)
    assert codes.tolist() == [127, 128, 130, 131]


def test_dac_weights_set_the_codes():
    channel = ideal_channel(weights_lsb=np.array([66.0, 32, 16, 8, 4, 2, 1]))
    codes, _ = model.convert(np.array([-1.5, 0.5, 2.5, 3.5]), channel, 0, 0.0)
    # a 66 LSB first move makes code 128 three LSB wide
    assert codes.tolist() == [127, 128, 128, 129]


def test_late_last_decision_holds_bit_seven():
    codes, _ = model.convert(np.array([1.005, 1.5]), ideal_channel(), 0, 0.01)
    assert codes.tolist() == [128, 129]


def test_late_first_decision_holds_the_last_bit():
    codes, latch = model.convert(np.full(3, 0.005), ideal_channel(), 0, 0.01, latch=0)
    assert codes.tolist() == [127, 128, 127]
    assert latch == 1
    codes, _ = model.convert(np.full(3, 0.005), ideal_channel(), 0, 0.01, latch=1)
    assert codes.tolist() == [128, 127, 128]


# channels

def test_skew_follows_line_one(data):
    data["skew_ps"]["wide"] = 12.0
    data["lines"]["1"]["wide"]["delay_ps"] = line_delays(np.arange(model.CODES)).tolist()
    converter = Model(parse_parameters(data), "wide")
    assert converter.skew_ps() == pytest.approx(12.0)
    assert converter.skew_ps(33) == pytest.approx(12.0 + WEIGHTS[0])
    assert converter.skew_ps(0) == pytest.approx(12.0 - WEIGHTS[5])


@pytest.mark.parametrize("skew", [20.0, -20.0])
def test_record_samples_at_the_skew(data, skew):
    data["skew_ps"]["wide"] = skew
    quiet(data)
    converter = Model(parse_parameters(data), "wide")
    codes = converter.record(np.random.default_rng(3), FIN, 120.0)
    assert spectrum.residual_skew_ps(codes[0], codes[1], FIN) == pytest.approx(skew, abs=0.5)


@pytest.mark.parametrize("taus", [(60.0, 40.0), (40.0, 60.0)])
def test_wider_bandwidth_samples_later(data, taus):
    quiet(data)
    data["channels"][0]["tau_ps"], data["channels"][1]["tau_ps"] = taus
    converter = Model(parse_parameters(data), "wide")
    codes = converter.record(np.random.default_rng(3), FIN, 120.0)
    omega = 2 * math.pi * FIN
    expected = (math.atan(omega * taus[0] * 1e-12) - math.atan(omega * taus[1] * 1e-12)) / omega * 1e12
    assert abs(expected) == pytest.approx(20.0, abs=0.1)
    assert spectrum.residual_skew_ps(codes[0], codes[1], FIN) == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("taus", [(40.0, 65.0), (65.0, 40.0), (50.0, 50.0)])
def test_each_channel_tracks_through_its_own_pole(data, taus):
    # At 1 MHz a pole of tau delays the input by tau, so the channel with the longer time constant
    # holds the input of tau0 - tau1 earlier than the other, and its amplitude drops by (w tau)^2 / 2.
    quiet(data)
    data["channels"][0]["tau_ps"], data["channels"][1]["tau_ps"] = taus
    data["skew_ps"]["wide"] = 7.0
    converter = Model(parse_parameters(data), "wide")
    frequency = 163 * model.FS / 8192
    inputs = converter.sample(np.random.default_rng(1), [(frequency, 120.0, 0.3)])
    apparent = spectrum.residual_skew_ps(inputs[0], inputs[1], frequency)
    assert apparent == pytest.approx(7.0 + taus[0] - taus[1], abs=0.01)
    for channel, tau in zip(spectrum.channel_fits(inputs[0], inputs[1], frequency), taus):
        assert channel.amplitude == pytest.approx(120.0 / math.hypot(1, 2 * math.pi * frequency * tau * 1e-12),
                                                  rel=1e-9)


def test_each_channel_has_its_own_jitter(data):
    quiet(data)
    data["channels"][1]["jitter_ps"] = 2.0
    converter = Model(parse_parameters(data), "wide")
    frequency = 3997 * model.FS / 8192
    inputs = converter.sample(np.random.default_rng(1), [(frequency, 120.0, 0.3)])
    fits = spectrum.channel_fits(inputs[0], inputs[1], frequency)
    # a jitter of sigma on a slope of A w leaves A w sigma / sqrt(2) rms
    slope = 120.0 * 2 * math.pi * frequency * 1e-12
    assert fits[0].residual_rms < 1e-9
    assert fits[1].residual_rms == pytest.approx(slope * 2.0 / math.sqrt(2), rel=0.05)
    assert parse_parameters(data).jitter_ps == 2.0


def test_tones_add_up(data):
    quiet(data)
    tones = [(1e6, 50.0, 0.1), (7e6, 30.0, 1.2)]
    both = Model(parse_parameters(data), "wide").sample(np.random.default_rng(1), tones)
    apart = [Model(parse_parameters(data), "wide").sample(np.random.default_rng(1), [tone]) for tone in tones]
    assert both == pytest.approx(apart[0] + apart[1], abs=1e-9)
    with pytest.raises(ValueError):
        Model(parse_parameters(data), "wide").sample(np.random.default_rng(1), [(1e6, 50.0)])


def test_records_repeat_with_the_seed(data):
    parameters = parse_parameters(data)
    first = Model(parameters, "wide").record(np.random.default_rng(5), FIN)
    second = Model(parameters, "wide").record(np.random.default_rng(5), FIN)
    third = Model(parameters, "wide").record(np.random.default_rng(6), FIN)
    assert np.array_equal(first, second)
    assert not np.array_equal(first, third)


def sndr(data, seed=1):
    converter = Model(parse_parameters(data), "wide")
    codes = converter.record(np.random.default_rng(seed), FIN).astype(float)
    codes -= codes.mean(axis=1, keepdims=True)
    return spectrum.measure(spectrum.interleave(*codes), FIN)


def test_quantization_alone(data):
    quiet(data)
    assert sndr(data).sndr_db == pytest.approx(49.9, abs=0.3)


def test_noise_costs_one_decibel(data):
    assert sndr(data).sndr_db == pytest.approx(48.9, abs=0.3)


def test_three_picoseconds_give_the_image(data):
    quiet(data)
    data["skew_ps"]["wide"] = 3.0
    measured = sndr(data)
    image = 8192 // 2 - 3997
    level = 10 * math.log10(measured.power[image] / measured.power[3997])
    assert level == pytest.approx(-72.8, abs=1.0)


def test_record_is_fast(data):
    converter = Model(parse_parameters(data), "wide")
    rng = np.random.default_rng(1)
    start = time.process_time()
    converter.record(rng, FIN)
    assert time.process_time() - start < 0.5
