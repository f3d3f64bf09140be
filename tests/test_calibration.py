import copy
import json
import math

import numpy as np
import pytest

from orgel import calibrate, calibration, model, spectrum
from orgel.calibration import CalibrationError
from orgel.model import Model, parse_parameters

CASE = "tests/cases/model_ideal.json"
FIN = 3997 * model.FS / 8192
SPAN = 63 * 4.5


@pytest.fixture
def data():
    with open(CASE) as handle:
        return json.load(handle)


def with_skew(data, skew):
    data = copy.deepcopy(data)
    data["skew_ps"] = {"wide": skew, "fine": skew}
    return parse_parameters(data)


def block(data, skew=0.0, seed=2, frequency=FIN):
    converter = Model(with_skew(data, skew), "wide")
    return converter.record(np.random.default_rng(seed), frequency)


def bin_frequency(frequency):
    """The nearest bin of an 8192-sample record, so every tone is coherent in a block."""
    return round(frequency * calibrate.RECORD / model.FS) * model.FS / calibrate.RECORD


def run_loop(data, skew, tones, seed=1, blocks=calibration.BLOCKS, range_name="wide"):
    """The loop from code 32 on the model converting a sum of tones, after the offset trims."""
    converter = Model(with_skew(data, skew), range_name)
    rng = np.random.default_rng(seed)
    calibration.trim_offsets(converter, rng)
    converter.code = model.MID_CODE
    steps = calibration.calibrate(converter, lambda: converter.record_tones(rng, tones), blocks)
    return converter, steps


# skew loop

@pytest.mark.parametrize("skew", [30.0, -30.0])
def test_known_skew_drives_the_code_the_right_way(data, skew):
    result = calibrate.evaluate(with_skew(data, skew), "wide", 24.4e6, seed=1)
    first = result["steps"][0]
    assert first.code == model.MID_CODE
    assert math.copysign(1, model.MID_CODE - first.next_code) == math.copysign(1, skew)
    assert abs(result["skew_after_ps"]) <= 4.5
    assert abs(result["residual_skew_ps"]) <= 4.5
    assert result["sndr_db"] > result["sndr_before_db"] + 1.0
    assert result["pinned"] is None


def test_thirty_picoseconds_settle_within_thirty_blocks(data):
    result = calibrate.evaluate(with_skew(data, 30.0), "wide", 24.4e6, seed=7)
    # 30 ps at 4.5 ps a code wants code 25.3
    settled = [step.block for step in result["steps"] if step.next_code in (25, 26)]
    assert settled and settled[0] < 15
    assert all(step.next_code in (24, 25, 26, 27) for step in result["steps"][15:])


def test_fine_range_settles(data):
    result = calibrate.evaluate(with_skew(data, 10.0), "fine", 24.4e6, seed=3)
    assert abs(result["skew_after_ps"]) <= 0.75
    assert result["code"] in (18, 19)


def test_step_size(data):
    statistics = calibration.block_statistics(block(data))
    assert calibration.step_size(statistics, 4.5) == pytest.approx(3344, rel=0.02)
    with pytest.raises(CalibrationError, match="run away"):
        calibration.step_size(statistics, -4.5)


@pytest.mark.parametrize("frequency", [5e6, 10e6, 20e6, 24.4e6])
def test_first_step_takes_the_loop_gain_of_the_skew_at_any_frequency(data, frequency):
    # 30 ps at 4.5 ps a code is 6.67 codes, and the first block removes 35 % of it, 2.33 codes
    tone = [(bin_frequency(frequency), 128.0, 0.3)]
    firsts = [run_loop(data, 30.0, tone, seed, blocks=1)[1][0] for seed in (1, 2, 3)]
    assert not any(step.held for step in firsts)
    assert np.mean([step.delay for step in firsts]) == pytest.approx(model.MID_CODE - 0.35 * 30.0 / 4.5, abs=0.3)


@pytest.mark.parametrize("skew, end", [(200.0, 0), (-200.0, 63)])
def test_skew_beyond_the_reach_pins_the_code(data, skew, end):
    result = calibrate.evaluate(with_skew(data, skew), "wide", 24.4e6, seed=1)
    assert result["code"] == end
    assert result["pinned"] == end


