"""Datasheet of orgel-skew from the last sign-off run and the model."""

import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from orgel import calibrate, linearity, model, spectrum  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "build" / "signoff"
DOC = ROOT / "doc"
PLOTS = DOC / "datasheet"
CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold")
FIN = 24.4e6

# what each bench simulates, for the table's source column
SOURCES = {
    "delay_line": "extracted pair",
    "skew_mc": "extracted pair",
    "adc": "extracted pair",
    "delay_pair": "extracted",
    "model": "model on the extracted pair",
    "model_mc": "model",
    "logic_bench": "RTL",
    "logic_reset": "RTL",
    "logic_flow": "routed logic",
}


class DatasheetError(RuntimeError):
    """The sign-off run that the datasheet needs is missing or incomplete."""


def load_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def rows(config):
    """The rows of one configuration with its included limits, in file order, limits first."""
    own = load_toml(ROOT / "signoff" / f"{config}.toml")
    locked = load_toml(ROOT / own["include"]) if "include" in own else {}
    return [dict(row, locked=True) for row in locked.get("spec", [])] + \
        [dict(row, locked=False) for row in own.get("spec", [])]


def read_values(config):
    path = SIGNOFF / config / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path.relative_to(ROOT)} is missing: run `make signoff` first")
    values = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            try:
                value = float(entry["value"])
            except ValueError as error:
                raise DatasheetError(f"{path.name}: row {entry['row']} at {entry['where']} has no number") from error
            values.setdefault(entry["row"], []).append((entry["where"], value))
    return values


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def worst(row, entries):
    """The entry nearest its limit, and whether every entry holds."""
    if "statistic" in row:
        where, value = entries[0]
        held = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
        return where, value, held

    def margin(entry):
        value = entry[1]
        gaps = []
        if "min" in row:
            gaps.append(value - row["min"])
        if "max" in row:
            gaps.append(row["max"] - value)
        return min(gaps)

    where, value = min(entries, key=margin)
    return where, value, margin((where, value)) >= 0


def number(value):
    return f"{value:.4g}"


def row_table(config, after=None):
    """The Performance table of one configuration; after maps a row's name to lines that follow it."""
    values = read_values(config)
    lines = ["| Row | Limit | Worst figure | Where | Source | State |", "|---|---|---|---|---|---|"]
    for row in rows(config):
        bench = row["figure"].split(".")[0]
        unit = f" {row['unit']}" if row.get("unit") else ""
        entries = values.get(row["name"])
        if not entries:
            lines.append(f"| {row['about']} | {limit_text(row)}{unit} | | | {SOURCES.get(bench, 'schematic')} | "
                         "not measured |")
        else:
            where, value, held = worst(row, entries)
            state = "met" if held else "missed"
            if row.get("stretch"):
                state += " (stretch)"
            lines.append(f"| {row['about']} | {limit_text(row)}{unit} | {number(value)}{unit} | {where} | "
                         f"{SOURCES.get(bench, 'schematic')} | {state} |")
        lines.extend((after or {}).get(row["name"], []))
    return "\n".join(lines)


def run_folder(bench, where):
    return SIGNOFF / "orgel_skew" / "spec" / bench / where.replace(" sample ", "_sample_")


def plot_linearity(out):
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for corner in CORNERS:
        result = linearity.analyse(linearity.read_record(run_folder("adc", corner) / "adc_edges.txt"))
        order = np.argsort(result.ideal)
        axis.plot(result.ideal[order], result.errors[order], marker="o", markersize=3, label=corner)
    axis.axhline(2, color="grey", linestyle=":")
    axis.axhline(-2, color="grey", linestyle=":")
    axis.set_xlabel("ideal code")
    axis.set_ylabel("error after best fit (LSB)")
    axis.set_title("Whole ADC on transistors, 32 words of a 1.1 MHz full-scale sine")
    axis.legend(fontsize=7, ncol=4)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def head_commit():
    try:
        return subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], check=True,
                              capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


