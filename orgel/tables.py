"""gm/ID and inverter-delay tables of the kit's low-voltage MOS devices at the locked corners."""

import csv
import subprocess
import sys
from pathlib import Path

import numpy as np

from orgel.corner import ROOT, corners, header, spiceinit

OUT = ROOT / "tables"
WORK = ROOT / "build" / "tables"
LENGTHS_UM = (0.13, 0.26, 0.5, 1.0)
LOADS_FF = (2, 5, 10, 20, 50)
WIDTH_UM = 1.0

GMID_DECK = """* gm/ID sweep, {device}
{header}
Vd d 0 {{vdd/2}}
Vg g 0 0
{instances}
.dc Vg 0 {{vdd}} 0.01
.control
run
wrdata {data} {vectors}
.endc
.end
"""

INVERTER_DECK = """* inverter delay against load
{header}
VDD vdd 0 {{vdd}}
Vin a 0 PULSE(0 {{vdd}} 0.2n 40p 40p 1.5n 3.333n)
Rin a a1 50
{chains}
.tran 1p 4n
.control
run
{measures}
.endc
.end
"""


def mos_line(name, device, drain, gate, source, bulk, width_um, length_um):
    diffusion = 0.34
    return (f"X{name} {drain} {gate} {source} {bulk} {device} w={width_um}u l={length_um}u "
            f"as={width_um * diffusion:.4g}p ad={width_um * diffusion:.4g}p "
            f"ps={2 * (width_um + diffusion):.4g}u pd={2 * (width_um + diffusion):.4g}u")


def run(deck_text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower() and "no error" not in result.stdout.lower():
        raise RuntimeError(f"ngspice failed in {folder}; see run.log")
    return result.stdout


def gmid(corner, device):
    """Rows of (vgs, id per um, gm/ID) for each length; NMOS source at 0, PMOS mirrored about vdd."""
    vdd = corners()[corner]["vdd"]
    folder = WORK / corner / device
    lines, vectors = [], []
    for index, length in enumerate(LENGTHS_UM):
        if device == "nmos":
            lines.append(f"Vs{index} s{index} 0 0")
            lines.append(mos_line(f"M{index}", "sg13_lv_nmos", "d", "g", f"s{index}", "0", WIDTH_UM, length))
        else:
            lines.append(f"Vs{index} s{index} 0 {{vdd}}")
            lines.append(f"Egate{index} gp{index} 0 value={{{vdd}-v(g)}}")
            lines.append(mos_line(f"M{index}", "sg13_lv_pmos", "d", f"gp{index}", f"s{index}", f"s{index}",
                                  WIDTH_UM, length))
        vectors.append(f"abs(i(Vs{index}))")
    deck = GMID_DECK.format(device=device, header=header(corner), instances="\n".join(lines),
                            data="gmid.dat", vectors=" ".join(vectors))
    run(deck, folder)
    data = np.loadtxt(folder / "gmid.dat")
    if data.ndim != 2 or data.shape[1] != 2 * len(LENGTHS_UM):
        raise RuntimeError(f"unexpected sweep data in {folder}")
    vgs = data[:, 0]
    rows = []
    for index, length in enumerate(LENGTHS_UM):
        current = data[:, 2 * index + 1] / WIDTH_UM
        gm = np.gradient(current, vgs)
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = np.where(current > 1e-12, gm / current, np.nan)
        for v, i, g in zip(vgs, current, ratio):
            rows.append((corner, device, length, round(float(v), 4), float(i), float(g)))
    return rows


def inverter_delay(corner):
    """tpHL and tpLH of a Wn 1 um / Wp 2 um inverter, driven by its twin, against load."""
    folder = WORK / corner / "inverter"
    chains, measures = [], []
    for index, load in enumerate(LOADS_FF):
        chains.append(mos_line(f"Nd{index}", "sg13_lv_nmos", f"m{index}", "a1", "0", "0", 1.0, 0.13))
        chains.append(mos_line(f"Pd{index}", "sg13_lv_pmos", f"m{index}", "a1", "vdd", "vdd", 2.0, 0.13))
        chains.append(mos_line(f"N{index}", "sg13_lv_nmos", f"y{index}", f"m{index}", "0", "0", 1.0, 0.13))
        chains.append(mos_line(f"P{index}", "sg13_lv_pmos", f"y{index}", f"m{index}", "vdd", "vdd", 2.0, 0.13))
        chains.append(f"C{index} y{index} 0 {load}f")
        for name, edge_in, edge_out in (("tphl", "rise", "fall"), ("tplh", "fall", "rise")):
            measures.append(f"meas tran {name}{index} trig v(m{index}) val=$&half {edge_in}=1 "
                            f"targ v(y{index}) val=$&half {edge_out}=1")
            measures.append(f"echo \"{name}{index} = $&{name}{index}\"")
    measures.insert(0, "let half = v(vdd)[0]/2")
    deck = INVERTER_DECK.format(header=header(corner), chains="\n".join(chains), measures="\n".join(measures))
    log = run(deck, folder)
    values = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip()[:4] in ("tphl", "tplh"):
            try:
                values[parts[0].strip()] = float(parts[1])
            except ValueError as error:
                raise RuntimeError(f"unparsed measure line {line!r} in {folder}") from error
    rows = []
    for index, load in enumerate(LOADS_FF):
        try:
            rows.append((corner, load, values[f"tphl{index}"] * 1e12, values[f"tplh{index}"] * 1e12))
        except KeyError as error:
            raise RuntimeError(f"measure {error} missing in {folder}") from error
    return rows


def write_csv(path, columns, rows, source):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by make tables ({source}); do not edit\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{value:.5g}" if isinstance(value, float) else value for value in row])


def plot_gmid(rows, device, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(5, 3.5), dpi=100)
    for length in LENGTHS_UM:
        picked = [(r[4], r[5]) for r in rows if r[0] == "typical" and r[2] == length and np.isfinite(r[5])]
        current, ratio = np.array(picked).T
        keep = current > 1e-9
        axis.semilogy(ratio[keep], current[keep] * 1e6, label=f"L = {length} um")
    axis.set_xlabel("gm/ID (1/V)")
    axis.set_ylabel("ID/W (uA/um)")
    axis.set_title(f"sg13_lv_{device}, typical, VDS = VDD/2")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_inverter(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(5, 3.5), dpi=100)
    for corner in corners():
        picked = np.array([(r[1], r[2]) for r in rows if r[0] == corner])
        axis.plot(picked[:, 0], picked[:, 1], marker="o", label=f"{corner} tpHL")
    axis.set_xlabel("load (fF)")
    axis.set_ylabel("delay (ps)")
    axis.set_title("Inverter Wn 1 um / Wp 2 um, L 0.13 um")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    OUT.mkdir(exist_ok=True)
    source = "orgel/tables.py"
    for device in ("nmos", "pmos"):
        rows = [row for corner in corners() for row in gmid(corner, device)]
        write_csv(OUT / f"gmid_{device}.csv", ["corner", "device", "l_um", "vgs_v", "id_a_per_um", "gm_id_per_v"],
                  rows, source)
        plot_gmid(rows, device, OUT / f"gmid_{device}.png")
    rows = [row for corner in corners() for row in inverter_delay(corner)]
    write_csv(OUT / "inverter_delay.csv", ["corner", "load_ff", "tphl_ps", "tplh_ps"], rows, source)
    plot_inverter(rows, OUT / "inverter_delay.png")
    for row in rows:
        print(f"{row[0]:10s} {row[1]:3d} fF  tpHL {row[2]:6.1f} ps  tpLH {row[3]:6.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