def test_swapped_channels_give_the_same_worst(data):
    # channel 1 samples 40 ps after channel 0 and tracks 10 ps faster; swapped, it samples 40 ps before
    data["channels"][0].update(offset_lsb=1.2, tau_ps=55.0, weights_lsb=[64.3, 32.1, 16.0, 8.0, 4.0, 2.0, 1.0])
    data["channels"][1].update(offset_lsb=-0.7, tau_ps=45.0, weights_lsb=[63.6, 31.9, 16.1, 8.0, 4.0, 2.0, 1.0])
    swapped = copy.deepcopy(data)
    swapped["channels"].reverse()
    results = {}
    for name, values, skew in (("forward", data, 40.0), ("swapped", swapped, -40.0)):
        results[name] = [calibrate.evaluate(with_skew(values, skew), "wide", 24.4e6, seed) for seed in (1, 2, 3)]
    forward, backward = results["forward"], results["swapped"]
    assert forward[0]["skew_before_ps"] == -backward[0]["skew_before_ps"]
    for key in ("sndr_before_db", "sndr_db"):
        assert min(r[key] for r in forward) == pytest.approx(min(r[key] for r in backward), abs=0.3)
    assert min(r["sndr_before_db"] for r in forward) < 46

    # the loop ends on either side of the best code, so the residual is the same to within one code
    for name in results:
        assert max(abs(r["residual_skew_ps"]) for r in results[name]) < 4.5


# offset trim

def test_offset_clips_without_trim_and_not_with_it(data):
    data["channels"][0]["offset_lsb"] = 3.0
    parameters = parse_parameters(data)

    def measure(converter, rng):
        codes = converter.record(rng, FIN)
        centred = codes - codes.mean(axis=1, keepdims=True)
        return np.count_nonzero(codes[0] == 0), spectrum.measure(spectrum.interleave(*centred), FIN).sndr_db

    untrimmed = Model(parameters, "wide")
    clipped, sndr_untrimmed = measure(untrimmed, np.random.default_rng(1))

    trimmed = Model(parameters, "wide")
    rng = np.random.default_rng(1)
    trim = calibration.trim_offsets(trimmed, rng)
    held, sndr_trimmed = measure(trimmed, rng)

    # a 128 LSB sine spends 4 % of its samples at code 0 anyway, and 8 % with 3 LSB clipped off
    assert trim.codes == (6, 0)
    assert clipped > 280 and sndr_untrimmed < 46
    assert held < 200 and sndr_trimmed > 48


@pytest.mark.parametrize("offset, code", [(2.2, 4), (-2.2, -4), (7.4, 15), (9.0, 15), (-9.0, -15)])
def test_trim_search(data, offset, code):
    data["channels"][1]["offset_lsb"] = offset
    converter = Model(parse_parameters(data), "wide")
    assert calibration.trim_offsets(converter, np.random.default_rng(1)).codes == (0, code)
    assert converter.trims == [0, code]


def test_noiseless_trim_sits_next_to_the_crossing():
    means = np.array([127.0] * 20 + [128.0] * 11)
    assert calibration.pick_trim(means) in (4, 5)
    assert calibration.pick_trim(np.full(31, 127.0)) == 15
    assert calibration.pick_trim(np.full(31, 128.0)) == -15


# refusals

def test_half_the_rate_is_refused(data):
    with pytest.raises(CalibrationError, match="fs/2"):
        calibrate.evaluate(with_skew(data, 0.0), "wide", model.FS / 2, seed=1)
    with pytest.raises(calibration.HeldBlock, match="too little gradient in the block"):
        calibration.block_error(block(data, 30.0, frequency=model.FS / 2), SPAN)
    converter, steps = run_loop(data, 30.0, [(model.FS / 2, 128.0, 0.3)], blocks=5)
    assert all(step.held and "too little gradient" in step.held for step in steps)
    assert converter.code == model.MID_CODE


@pytest.mark.parametrize("frequency", [0.0, -1e6, 30e6, math.nan])
def test_frequency_outside_the_band_is_refused(data, frequency):
    with pytest.raises(CalibrationError):
        calibrate.evaluate(with_skew(data, 0.0), "wide", frequency, seed=1)


def garble(record, kind):
    first, second = record[0].astype(float), record[1].astype(float)
    if kind == "nan":
        second[10] = math.nan
    elif kind == "above":
        first[7] = 256
    elif kind == "below":
        second[7] = -1
    elif kind == "fraction":
        first[3] += 0.5
    elif kind == "unequal":
        second = second[:-1]
    elif kind == "short":
        first, second = first[:-1], second[:-1]
    elif kind == "empty":
        first, second = first[:0], second[:0]
    elif kind == "one channel":
        return [first]
    elif kind == "missing":
        return None
    elif kind == "text":
        return [first.astype(str), second]
    return [first, second]