DESCRIPTION = """\
orgel-skew is a two-way time-interleaved 8-bit SAR ADC for IHP SG13G2. Two identical channels each
convert at 25 MS/s, six cycles of a 300 MHz master clock apart, so the pair delivers 50 MS/s as the IF
digitizer of a low-IF receiver. Each channel takes its sampling edge from its own varactor-loaded
inverter delay line with a 6-bit code and a range pin. With RANGE high every code bit switches a
coarse varactor as well, so the wide range spans several times the fine one and keeps the channel
skew correctable at 1.08 V under mismatch. The delay codes are set by a correlation-based skew
calibration that runs on the converter's output words, here in the Python model.

```
CLKP/CLKN -> clock_receiver -> CK -+-> delay_line 0 -> clock_driver 0 -> sampler_cdac 0 -> comparator 0 -+
                                   +-> delay_line 1 -> clock_driver 1 -> sampler_cdac 1 -> comparator 1 -+
                                   +-> conversion_control (logic) <--------------------------------------+
VINP/VINN ------------------------------------------> both samplers       D<7:0>, VALID, CHAN <- logic
```
"""

PINS = """\
| Pin | Level | Function |
|---|---|---|
| VDD, VSS | 1.08 to 1.32 V | one supply for analog and logic |
| CLKP, CLKN | 0.8 Vpp differential, 50 ohm a side, AC-coupled | 300 MHz master clock |
| VINP, VINN | 0.25 V common mode, 0.5 Vpp differential full scale | input, 1 LSB = 1.953 mV |
| REFP, REFN, CM | 0.375 V, 0.125 V, 0.25 V | DAC references and top-plate common mode |
| RST_N | CMOS | reset, active low |
| RANGE | CMOS | delay-line range, 1 = wide |
| CODE0<5:0>, CODE1<5:0> | CMOS | delay codes of channels 0 and 1 |
| OFS0<4:0>, OFS1<4:0> | CMOS | offset trims, sign and four bits of 0.5 LSB |
| D<7:0>, VALID, CHAN | CMOS | output word, its strobe and its channel; D and CHAN are stable while VALID is high |
"""

TIMING = """\
A channel frame is 12 cycles of CK (40 ns), and channel 1 runs the same frame six cycles after
channel 0. The logic works on rising edges only. The sampling instant is a falling CK edge passed
through the channel's own delay line and clock driver, so the delay code moves it directly.

| Cycles of the frame | Activity |
|---|---|
| 0 to 2 | Tracking. The top plates sit at CM and the bottom plates follow the input |
| middle of 2 | Sampling. The delayed falling edge opens the top-plate switches, and the bottom-plate switches open at least 100 ps later |
| 3 to 10 | Eight bit cycles, MSB first. The DAC moves after the rising edge, the comparator fires on the falling edge and the logic takes its decision at the next rising edge |
| 11 | The word is registered and the bottom plates return to the input |

The first word after reset is channel 0's. VALID marks each word for three cycles.
"""


# model plots

def corner_parameters():
    """The model bench's parameter file of each corner, from the sign-off run."""
    found = {}
    for corner in CORNERS:
        path = run_folder("model", corner) / "parameters.json"
        if not path.is_file():
            raise DatasheetError(f"{path.relative_to(ROOT)} is missing: the model bench did not run at {corner}")
        found[corner] = model.load_parameters(path)
    return found


def worst_draw(values):
    """The model_mc draw with the lowest SNDR and its parameter file."""
    entries = values.get("sndr")
    if not entries:
        raise DatasheetError("the sign-off run has no sndr figures of model_mc")
    where, value = min(entries, key=lambda entry: entry[1])
    path = run_folder("model_mc", where) / "parameters.json"
    if not path.is_file():
        raise DatasheetError(f"{path.relative_to(ROOT)} is missing")
    return where, value, model.load_parameters(path)


