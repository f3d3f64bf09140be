"""Offset trims and skew calibration of one parameter file on the model, with SNDR before and after."""

import argparse
import math
import sys

import numpy as np

from orgel import calibration, spectrum
from orgel.calibration import CalibrationError
from orgel.model import BLOCK, FS, FULL_SCALE_LSB, MID_CODE, Model, ParameterError, Parameters, \
    load_parameters
from orgel.spectrum import SpectrumError

RECORD = 2 * BLOCK
PHASE = 0.3


def check_frequency(frequency, fs=FS):
    """The model's input frequency, refused at fs/2 and outside (0, fs/2).

    Only the record that the model converts needs it. The loop itself never sees it.
    """
    if isinstance(frequency, bool) or not isinstance(frequency, (int, float, np.floating)) \
            or not math.isfinite(frequency):
        raise CalibrationError(f"input frequency {frequency!r} is not a number")
    if frequency == fs / 2:
        raise CalibrationError(f"input at exactly fs/2 ({fs / 2:.6g} Hz): the skew cost has no gradient there")
    if not 0 < frequency < fs / 2:
        raise CalibrationError(f"input frequency {frequency:.6g} Hz is outside (0, fs/2) with fs = {fs:.6g} Hz")
    return float(frequency)


def coherent_frequency(frequency, fs=FS, count=RECORD):
    """The odd bin nearest frequency in a record of count samples, and its exact frequency.

    An odd bin shares no factor with the record length, so every sample of the record falls on
    its own phase of the input. With few distinct phases the cost sees few distinct errors, as
    Section 3.8 of "Timing Skew Calibration for Time Interleaved Analog to Digital Converters"
    shows for a rational fin/fs.
    """
    check_frequency(frequency, fs)
    target = frequency * count / fs
    signal = min(count // 2 - 1, max(1, 2 * round((target - 1) / 2) + 1))
    return signal, signal * fs / count


def figures(record, frequency):
    """SNDR, SFDR and residual skew of one block after mean subtraction."""
    first = record[0] - record[0].mean()
    second = record[1] - record[1].mean()
    measured = spectrum.measure(spectrum.interleave(first, second), frequency)
    return measured, spectrum.residual_skew_ps(first, second, frequency)


def evaluate(parameters, range_name, frequency, seed, blocks=calibration.BLOCKS, amplitude_lsb=FULL_SCALE_LSB):
    """Trim, calibrate from code 32 and measure one parameter file at the coherent bin nearest frequency."""
    if blocks < 1:
        raise CalibrationError(f"{blocks} calibration blocks, at least one needed")
    if not isinstance(parameters, Parameters):
        parameters = load_parameters(parameters)
    signal_bin, exact = coherent_frequency(frequency)
    model = Model(parameters, range_name)
    span = parameters.line(1, "wide").span_ps
    rng = np.random.default_rng(seed)

    trim = calibration.trim_offsets(model, rng)

    model.code = MID_CODE
    skew_before = model.skew_ps()
    first = []
    steps = calibration.calibrate(model, lambda: model.record(rng, exact, amplitude_lsb, PHASE), blocks, span,
                                  on_record=lambda block, record: first.append(record) if not block else None)
    before, _ = figures(first[0], exact)
    held = calibration.held_blocks(steps)

    after_record = model.record(rng, exact, amplitude_lsb, PHASE)
    after, residual = figures(after_record, exact)
    return {
        "corner": parameters.corner,
        "parameter_seed": parameters.seed,
        "netlist": parameters.netlist,
        "estimates": parameters.estimates,
        "range": range_name,
        "frequency_hz": exact,
        "signal_bin": signal_bin,
        "seed": seed,
        "trims": trim.codes,
        "trim_means": trim.means,
        "late_threshold_lsb": model.late_lsb,
        "wide_span_ps": span,
        "steps": steps,
        "held": len(held),
        "held_reason": held[-1].held if held else None,
        "code": model.code,
        "pinned": calibration.pinned(steps),
        "skew_before_ps": skew_before,
        "skew_after_ps": model.skew_ps(),
        "sndr_before_db": before.sndr_db,
        "sndr_db": after.sndr_db,
        "sfdr_db": after.sfdr_db,
        "spur_bin": after.spur_bin,
        "residual_skew_ps": residual,
        "record_before": first[0],
        "record_after": after_record,
    }


def report(result, out=None):
    out = out or sys.stdout
    draw = "nominal" if result["parameter_seed"] is None else f"draw {result['parameter_seed']}"
    print(f"# model of {result['corner']}, {draw}, {result['netlist']}", file=out)
    if result["estimates"]:
        print(f"# .noise estimates: {', '.join(result['estimates'])}", file=out)
    print(f"# {result['range']} range, input {result['frequency_hz']:.6f} Hz (bin {result['signal_bin']} of "
          f"{RECORD}), seed {result['seed']}", file=out)
    print(f"# offset trims {result['trims'][0]} and {result['trims'][1]}, late decisions below "
          f"{result['late_threshold_lsb']:.4f} LSB", file=out)
    print("# block code e implied_skew_ps resolution_ps mu d next_code", file=out)
    for step in result["steps"]:
        if step.held:
            print(f"# {step.block:3d} {step.code:2d} held: {step.held}", file=out)
            continue
        print(f"# {step.block:3d} {step.code:2d} {step.cost:+.4e} {step.implied_skew_ps:+8.2f} "
              f"{step.resolution_ps:6.2f} {step.mu:8.1f} {step.delay:7.3f} {step.next_code:2d}", file=out)
    print(f"frequency_hz = {result['frequency_hz']:.6f}", file=out)
    print(f"trim0 = {result['trims'][0]}", file=out)
    print(f"trim1 = {result['trims'][1]}", file=out)
    print(f"start_code = {MID_CODE}", file=out)
    print(f"code = {result['code']}", file=out)
    print(f"pinned = {'none' if result['pinned'] is None else result['pinned']}", file=out)
    print(f"held = {result['held']}", file=out)
    if result["held"]:
        print(f"# {result['held']} of {len(result['steps'])} blocks held, the last one with {result['held_reason']}",
              file=out)
    print(f"skew_before_ps = {result['skew_before_ps']:.2f}", file=out)
    print(f"skew_after_ps = {result['skew_after_ps']:.2f}", file=out)
    print(f"sndr_before_db = {result['sndr_before_db']:.2f}", file=out)
    print(f"sndr_db = {result['sndr_db']:.2f}", file=out)
    print(f"sfdr_db = {result['sfdr_db']:.2f}", file=out)
    print(f"residual_skew_ps = {result['residual_skew_ps']:.2f}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m orgel.calibrate", description=__doc__)
    parser.add_argument("parameters", help="parameter file written by orgel.parameters")
    parser.add_argument("--range", default="wide", choices=("wide", "fine"))
    parser.add_argument("--fin", type=float, default=24.4e6, help="input frequency (Hz), moved to an odd bin")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--blocks", type=int, default=calibration.BLOCKS)
    arguments = parser.parse_args(argv)
    if arguments.blocks < 1:
        parser.error("--blocks must be at least 1")
    try:
        report(evaluate(arguments.parameters, arguments.range, arguments.fin, arguments.seed, arguments.blocks))
    except (CalibrationError, ParameterError, SpectrumError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
