"""Merge the parallel fingers of an extracted netlist into one device with m for simulation.

Fingers on the same nets with the same w, l and model parameters become one instance with m fingers
and the mean junction areas and perimeters, which simulates as the fingers do. The kit's threshold
and mobility mismatch scale with the m*w*l area, as for the separate units of a bank, but its
width and length errors are drawn once for the whole group.
"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
JUNCTIONS = ("ad", "as", "pd", "ps")
REQUIRED = ("w", "l") + JUNCTIONS
NUMBER = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    """The extracted netlist is missing or holds a line this merge does not know."""


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def merge(lines):
    """The netlist with every group of identical parallel MOS fingers as one device with m."""
    head, devices, tail = [], OrderedDict(), []
    inside = False
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            (tail if devices else head).append(line)
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = True
            head.append(line)
            continue
        if keyword == ".ends":
            inside = False
            tail.append(line)
            continue
        if fields[0].startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not expected")
        if not inside or not (keyword.startswith("x") and len(fields) > 5 and fields[5] in MOS):
            (tail if devices else head).append(line)
            continue

        drain, gate, source, bulk, model = fields[1:6]
        parameters = {}
        for field in fields[6:]:
            name, _, text = field.partition("=")
            if not text:
                raise NetlistError(f"line {number}: unparsed parameter {field!r}")
            parameters[name.lower()] = text
        missing = [name for name in REQUIRED if name not in parameters]
        if missing:
            raise NetlistError(f"line {number}: {model} without {', '.join(missing)}")

        # a dummy with every terminal on one net carries no current and no charge
        if drain == gate == source == bulk:
            continue

        count = int(parameters.pop("m", "1"))
        junctions = {name: value(parameters.pop(name)) for name in JUNCTIONS}
        shape = tuple(sorted((name, value(text) if NUMBER.match(text) else text)
                             for name, text in parameters.items()))
        key = (model, gate, bulk, tuple(sorted((drain, source))), shape)
        if key not in devices:
            devices[key] = {"name": fields[0], "nets": (drain, gate, source, bulk), "parameters": parameters,
                            "m": 0, **{name: 0.0 for name in JUNCTIONS}}
        device = devices[key]

        # a finger drawn the other way round brings its source junction to the group's drain
        if drain != device["nets"][0]:
            junctions = {"ad": junctions["as"], "as": junctions["ad"],
                         "pd": junctions["ps"], "ps": junctions["pd"]}
        device["m"] += count
        for name in JUNCTIONS:
            device[name] += count * junctions[name]

    merged = []
    for (model, *_), device in devices.items():
        fixed = " ".join(f"{name}={text}" for name, text in device["parameters"].items())
        means = " ".join(f"{name}={device[name] / device['m']:.6g}" for name in JUNCTIONS)
        merged.append(f"{device['name']} {' '.join(device['nets'])} {model} {fixed} {means} m={device['m']}")
    if not merged:
        raise NetlistError("no MOS device found inside a .subckt")
    return head + merged + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path, help="extracted netlist")
    parser.add_argument("target", type=Path, help="merged netlist to write")
    args = parser.parse_args(argv)
    if not args.source.is_file():
        print(f"merge_parallel: {args.source} is missing", file=sys.stderr)
        return 1
    try:
        lines = merge(args.source.read_text().splitlines())
    except NetlistError as error:
        print(f"merge_parallel: {args.source}: {error}", file=sys.stderr)
        return 1
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(f"* {args.target.name}: parallel fingers of {args.source.name} merged by "
                           "layout/merge_parallel.py\n" + "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
