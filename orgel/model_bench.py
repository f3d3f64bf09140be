"""Command benches model and model_mc: this corner's or draw's transistor parameters, then the calibrated model."""

import argparse
import os
import sys
from pathlib import Path

from orgel import calibrate, model, parameters
from orgel.calibration import CalibrationError
from orgel.spectrum import SpectrumError

FIN = 24.4e6
MODEL_SEED = 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("corner", "draw"), help="corner: the model bench; draw: model_mc")
    parser.add_argument("--folder", help="run folder outside signoff")
    parser.add_argument("--corner", default="slow_cold", help="corner of a run outside signoff")
    parser.add_argument("--seed", type=int, help="mismatch seed of a draw outside signoff")
    parser.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH",
                        help="outside signoff, simulate CELL from PATH in place of spice/CELL.sp")
    arguments = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.folder or
                  f"build/model_bench/{arguments.mode}_{arguments.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "parameters.json"
    request = [arguments.mode, "--out", str(path), "--folder", str(folder / "runs"), "--corner", arguments.corner]
    if arguments.seed is not None:
        request += ["--seed", str(arguments.seed)]
    for entry in arguments.netlist:
        request += ["--netlist", entry]
    if parameters.main(request):
        return 1

    try:
        measured = model.load_parameters(path)
        if arguments.mode == "corner":
            worst, line, range_name = model.worst_delay_error(measured)
            print(f"# worst fit error on line {line}, {range_name} range")
            print(f"delay_error_ps = {worst:.4f}")
        result = calibrate.evaluate(measured, "wide", FIN, MODEL_SEED)
    except (model.ParameterError, CalibrationError, SpectrumError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    print(f"# input {result['frequency_hz']:.0f} Hz, trims {result['trims'][0]} and {result['trims'][1]}, "
          f"code 32 to {result['code']}, skew {result['skew_before_ps']:.2f} to {result['skew_after_ps']:.2f} ps")
    print(f"sndr_before_db = {result['sndr_before_db']:.3f}")
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"sfdr_db = {result['sfdr_db']:.3f}")
    print(f"residual_skew_ps = {result['residual_skew_ps']:.3f}")
    print(f"held_blocks = {result['held']}")
    print(f"late_threshold_lsb = {result['late_threshold_lsb']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