@pytest.mark.parametrize("kind, message", [
    ("nan", "not finite"), ("above", "outside"), ("below", "outside"), ("fraction", "whole"),
    ("unequal", "4095 codes"), ("short", "4095 codes"), ("empty", "0 codes"), ("one channel", "two channels"),
    ("missing", "no record"), ("text", "not a list of codes"),
])
def test_garbled_record_is_refused(data, kind, message):
    record = block(data)
    calibration.block_statistics(record)
    with pytest.raises(CalibrationError, match=message):
        calibration.block_statistics(garble(record, kind))


def test_record_without_input_is_held(data):
    converter = Model(with_skew(data, 0.0), "wide")
    record = converter.record(np.random.default_rng(1), FIN, amplitude_lsb=0.0)
    with pytest.raises(calibration.HeldBlock, match="too little gradient in the block.*no input"):
        calibration.block_error(record, SPAN)


@pytest.mark.parametrize("shift", [1, -1])
@pytest.mark.parametrize("frequency, spread", [(FIN, 2.0), (bin_frequency(10e6), 5.0), (181 * model.FS / 8192, 40.0),
                                               (49 * model.FS / 8192, 150.0)])
def test_record_paired_one_sample_off_is_refused(data, shift, frequency, spread):
    # one block reads about 0.6 ps rms of noise at 24.4 MHz, 9 ps at 1.1 MHz and 40 ps at 0.3 MHz,
    # where the loop holds, yet a record paired a sample off reads half a period and is refused
    record = block(data, frequency=frequency)
    assert abs(calibration.block_statistics(record).skew_ps) < spread
    mispaired = [record[0], np.roll(record[1], shift)]
    with pytest.raises(CalibrationError, match="a sample off") as refusal:
        calibration.block_error(mispaired, SPAN)
    assert refusal.type is CalibrationError


def test_implied_skew_matches_the_model(data):
    for skew in (-60.0, 25.0):
        skews = [calibration.block_error(block(data, skew, seed), SPAN).skew_ps for seed in range(4)]
        assert np.mean(skews) == pytest.approx(skew, abs=1.0)


def test_skew_beyond_the_wide_span_is_refused(data):
    with pytest.raises(CalibrationError, match="beyond the wide span"):
        calibrate.evaluate(with_skew(data, 300.0), "wide", 24.4e6, seed=1)


def test_refusal_sets_no_code(data):
    converter = Model(with_skew(data, 300.0), "wide")
    rng = np.random.default_rng(1)
    with pytest.raises(CalibrationError, match="beyond the wide span"):
        calibration.calibrate(converter, lambda: converter.record(rng, FIN))
    assert converter.code == model.MID_CODE


def test_refusal_later_in_the_loop_puts_the_start_code_back(data):
    converter = Model(with_skew(data, 30.0), "wide")
    record = converter.record
    blocks = []

    def mispaired(*arguments, **options):
        codes = record(*arguments, **options)
        blocks.append(converter.code)
        return codes if len(blocks) < 5 else np.array([codes[0], np.roll(codes[1], 1)])

    converter.record = mispaired
    rng = np.random.default_rng(1)
    with pytest.raises(CalibrationError, match="a sample off"):
        calibration.calibrate(converter, lambda: converter.record(rng, FIN))
    assert blocks[-1] < model.MID_CODE
    assert converter.code == model.MID_CODE


# inputs over the band

@pytest.mark.parametrize("skew, codes", [(30.0, (25, 26)), (-30.0, (38, 39))])
@pytest.mark.parametrize("frequency", [10e6, 24.4e6, 24.4123457e6])
def test_middle_and_near_nyquist_inputs_converge(data, frequency, skew, codes):
    # +-30 ps at 4.5 ps a code wants code 25.3 or 38.7; the last input is not on a bin of the block
    frequency = frequency if frequency % 1e3 else bin_frequency(frequency)
    converter, steps = run_loop(data, skew, [(frequency, 128.0, 0.3)])
    assert not calibration.held_blocks(steps)
    assert all(step.next_code in codes for step in steps[12:])
    assert abs(converter.skew_ps()) <= 4.5


@pytest.mark.parametrize("frequency", [0.3e6, 24.95e6])
def test_low_and_nyquist_inputs_hold_the_code(data, frequency):
    # a full-scale sine carries too little gradient below about 1.8 MHz and within 0.13 MHz of fs/2
    converter, steps = run_loop(data, 30.0, [(bin_frequency(frequency), 128.0, 0.3)])
    assert len(calibration.held_blocks(steps)) == len(steps)
    assert all("too little gradient in the block" in step.held for step in steps)
    assert not any("sample off" in step.held for step in steps)
    assert converter.code == model.MID_CODE


