"""Checks of the parameter runs' tables and helpers that need no simulation."""

import argparse
import math
import re

import numpy as np
import pytest

from orgel import model, parameters


def test_draw_codes_determine_the_line_fit():
    codes = np.array(parameters.CLOCK_CODES)
    assert len(set(parameters.CLOCK_CODES)) == len(codes)
    terms = model.line_terms(codes)
    assert np.linalg.matrix_rank(terms) == terms.shape[1]


def test_draw_codes_turn_banks_off_only_on_held_steps():
    # a step that clears a bit needs two cycles, every other step one
    steps = zip(parameters.CLOCK_CODES, parameters.CLOCK_CODES[1:], parameters.CLOCK_CYCLES,
                parameters.CLOCK_CYCLES[1:])
    for before, after, cycle, following in steps:
        cleared = before & ~after
        assert following - cycle == (2 if cleared else 1), (before, after)


def conversion(points, latch=(0.1e-9,)):
    """A conversion's decisions as (input in LSB, time in s) on t = 1.0 ns - 0.1 ns ln|x|, less a 0.1 ns latch."""
    return {"decisions": [(x, (1.0 - 0.1 * math.log(x)) * 1e-9 - 0.1e-9) for x in points], "latch_s": list(latch)}


def test_decision_curve_known_answer():
    curve = parameters.decision_curve([conversion([0.25, 3.7, 1.75, 0.75, 0.25])])
    expected = [1.0 - 0.1 * math.log(size) for size in parameters.FIT_SIZES]
    assert curve["time_ns"] == pytest.approx(expected, abs=1e-9)
    assert curve["latch_ns"] == pytest.approx(0.1)


def test_decision_curve_either_channel_order():
    first = conversion([0.25, 3.7, 1.75])
    second = conversion([0.5, 2.5, 6.0], latch=(0.1e-9, 0.1e-9))
    assert parameters.decision_curve([first, second])["time_ns"] == \
        pytest.approx(parameters.decision_curve([second, first])["time_ns"])


def test_decision_curve_leaves_out_large_inputs():
    points = conversion([0.25, 3.7, 1.75])
    points["decisions"].append((40.0, 5e-9))
    assert parameters.decision_curve([points])["time_ns"][0] == pytest.approx(1.0 - 0.1 * math.log(0.05))


def test_decision_curve_refuses_missing_flips_and_narrow_or_rising_inputs():
    with pytest.raises(parameters.ParameterError, match="flipped"):
        parameters.decision_curve([conversion([0.25, 3.7, 1.75], latch=())])
    with pytest.raises(parameters.ParameterError, match="factor of 2"):
        parameters.decision_curve([conversion([0.25, 0.3, 0.26])])
    rising = {"decisions": [(0.25, 0.5e-9), (1.0, 0.7e-9), (4.0, 0.9e-9)], "latch_s": [0.1e-9]}
    with pytest.raises(parameters.ParameterError, match="do not fall"):
        parameters.decision_curve([rising])


def test_capture_follows_the_low_phase():
    assert parameters.capture_ns(1.6e-9) == pytest.approx(1.6 - (0.47 * 3.333 - 1.2))
    with pytest.raises(parameters.ParameterError):
        parameters.capture_ns(1.0e-9)


def test_substitute_refuses_a_missing_parameter():
    text = "* deck\n.param guess=0\n.param span=0.3\n"
    assert ".param span=0.4" in parameters.substitute(text, {"span": 0.4})
    with pytest.raises(parameters.ParameterError):
        parameters.substitute(text, {"halvings": 4})


def test_check_refuses_a_value_that_is_not_finite():
    result = {
        "lines": {"0": {"wide": {"codes": [32], "delay_ps": [500.0]}}},
        "channels": [{"weights_lsb": [64.0, 32.0, 16.0, 8.0, 4.0, 2.0, 1.0], "offset_lsb": math.nan}],
        "decision": {"input_lsb": [0.05, 0.5], "time_ns": [1.0, 0.9]},
    }
    with pytest.raises(parameters.ParameterError):
        parameters.check(result)


# jitter and noise of each channel

def stage_lines(receiver, channels):
    """Log lines of the jitter stages: the receiver's shared ones, then each channel's own."""
    lines = [f"stage both {stage} = {sigma} {slew} 1" for stage, (sigma, slew) in enumerate(receiver)]
    for channel, stages in channels.items():
        lines += [f"stage {channel} {parameters.RECEIVER_STAGES + stage} = {sigma} {slew} 1"
                  for stage, (sigma, slew) in enumerate(stages)]
    return "\n".join(lines) + "\n"


def test_jitter_adds_the_receiver_to_each_channel():
    # 1 mV of noise on a 1 V/ns edge is 1 ps; the receiver gives 0.3 ps, channel 0 0.4 ps, channel 1 1.2 ps
    receiver = [(0.3e-3, 1e9)] + [(0.0, 1e9)] * 4
    channels = {"0": [(0.4e-3, -1e9)] + [(0.0, 1e9)] * 8, "1": [(0.0, 1e9)] * 8 + [(1.2e-3, 1e9)]}
    text = stage_lines(receiver, channels)
    assert parameters.jitter_from(text, "model_clock", 0) == pytest.approx(0.5)
    assert parameters.jitter_from(text, "model_clock", 1) == pytest.approx(math.hypot(0.3, 1.2))
    swapped = stage_lines(receiver, {"0": channels["1"], "1": channels["0"]})
    assert parameters.jitter_from(swapped, "model_clock", 1) == pytest.approx(0.5)


