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


def test_decision_window_reaches_a_fortieth_of_an_lsb():
    guess, span, halvings = parameters.decision_window({"offset_lsb": -1.3, "bracket_lsb": 0.5})
    assert guess == -1.3
    assert span >= 0.25 + 0.1 - 1e-9
    assert 2 * span / 2 ** halvings <= 0.025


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
