"""Checks of the parameter runs' tables and helpers that need no simulation."""

import math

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