def test_jitter_refuses_a_missing_stage_or_edge():
    receiver = [(0.3e-3, 1e9)] * 5
    stages = [(0.4e-3, 1e9)] * 9
    text = stage_lines(receiver, {"0": stages})
    with pytest.raises(parameters.ParameterError, match="stage lines for channel 1"):
        parameters.jitter_from(text, "model_clock", 1)
    with pytest.raises(parameters.ParameterError, match="stage lines"):
        parameters.jitter_from(stage_lines(receiver[:4], {"0": stages}), "model_clock", 0)
    broken = text.replace("stage 0 7 = 0.0004 1000000000.0 1", "stage 0 7 = 0.0004 1000000000.0 0")
    with pytest.raises(parameters.ParameterError, match="edge not found"):
        parameters.jitter_from(broken, "model_clock", 0)


def test_channel_figures_take_each_channel_own_noise_and_jitter():
    conversion = {"offset_lsb": 0.3, "weights_lsb": [64.0, 32.0, 16.0, 8.0, 4.0, 2.0, 1.0], "trim_step_lsb": 0.5,
                  "gain": 0.8 * parameters.LSB, "integration_s": 0.4e-9}
    # a comparator density that gives 0.12 LSB after a 0.4 ns integration, and kT/C of 0.09 LSB
    density = (0.12 * 0.8 * parameters.LSB) ** 2 * 2 * 0.4e-9
    slow = parameters.channel_figures(conversion, {"tau_s": 65e-12, "ktc_v": 0.09 * parameters.LSB,
                                                   "density_v2hz": density}, 0.45)
    fast = parameters.channel_figures(conversion, {"tau_s": 55e-12, "ktc_v": 0.0, "density_v2hz": density}, 0.38)
    assert slow["tau_ps"] == pytest.approx(65.0) and fast["tau_ps"] == pytest.approx(55.0)
    assert slow["noise_lsb"] == pytest.approx(0.15) and fast["noise_lsb"] == pytest.approx(0.12)
    assert slow["jitter_ps"] == 0.45 and fast["jitter_ps"] == 0.38


def test_channel_readings_follow_the_deck_timing():
    deck = (parameters.ROOT / "benches" / "model_channel.sp").read_text()
    values = dict(re.findall(r"(\w+)=\{?([^\s}]+)\}?", " ".join(re.findall(r"^\.param (.*)$", deck, re.M))))
    first = float(values["first"].rstrip("n")) * 1e-9
    assert first == pytest.approx(parameters.CHANNEL_FIRST)
    assert float(re.search(r"let first = (\S+)", deck).group(1)) == pytest.approx(parameters.CHANNEL_FIRST)
    moves = [float(re.search(r"\+([\d.]+)n$", values[name]).group(1)) * 1e-9 for name in ("m5", "m6", "m4", "m3", "r0")]
    start = parameters.CHANNEL_FIRST + 4.5 * parameters.PERIOD
    assert parameters.CHANNEL_MOVES == pytest.approx(list(start + np.cumsum(moves)), abs=1e-15)
    clear = re.search(r"let clear = first \+ 4.5 \* period \+ (\S+)", deck).group(1)
    assert float(clear) == pytest.approx(parameters.CHANNEL_MOVES[-1] - start)


def test_netlist_override_needs_an_existing_file_outside_signoff(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    copy = tmp_path / "channel.sp"
    copy.write_text("* channel\n")
    arguments = argparse.Namespace(mode="corner", corner="typical", seed=None, folder=str(tmp_path / "run"),
                                   netlist=[f"channel={copy}"])
    assert parameters.settings(arguments)["netlists"] == {"channel": copy.resolve()}
    for entry in (f"channel={tmp_path / 'none.sp'}", "channel", f"={copy}"):
        arguments.netlist = [entry]
        with pytest.raises(parameters.ParameterError, match="--netlist"):
            parameters.settings(arguments)
    monkeypatch.setenv("SIGNOFF_HEADER", str(copy))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(copy))
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    arguments.netlist = [f"channel={copy}"]
    with pytest.raises(parameters.ParameterError, match="outside signoff"):
        parameters.settings(arguments)


def test_clock_falls_finds_a_late_receiver_edge_and_refuses_a_missing_one():
    # CK falls 0.9 ns after the bench clock in cycle 3 and not at all in cycle 4
    time = np.linspace(0, 20e-9, 20001)
    falls = [parameters.START + (cycle + 0.5) * parameters.PERIOD + 0.9e-9 for cycle in (2, 3)]
    clock = np.ones_like(time)
    for fall in falls:
        clock[(time > fall) & (time < fall + parameters.PERIOD / 2)] = 0.0
    assert parameters.clock_falls(time, clock, 0.5, [2, 3]) == pytest.approx(falls, abs=2e-12)
    with pytest.raises(parameters.ParameterError, match="cycle 4"):
        parameters.clock_falls(time, clock, 0.5, [4])