def test_small_input_is_held_for_its_noise(data):
    converter, steps = run_loop(data, 30.0, [(FIN, 2.0, 0.3)], blocks=5)
    assert all("for its noise" in step.held for step in steps)
    assert converter.code == model.MID_CODE


@pytest.mark.parametrize("skew, codes", [(30.0, (25, 26)), (-30.0, (38, 39))])
@pytest.mark.parametrize("tones", [
    [(7e6, 60.0, 0.3), (19e6, 60.0, 1.1)],
    [(3e6, 40.0, 0.3), (11e6, 40.0, 2.0), (23e6, 40.0, 4.0)],
    # a 20 MHz carrier with 60 % amplitude modulation at 1 MHz
    [(20e6, 80.0, 0.3), (19e6, 24.0, 0.3), (21e6, 24.0, 0.3)],
])
def test_records_of_several_tones_converge(data, tones, skew, codes):
    tones = [(bin_frequency(frequency), amplitude, phase) for frequency, amplitude, phase in tones]
    converter, steps = run_loop(data, skew, tones, blocks=40)
    assert not calibration.held_blocks(steps)
    assert all(step.next_code in codes for step in steps[25:])


def test_two_low_tones_hold_the_code(data):
    tones = [(bin_frequency(0.2e6), 60.0, 0.3), (bin_frequency(0.5e6), 60.0, 1.0)]
    converter, steps = run_loop(data, 30.0, tones, blocks=10)
    assert len(calibration.held_blocks(steps)) == 10
    assert converter.code == model.MID_CODE


@pytest.mark.parametrize("seed", [1, 2, 3, 4, 5, 6])
def test_loop_leaves_the_code_nearer_zero_skew_at_a_large_carry(data, seed):
    # a 14 ps carry from code 31 to 32: channel 1 is 3.5 ps early at code 31 and 10.5 ps late at 32
    codes = np.arange(model.CODES)
    data["lines"]["1"]["wide"]["delay_ps"] = (450.0 + 4.5 * codes + 9.5 * (codes >= 32)).tolist()
    converter, steps = run_loop(data, 10.5, [(FIN, 128.0, 0.3)], seed)
    assert {step.next_code for step in steps[-10:]} == {31, 32}
    assert converter.code == 31
    assert converter.skew_ps() == pytest.approx(-3.5)


def test_settled_code_takes_the_most_frequent_of_the_last_blocks():
    def step(code, held=None):
        return calibration.Step(0, code, 0.0, 0.0, 0.0, 1.0, float(code), code, held)
    steps = [step(40)] * 5 + [step(31), step(32), step(31), step(31), step(32, "held")] + [step(31), step(32)] * 3
    assert calibration.settled_code(steps, 32) == 31
    assert calibration.settled_code(steps[:-1], 31) == 31
    assert calibration.settled_code([step(20), step(21)], 21) == 21
    assert calibration.settled_code([step(20, "held")], 33) == 33


def test_unequal_bandwidths_are_calibrated_as_skew(data):
    # channel 1 tracks 20 ps slower, so it holds the input of 20 ps earlier and the loop delays it
    data["channels"][0]["tau_ps"] = 40.0
    data["channels"][1]["tau_ps"] = 60.0
    converter, steps = run_loop(data, 0.0, [(FIN, 128.0, 0.3)])
    assert all(step.next_code in (36, 37) for step in steps[12:])


# command line

def test_coherent_frequency():
    assert calibrate.coherent_frequency(24.4e6) == (3997, pytest.approx(24.395751953125e6))
    assert calibrate.coherent_frequency(24.999e6)[0] == 4095
    assert calibrate.coherent_frequency(1e3)[0] == 1
    with pytest.raises(CalibrationError, match="fs/2"):
        calibrate.coherent_frequency(25e6)


def test_command_prints_its_figures(capsys):
    assert calibrate.main([CASE, "--range", "wide", "--fin", "24.4e6", "--seed", "1"]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line and not line.startswith("#"))
    assert float(figures["frequency_hz"]) == pytest.approx(24.395751953125e6)
    assert float(figures["sndr_db"]) == pytest.approx(48.9, abs=0.3)
    assert float(figures["sfdr_db"]) > 60
    assert abs(float(figures["residual_skew_ps"])) < 1
    assert figures["pinned"] == "none"
    assert figures["held"] == "0"
    assert sum(1 for line in lines if line.startswith("#  ")) == calibration.BLOCKS


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert calibrate.main([str(tmp_path / "none.json")]) == 1
    assert "missing" in capsys.readouterr().err


def test_command_refuses_half_the_rate(capsys):
    assert calibrate.main([CASE, "--fin", "25e6"]) == 1
    assert "fs/2" in capsys.readouterr().err