def plot_delay(parameters, out):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    codes = np.arange(model.CODES)
    for axis, range_name in zip(axes, ("fine", "wide")):
        for corner, corner_parameters_ in parameters.items():
            for line in (0, 1):
                measured, delays = corner_parameters_.sweeps[(str(line), range_name)]
                fit = corner_parameters_.line(line, range_name)
                shown = delays - fit(0)
                colour = f"C{CORNERS.index(corner)}"
                axis.plot(measured, shown, linestyle="none", marker=".", markersize=2, color=colour,
                          label=corner if line == 0 else None)
                axis.plot(codes, [fit(code) - fit(0) for code in codes], color=colour, linewidth=0.7)
        axis.set_title(f"{range_name} range, both lines")
        axis.set_xlabel("code")
        axis.set_ylabel("delay from code 0 (ps)")
    axes[0].legend(fontsize=7)
    figure.suptitle("Extracted pair (dots) and the model's bit-weight line", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def plot_spectrum(result, where, out):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, key, title in ((axes[0], "record_before", f"code 32, SNDR {result['sndr_before_db']:.1f} dB"),
                             (axes[1], "record_after", f"code {result['code']}, SNDR {result['sndr_db']:.1f} dB")):
        record = result[key]
        first = record[0] - record[0].mean()
        second = record[1] - record[1].mean()
        measured = spectrum.measure(spectrum.interleave(first, second), result["frequency_hz"])
        power = np.asarray(measured.power, dtype=float)
        frequency = np.arange(len(power)) * spectrum.FS / (2 * (len(power) - 1)) / 1e6
        level = 10 * np.log10(np.maximum(power / power.max(), 1e-15))
        axis.plot(frequency, level, linewidth=0.5)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("frequency (MHz)")
    axes[0].set_ylabel("dB below the input")
    figure.suptitle(f"Model at {result['frequency_hz'] / 1e6:.3f} MHz, {where}, before and after calibration",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def plot_sndr_frequency(parameters, where, out):
    frequencies = np.array([1.1, 3, 6, 9, 12, 15, 18, 21, 23, 24.4]) * 1e6
    before, after, exact = [], [], []
    for frequency in frequencies:
        result = calibrate.evaluate(parameters, "wide", frequency, seed=1)
        exact.append(result["frequency_hz"] / 1e6)
        before.append(result["sndr_before_db"])
        after.append(result["sndr_db"])
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.plot(exact, before, marker="o", label="code 32, before calibration")
    axis.plot(exact, after, marker="o", label="after calibration")
    axis.axhline(46, color="grey", linestyle=":")
    axis.set_xlabel("input frequency (MHz)")
    axis.set_ylabel("SNDR (dB)")
    axis.set_title(f"Model, full-scale input, {where}", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)
    return list(zip(exact, before, after))


def plot_decision(parameters, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for corner, corner_parameters_ in parameters.items():
        colour = f"C{CORNERS.index(corner)}"
        axis.semilogx(corner_parameters_.decision_input_lsb, corner_parameters_.decision_time_ns, marker="o",
                      color=colour, label=corner)
        axis.axhline(corner_parameters_.capture_ns, color=colour, linestyle=":", linewidth=0.8)
    axis.set_xlabel("input from threshold (LSB)")
    axis.set_ylabel("CK falling to CMP (ns)")
    axis.set_title("Comparator decision time fitted to a conversion's decisions; dotted: capture", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def figure_of(values, row, where="typical"):
    for entry_where, value in values.get(row, []):
        if entry_where == where:
            return value
    raise DatasheetError(f"the sign-off run has no figure of row {row} at {where}")


def whole_adc_power(values):
    """The whole ADC's power at typical, its limit and its state, the specification's power row.

    signoff holds it as the goal ip_power_mw of orgel_skew.toml, the sum of the rows that its value
    names: the analog blocks and references on transistors and the routed logic, which draw from
    the same VDD.
    """
    goals = [goal for goal in load_toml(ROOT / "signoff" / "orgel_skew.toml").get("goal", [])
             if goal.get("figure") == "ip_power_mw"]
    if len(goals) != 1:
        raise DatasheetError(f"signoff/orgel_skew.toml has {len(goals)} goals ip_power_mw, expected one")
    terms = [term.strip() for term in goals[0]["value"].split("+")]
    if not all(term.startswith("spec.") for term in terms):
        raise DatasheetError(f"goal ip_power_mw: cannot read its value '{goals[0]['value']}' as a sum of rows")
    total = sum(figure_of(values, term.removeprefix("spec.")) for term in terms)
    limit = goals[0]["max"]
    return total, limit, "met" if total <= limit else "missed"


def whole_adc_row(whole):
    total, limit, state = whole
    return [f"| Power of the whole ADC, analog blocks and routed logic, the specification's power row | "
            f"<= {limit:g} mW | {number(total)} mW | typical | adc bench and routed logic | {state} |"]


def power_table(values, whole):
    analog = figure_of(values, "power")
    comparators = 2 * figure_of(values, "comparator_power")
    logic = figure_of(values, "logic_power")
    total, limit, state = whole

    def budget(value, bound):
        return "within" if value <= bound else "over"

    lines = ["| Part | Power at typical | Budget or limit | Source | State |", "|---|---|---|---|---|",
             f"| Analog blocks and references while converting, logic excluded | {analog:.3f} mW | 0.90 mW | "
             f"adc bench | {budget(analog, 0.90)} |",
             f"| of which both comparators | {comparators:.3f} mW | 0.10 mW | comparator bench, one channel, "
             f"doubled | {budget(comparators, 0.10)} |",
             f"| Logic, routed, at the adc bench's activity | {logic:.3f} mW | 0.50 mW | logic_flow | "
             f"{budget(logic, 0.50)} |",
             f"| Whole ADC, the specification's power row | {total:.3f} mW | {limit:g} mW | sum of the analog "
             f"blocks and the logic | {state} |"]
    return "\n".join(lines)


# The receiver's VB node holds a 10 x 10 um MIM capacitor, about 150 fF, beside the two coupling
# capacitors that the divider charges in parallel through the terminations.
BIAS_CAP_F = 150e-15
COUPLING_F = (20e-12, 1e-9, 100e-9)


def log_figures(path, names):
    """The 'name = value' lines of a run log, each of which must be there once."""
    if not path.is_file():
        raise DatasheetError(f"{path.relative_to(ROOT)} is missing: run `make signoff` first")
    text = path.read_text(errors="replace")
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(values) != 1:
            raise DatasheetError(f"{path.relative_to(ROOT)}: {len(values)} lines '{name} = ...', expected one")
        found[name] = float(values[0])
    return found


def start_up_s(figures, coupling_f):
    """Time for the bias divider to charge both coupling capacitors from 0 V to the lowest working common mode."""
    tau = figures["divider_kohm"] * 1e3 * (2 * coupling_f + BIAS_CAP_F)
    bias, lowest = figures["bias_vdd"], figures["cm_min_vdd"]
    if not 0 < lowest < bias:
        raise DatasheetError(f"receiver works down to {lowest:g} VDD, not below its bias at {bias:g} VDD")
    return tau * math.log(bias / (bias - lowest))


def clock_input_table():
    names = ("cm_min_vdd", "cm_min_v", "divider_kohm", "bias_vdd")
    lines = ["| Corner | Lowest input common mode | Bias divider | " +
             " | ".join(f"Start-up, {farad * 1e12:g} pF" if farad < 1e-9 else f"Start-up, {farad * 1e9:g} nF"
                        for farad in COUPLING_F) + " |",
             "|---|---|---|" + "---|" * len(COUPLING_F)]
    for corner in CORNERS:
        figures = log_figures(run_folder("receiver_cm", corner) / "run.log", names)
        times = [start_up_s(figures, farad) for farad in COUPLING_F]
        lines.append(f"| {corner} | {figures['cm_min_v']:.3f} V ({figures['cm_min_vdd']:.3f} VDD) | "
                     f"{figures['divider_kohm']:.1f} kohm to {figures['bias_vdd']:.3f} VDD | " +
                     " | ".join(f"{time * 1e6:.2f} us" if time < 1e-3 else f"{time * 1e3:.2f} ms" for time in times) + " |")
    return "\n".join(lines)


def noise_table(parameters):
    lines = ["| Corner | Comparator and kT/C noise, channel 0 (LSB rms) | Sampling-edge jitter (ps rms) | Late below (LSB) |",
             "|---|---|---|---|"]
    for corner, corner_parameters_ in parameters.items():
        late = model.late_threshold_lsb(corner_parameters_.decision_input_lsb, corner_parameters_.decision_time_ns,
                                        corner_parameters_.capture_ns)
        lines.append(f"| {corner} | {corner_parameters_.channels[0].noise_lsb:.3f} | "
                     f"{corner_parameters_.jitter_ps:.3f} | {late:.3f} |")
    return "\n".join(lines)


NOT_RUN = """\
- ngspice has no periodic noise analysis, and its devices are silent in a transient. The noise and
  jitter figures are estimates from .noise runs at fixed bias points, and the model adds them as
  Gaussian noise.
- The SNDR and SFDR rows come from the model. The whole ADC runs on transistors for 32 words of a
  1.1 MHz sine at each corner, which holds the linearity rows but is far too short for a spectrum.
- Only the delay pair is drawn and extracted. Every other block is a schematic with estimated wire
  loads, and the routed logic is timed by OpenSTA but not simulated with the analog blocks (its RTL is).
- Four crossings of the supply, temperature and passive ranges were run once outside CI on each
  block's shortest bench. No other corner was run.
"""


def main():
    PLOTS.mkdir(parents=True, exist_ok=True)
    values = read_values("orgel_skew")
    parameters = corner_parameters()
    where, worst_sndr, draw = worst_draw(values)
    whole = whole_adc_power(values)

    plot_linearity(PLOTS / "linearity.png")
    plot_delay(parameters, PLOTS / "delay.png")
    plot_decision(parameters, PLOTS / "decision.png")
    result = calibrate.evaluate(draw, "wide", FIN, seed=1)
    plot_spectrum(result, where, PLOTS / "spectrum.png")
    sweep = plot_sndr_frequency(draw, where, PLOTS / "sndr_frequency.png")
    sweep_table = "\n".join(["| Input (MHz) | SNDR at code 32 (dB) | SNDR after calibration (dB) |", "|---|---|---|"] +
                            [f"| {frequency:.3f} | {before:.1f} | {after:.1f} |" for frequency, before, after in sweep])

    text = f"""# orgel-skew datasheet

Generated by `make datasheet` (orgel/datasheet.py) from the sign-off run in build/signoff and the
model, on commit {head_commit()}. Do not edit it by hand.

{DESCRIPTION}
## Pins

{PINS}
## Timing

{TIMING}
## Performance

Every row of the specification and of the project, with the figure nearest its limit over the
corners or draws that the row names. "Extracted pair" means that the drawn delay pair is its
extraction and the other blocks are schematics.

{row_table("orgel_skew", after={"power": whole_adc_row(whole)})}

The drawn pair on its own:

{row_table("delay_pair")}

## Delay line

The model's delay line is the sum of its fitted bit weights in each range, plus a bow in the code's
square and cube that takes up the stages' falling sensitivity to added load. The worst difference
from the extracted pair over every code, range and line is the model agreement row above.

![delay against code](datasheet/delay.png)

## Skew calibration

The calibration trims each channel's offset, subtracts each channel's mean and moves channel 1's
delay code until the correlation of each channel-1 sample with its two channel-0 neighbours is
equal. The plots show the worst draw of model_mc ({where}, SNDR {worst_sndr:.1f} dB in the sign-off
run) before and after calibration in the wide range, at {result['frequency_hz'] / 1e6:.3f} MHz full
scale. Calibration moved channel 1 from code 32 to code {result['code']}, and the residual skew is
{result['residual_skew_ps']:.2f} ps.

![spectrum](datasheet/spectrum.png)

The same draw over input frequency, calibrated at each frequency:

![SNDR against input frequency](datasheet/sndr_frequency.png)

{sweep_table}

## Linearity

![linearity per corner](datasheet/linearity.png)

## Comparator

![decision time](datasheet/decision.png)

A decision that reaches CMP after the capture instant leaves the previous bit in the SR latch, so
the model treats every residue below the "late" threshold of the table in Noise as such a decision.

## Clock input

CLKP and CLKN are terminated by 50 ohm each to a bias divider at 0.8 VDD. The receiver_cm bench
drives the clock DC-coupled from 50 ohm a side and steps its common mode down from 0.95 VDD in steps
of 0.025 VDD. CK holds its duty cycle (47 to 53 %) and its swing down to the common mode of the table,
and above it up to 0.95 VDD, the highest level run. With the clock AC-coupled the divider charges both
coupling capacitors from 0 V after power-up, so CK starts once the pins reach that common mode. The
start-up columns give that time, R (2 C + 150 fF) ln(bias / (bias - lowest)), from the bench's own
divider figures. The receiver_startup bench, which ramps the supply with 20 pF of coupling, sees CK
start sooner than the 20 pF column, because the clock's own swing already switches the pair.

{clock_input_table()}

## Power

{power_table(values, whole)}

## Noise (estimates)

These are estimates from .noise runs of the model bench, not measurements.

{noise_table(parameters)}

## Layout

![delay_pair layout](../layout/delay_pair.png)

## What was not run

{NOT_RUN}"""
    (DOC / "datasheet.md").write_text(text)
    print(f"wrote {(DOC / 'datasheet.md').relative_to(ROOT)} and {len(list(PLOTS.glob('*.png')))} plots")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DatasheetError, linearity.RecordError, model.ParameterError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
