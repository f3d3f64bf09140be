"""Plain-ngspice model header for one locked corner, for runs outside signoff."""

import argparse
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "orgel_skew.limits.toml"
CONFIG = ROOT / "signoff" / "orgel_skew.toml"
MODELS = "{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi"

# Crossings of the specification's ranges that no locked corner names, run once outside CI.
# logic_delay follows the supply: the slow budget at 1.08 V, the fast one at 1.32 V.
CROSSINGS = {
    "slow_cold_high": {"process": "ss", "vdd": 1.32, "temp": -40, "params": {"logic_delay": 0.45e-9}},
    "fast_hot_low": {"process": "ff", "vdd": 1.08, "temp": 85, "params": {"logic_delay": 0.70e-9}},
    "slow_passives_fast": {"process": "ss", "vdd": 1.08, "temp": -40, "res": "bcs", "cap": "bcs",
                           "params": {"logic_delay": 0.70e-9}},
    "fast_passives_slow": {"process": "ff", "vdd": 1.32, "temp": -40, "res": "wcs", "cap": "wcs",
                           "params": {"logic_delay": 0.25e-9}},
}

RES = {"typ": "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}
CAP = {"typ": "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}
HBT = {"typ": "hbt_typ", "wcs": "hbt_wcs", "bcs": "hbt_bcs"}


def corners(limits=LIMITS):
    """The locked corners, then the crossings."""
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    named = {entry["name"]: entry for entry in table["corner"]}
    for name, crossing in CROSSINGS.items():
        if name in named:
            raise SystemExit(f"crossing {name!r} has the name of a locked corner")
        named[name] = crossing
    return named


def header(name, seed=None, limits=LIMITS):
    """Model, temperature and parameter lines of corner `name`; a seed selects the mismatch libraries."""
    table = corners(limits)
    if name not in table:
        raise SystemExit(f"unknown corner {name!r}; the corners and crossings are {', '.join(table)}")
    corner = table[name]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("PDK_ROOT is not set")
    models = MODELS.format(pdk=pdk)
    mismatch = "_mismatch" if seed is not None else ""
    process = corner["process"]
    sections = [
        ("cornerMOSlv.lib", f"mos_{process}{mismatch}"),
        ("cornerMOShv.lib", f"mos_{process}{mismatch}"),
        ("cornerRES.lib", RES[corner.get("res", "typ")] + mismatch),
        ("cornerCAP.lib", CAP[corner.get("cap", "typ")] + mismatch),
        ("cornerHBT.lib", HBT[corner.get("hbt", "typ")] + mismatch),
        ("cornerDIO.lib", f"dio_{process}"),
    ]
    lines = [f"* corner {name}"]
    lines += [f".lib {models}/{path} {section}" for path, section in sections]
    lines.append(f".option seed={int(seed or 1)} {options()}".rstrip())
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def options(config=CONFIG):
    """The [spice] options of the sign-off configuration, so plain runs solve as signoff does."""
    with open(config, "rb") as handle:
        return tomllib.load(handle).get("spice", {}).get("options", "")


def spiceinit():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("PDK_ROOT is not set")
    osdi = Path(OSDI.format(pdk=pdk))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi '{path}'" for path in sorted(osdi.glob("*.osdi"))]
    return "\n".join(lines) + "\n"


def inline(text, netlists=None):
    """Resolve $ROOT, and inline the project files that the text includes so their own $ROOT resolves too.

    netlists maps a cell to a netlist that replaces its spice/CELL.sp, such as an extracted one."""
    netlists = netlists or {}
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].startswith(str(ROOT)):
            path = Path(fields[1].strip("'\""))
            replaced = path.parent == ROOT / "spice" and path.stem in netlists
            if replaced:
                path = Path(netlists[path.stem]).resolve()
            if not path.is_file():
                raise SystemExit(f"included file {path} is missing")
            lines.append(f"* from {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
            lines.append(path.read_text() if replaced else inline(path.read_text(), netlists))
        else:
            lines.append(line)
    return "\n".join(lines)


def compose(deck, name, seed=None, netlists=None):
    """The deck with the corner header after its title line and the project's files inlined."""
    title, _, body = inline(Path(deck).read_text(), netlists).partition("\n")
    return f"{title}\n{header(name, seed)}{body}\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="bench deck")
    parser.add_argument("corner", help="locked corner name")
    parser.add_argument("folder", help="run folder, created if missing")
    parser.add_argument("--seed", type=int, help="mismatch seed")
    parser.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH",
                        help="simulate CELL from PATH in place of spice/CELL.sp, e.g. its extracted netlist")
    args = parser.parse_args(argv)
    netlists = {}
    for entry in args.netlist:
        cell, _, path = entry.partition("=")
        if not cell or not path:
            raise SystemExit(f"--netlist takes CELL=PATH, not {entry!r}")
        netlists[cell] = path
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    target = folder / "run.sp"
    target.write_text(compose(args.deck, args.corner, args.seed, netlists))
    print(target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
