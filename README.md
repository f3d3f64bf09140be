# orgel-skew

orgel-skew is a two-way time-interleaved 8-bit SAR ADC for IHP SG13G2. Two identical channels each
convert at 25 MS/s, six cycles of a 300 MHz master clock apart, so the pair delivers 50 MS/s as the IF
digitizer of a low-IF receiver. Each channel takes its sampling edge from its own varactor-loaded
inverter delay line with a 6-bit code and a range pin. With RANGE high every code bit also switches
a coarse varactor five times its fine one, so each bit weighs six times as much, and a channel whose
skew outgrows the fine range at 1.08 V is still trimmed instead of pinned at code zero. The
calibration that sets the codes runs in Python on a model of the converter, not on chip.

```
CLKP/CLKN -> clock_receiver -> CK -+-> delay_line 0 -> clock_driver 0 -> sampler_cdac 0 -> comparator 0 -+
                                   +-> delay_line 1 -> clock_driver 1 -> sampler_cdac 1 -> comparator 1 -+
                                   +-> conversion_control (SystemVerilog in ngspice d_cosim) <------------+
VINP/VINN ------------------------------------------> both samplers       D<7:0>, VALID, CHAN <- logic
```

Every analog block is one hand-written SPICE subcircuit under `spice/` on the kit's sg13_lv MOS,
rppd and cap_cmim devices. The two delay lines form `delay_pair`, which is drawn by a gdstk script
(`layout/delay_pair.py`, picture in `layout/delay_pair.png`), signed off on its own in
`signoff/delay_pair.toml`, and simulated from its extraction in every bench that holds it. The
other blocks are still schematics with estimated wire loads. The conversion logic in `rtl/` runs
inside ngspice through d_cosim with Verilator, behind transistor inverters on every pin, and goes
through the kit's stock OpenROAD flow (`flow/`). A Python model of both channels (`orgel/model.py`)
takes its parameters from short transistor runs and carries the skew calibration and the SNDR rows,
which need records far longer than a transistor run.

## Floorplan

The wire estimates of the top level and of the channel come from one floorplan of the IP. The
conversion logic, which is the flow's 140 x 140 um die, sits in the middle. Channel 0 (its array,
its column of switch drivers, its clock driver and its comparator) lies to the left of the logic and
channel 1 to the right, each about 110 x 140 um. The drawn delay pair (198 x 81 um) sits above the
logic and the clock receiver above the pair. Each channel's clock driver, comparator and top-plate
switches sit together at the array's top corner next to the logic, and its switch drivers form a
column along the edge that faces the logic, so the logic's pins for a channel sit on the die edge
facing it.

```
            +--------------------+
            |   clock_receiver   |
        +---+--------------------+---+
        |        delay_pair          |
        |   line 0        line 1     |
  +-----+----+------------------+----+-----+
  | channel 0|                  |channel 1 |
  |  drv cmp |   conversion     | cmp drv  |
  |  array  :|   control        |: array   |
  |         :|   140 x 140 um   |:         |
  +----------+------------------+----------+
     (: switch-driver column facing the logic)
```

Each route's capacitance uses the stock flow's layer capacitance for ihp-sg13g2 (the
`set_layer_rc` table of its platform in OpenROAD-flow-scripts): Metal2 0.169 fF/um, Metal3
0.183 fF/um and Metal5 0.0857 fF/um.

| Net | Route | Capacitance | Where it is carried |
|---|---|---|---|
| CK | receiver to the pair, the logic's pin and both clock drivers, Metal5, 300 um | 26 fF | orgel_skew.sp and the clock-path benches |
| CKD0, CKD1 | pair output to clock driver, Metal3, 25 um | 4.6 fF | orgel_skew.sp, delay_line, skew_mc |
| PHI_S | clock driver to the top-plate switches, Metal2, 20 um | 3.4 fF | channel.sp and the clock-path replicas |
| PHI_B | clock driver along the input switches, Metal2, 110 um | 18.6 fF | channel.sp and the clock-path replicas |
| CMPCK | clock driver to comparator, Metal2, 20 um | 3.4 fF | channel.sp, comparator |
| TOPP, TOPN | array to comparator, Metal3, 20 um | 3.7 fF each | channel.sp, comparator |
| CMP0, CMP1 | comparator to the logic's pin, Metal2, 30 um | 5.1 fF | orgel_skew.sp and the comparator decks |
| UP, DN | logic pin to the farthest switch driver, Metal2, 60 um | 10.1 fF | orgel_skew.sp, the flow's set_load, sampler_cdac |
| SEL, CMPEN | logic pin to clock driver, Metal2, 30 um | 5.1 fF | orgel_skew.sp, the flow's set_load |
| VINP, VINN | input trunk to both channels, Metal3, 400 um | 73 fF | orgel_skew.sp |

Inside the logic's die the flow's own SPEF holds the wires. The transistor decks load CMP0, CMP1
and CK with the routed logic's pin and wire capacitance at the typical Liberty, which
`spice/conversion_control.sp` carries beside the bridge inverters.

## Results

Every figure below comes from one whole CI run on a clean clone (commit 5f33d71), simulated by
`signoff run` with the seeds that signoff assigns. "Extracted pair" means that delay_pair is its
Magic extraction with parallel fingers merged and every other block is the schematic. Corners:
typical (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C), fast_cold
(ff, 1.32 V, -40 C).

| Row | Limit | Figure | Bench, corners, seeds | Netlist | State |
|---|---|---|---|---|---|
| Wide range span | >= 120 ps | 159.7 (fast_cold) to 284.3 ps (slow_cold) | delay_line, 4 corners | extracted pair | met |
| Wide range monotonic | step >= 0 ps | smallest step 1.81 ps (fast_cold) | delay_line, 4 corners | extracted pair | met |
| Fine range smallest step | >= 0.25 ps | 0.408 ps (fast_cold) | delay_line, 4 corners | extracted pair | met |
| Fine range largest step | <= 1.2 ps | 0.976 ps (slow_hot) | delay_line, 4 corners | extracted pair | met |
| Fine range span | >= 25 ps | 27.8 ps (fast_cold) | delay_line, 4 corners | extracted pair | met |
| Drawn pair wide span | >= 120 ps | 159.7 (fast_cold) to 286.1 ps (slow_cold) | delay_pair, 4 corners | extracted, Magic's own | met |
| Insertion, wide code 63 (own row) | <= 1350 ps | 1071 ps (slow_hot) | delay_line, 4 corners | extracted pair | met |
| Insertion, fine code 0 (own row) | >= 300 ps | 330 ps (fast_cold) | delay_line, 4 corners | extracted pair | met |
| CK duty cycle (own row) | 47 to 53 % | 49.33 to 49.46 % | delay_line, 4 corners | extracted pair | met |
| Skew yield | >= 57 of 60 | 60 of 60 nulled, skew sigma 14.7 ps | skew_mc, slow_cold, seeds 1 to 60 | extracted pair | met |
| CK duty cycle under mismatch (own row) | 47 to 53 % | 48.32 to 50.47 % | skew_mc, slow_cold, seeds 1 to 60 | extracted pair | met |
| Receiver start-up (own row) | <= 500 ns | 3.6 (typical) to 94.0 ns (slow_cold) | receiver_startup, 4 corners | schematic | met |
| Linearity at typical | <= 2 LSB | 0.67 LSB | adc, typical | extracted pair | met |
| Linearity at every corner | <= 2 LSB | 0.67 (typical), 0.78 (slow_cold), 0.83 (slow_hot), 0.95 LSB (fast_cold) | adc, 4 corners | extracted pair | met |
| Major carries crossed (own row) | 3 | 64, 128 and 192 at every corner | adc, 4 corners | extracted pair | met |
| Power at typical | <= 1.5 mW | 0.81 mW (transistors) | adc, typical | extracted pair | met |
| Inter-channel offset sigma | <= 2 LSB | 1.66 LSB (channel sigmas 1.37 and 0.88 LSB) | offset_mc, typical, seeds 1 to 30 | schematic | met |
| Comparator decision (own row) | <= 1.2 ns | 0.416 (fast_cold) to 1.156 ns (slow_cold) | comparator, 4 corners | schematic | met |
| Comparator power (own row) | <= 0.05 mW a channel | 0.075 mW | comparator, typical | schematic | open |
| DAC settling, 64 LSB to 0.25 LSB (own row) | <= 780 ps | 758 ps (slow_cold) | sampler_cdac, 4 corners | schematic | met |
| Offset trim step (own row) | 0.45 to 0.55 LSB | 0.494 to 0.500 LSB | sampler_cdac, 4 corners | schematic | met |
| Model delay agreement | <= 1.5 ps | 0.42 (fast_cold) to 1.32 ps (slow_hot) | model, 4 corners | model against the extracted pair | met |
| Model SNDR at 24.4 MHz, nominal (own row) | >= 46 dB | 47.95 (slow_hot) to 48.49 dB (slow_cold) | model, 4 corners | model | met |
| SNDR at 24.4 MHz | >= 46 dB | 47.09 (seed 39) to 48.58 dB, residual skew -6.2 to +4.4 ps | model_mc, slow_cold, seeds 1 to 60 | model | met |
| SFDR at 24.4 MHz (stretch) | >= 55 dB | 53.5 (seed 39) to 73.7 dB, 59 of 60 draws above 55 dB | model_mc, slow_cold, seeds 1 to 60 | model | missed on one draw |
| Logic bench failures | 0 | 0 | logic_bench | RTL | met |
| Logic unknown outputs after reset | 0 | 0 | logic_reset | RTL | met |
| Logic setup slack, slow and fast Liberty, 5 % derate | >= 0 ns | 0.014 ns | logic_flow | routed logic | met |
| Logic hold slack, slow and fast Liberty, 5 % derate | >= 0 ns | 0.125 ns | logic_flow | routed logic | met |
| Logic routing, DRC and antenna violations | 0 | 0 | logic_flow | routed logic | met |
| Logic power (own stretch row) | <= 0.5 mW | 1.32 mW | logic_flow, typical Liberty | routed logic | missed |
| Whole IP power (goal) | <= 1.5 mW | 2.13 mW (0.81 transistors, 1.32 logic) | adc and logic_flow | | open |

The drawn pair is 198 x 81 um, DRC clean and LVS matched, and its extraction adds 51 fF to each
line's stage-2 node against the schematic's 4 fF estimate, so its spans sit 7 to 12 % below the
schematic's. The comparator is a double-tail (a PMOS-input integrating stage ahead of an NMOS latch)
after three StrongARM sizings missed speed or offset (`runs/attempts/comparator.md`). Its decision
within 0.05 LSB of threshold takes 0.451 to 1.379 ns in that bench. Its power, 0.075 mW
a channel against 0.05 mW, stays open: twelve recorded steps (`runs/attempts/comparator_power.md`)
show that a tail switch meets the budget only with a smaller pair and latch inputs, which the
offset row cannot spare.

Start-up is shown: the receiver starts from a 1 us supply ramp with the clock AC-coupled through
20 pF and no shunt or precharge, at every corner. No block has a feedback amplifier, so no
stability row applies. Four crossings of the specification's ranges (ss at 1.32 V and -40 C, ff at
1.08 V and 85 C, and slow or fast transistors with the other passives) were run once outside CI on
each block's shortest bench, and every block met its rows there (doc/corners.md).

The model's SNDR holds with at least 1.09 dB to spare over the 60 draws at slow_cold. The SFDR
stretch row misses on seed 39 (53.5 dB), whose two channels' MSB weights differ by 0.34 LSB, so
the interleaving image of that mismatch is the largest spur.

`signoff/pending` lists what is open and why: the comparator's power row and the whole IP's power
goal. Block budgets that are still missed (channel 0's own offset of 1.37 LSB against 1.0, tracking
time constant 64 to 65 ps at the slow corners against 60, comparator noise 0.16 to 0.22 LSB with kT/C
against 0.15, an estimate) are described in doc/failures.md. The datasheet, `doc/datasheet.md`, is
generated from the same run by `make datasheet`.

## Model and calibration

The SNDR rows need records far longer than a transistor run, so they are held on a Python model of
the two channels (`orgel/model.py`). Each channel samples a sine at its own instant through a single
pole, adds its offset less its trim and Gaussian input noise, and converts with an 8-bit SAR
quantizer that has the channel's own DAC weights and clips at both ends. A decision whose residue is
too small for the comparator to reach CMP before the logic captures it keeps the previous bit, as
the SR latch does. Channel 1's instant follows line 1, which the model fits as six bit weights plus
a bow in (code/63)^2 and (code/63)^3.

Every parameter comes from short transistor runs of the same corner or draw (`orgel/parameters.py`,
decks `benches/model_*.sp`), through signoff's netlist when signoff runs them:

| Parameter | Deck | model bench (each corner, nominal) | model_mc (each draw, slow_cold) |
|---|---|---|---|
| Delay against code | model_lines: the extracted pair alone | every code of both ranges, both lines | line 1 at 9 wide codes (model_clock) |
| Skew at code 32 | model_clock: receiver, extracted pair, clock drivers | line skew from the sweep | PHI_S skew |
| Offset, DAC weights, gain, trim step | model_channel: a conversion of zero input, then DAC moves and a 16 LSB sample | channel 0, copied to channel 1 | both channels |
| Decision time against input | model_channel: every decision of the conversion, SET or RST plus the SR latch's delay | channel 0 | both channels |
| Tracking time constant, kT/C and comparator noise | model_noise: .ac and .noise | yes | yes |
| Sampling-edge jitter, CK low phase | .noise stage by stage along the edge | model_jitter | model_clock |

Noise and jitter are estimates from .noise, because ngspice has no periodic noise analysis, and the
parameter files and the model's output say so. The logic captures CMP 0.367 ns before CK rises, the
margin that the flow's input delay on CMP0 and CMP1 holds it to, so the capture instant is the run's
own CK low phase less 0.367 ns.

The calibration (`orgel/calibration.py`) is product code that works on the output words. It first
sets each channel's offset trim with the input at zero (the trim code whose mean is nearest
mid-scale), then subtracts each channel's mean and forms e = E[y0[k]y1[k-1]] - E[y1[k-1]y0[k-1]]
over 4096-sample blocks, the correlation cost of "Timing Skew Calibration for Time Interleaved
Analog to Digital Converters", Section 2.2.2. It moves channel 1's delay by d[n+1] = d[n] - mu e[n]
(Section 3.7), keeps d unrounded and applies d rounded and clamped to 0..63. The cost is divided by
the block's power, and mu comes from the line's mean step, so each block removes about a third of
the remaining skew at any input frequency. It refuses an input at exactly fs/2, a garbled record and
a record whose implied skew exceeds the wide span, such as one paired a sample off. The model's
input is moved to the nearest odd bin of an 8192-sample record, 24.3958 MHz for 24.4 MHz.

`make calibrate RANGE=wide FIN=24.4e6` on its default draw (slow_cold, seed 15) gives, in the CI run
of the commit named under Results:

| Range | Skew at code 32 | Blocks to settle | Final code | Skew after | SNDR before | SNDR after | Pinned |
|---|---|---|---|---|---|---|---|
| wide | -31.2 ps | 5 | 38 and 39 in turn, 39 last | +2.1 ps | 46.9 dB | 48.4 dB | no |
| fine | -21.2 ps | 11 | 57 and 58 in turn, 57 last | -0.1 ps | 47.6 dB | 48.4 dB | no |

The draw's skew is smaller in the fine range because the coarse bank of bit 5 carries part of it.
The fine range is not pinned on this draw: it spans 52.7 ps at slow_cold, where the fine step grows
with the slower stages, so it reaches about 26 ps either side of code 32. At fast_cold, where the
fine step is smallest, the reach falls to about 14 ps (27.8 ps of span). A draw whose fine-range
skew passes the reach pins the code at an end, which neither draw checked in the fine range did
(seeds 15 and 3, -21.2 and -19.8 ps at slow_cold). The wide range's 284 ps covers every draw of
skew_mc (the skew yield row). model_mc calibrates in the wide range only. Its clock run measures the
skew at the default tolerances, within about a picosecond of skew_mc's (-31.2 against -30.1 ps on
seed 15).

## Logic flow

`flow/logic_flow.sh` runs the kit's stock OpenROAD flow on `rtl/conversion_control.sv` with
sg13g2_stdcell at 300 MHz, then times the routed design in OpenSTA with the slow and the fast
Liberty loaded one at a time and a 5 % derate, counts routing DRC, antenna and unrouted nets, and
reads its power at the typical Liberty with the activity of a gate-level Icarus run of the adc
bench's stimulus.

The constraints come from the floorplan and the transistor benches. Each UP and DN output carries
its group's switch-driver input, measured by charge in `flow/driver_loads.sp` (4.1 to 9.6 fF at
fast_cold), plus 10.1 fF of route. SEL and CMPEN carry the clock driver's input inverter and 5.1 fF,
and D, VALID and CHAN 10 fF. Every output must settle within the corner's logic_delay of CK, 0.70 ns
at the slow Liberty and 0.25 ns at the fast one, and timing.tcl times each Liberty against its own
budget. CMP0 and CMP1 are driven by an inv_4 and arrive 1.2 ns after CK falls at 53 % duty
(2.967 ns after CK rises), so the routed logic has 0.367 ns for its clock tree and setup. The
transistor benches delay CMP by the same 0.367 ns on its way into d_cosim, so a decision that the
routed logic could not take is late there too. The pins sit on the die edge that faces their block
(`flow/pins.tcl`).

Three choices close timing with these loads. Each SAR group register takes CMP through one NAND
with its enable and one more gate, in small modules that synthesis keeps whole, so each CMP port
drives exactly eight nand2 inputs and no fanout buffer. Every output register is a _2 flip-flop that
drives only its port and reaches its other loads through a buf_1. The clock tree is rebuilt from
inverters after CTS (an inv_16 root and inv_4 leaves), which halves its stages. The root puts
43.5 fF on CK, which the clock receiver's output stage is sized for.

## Set-up

On a fresh machine of this project's kind (ngspice, Verilator, Icarus, KLayout, Magic, Yosys and
OpenROAD, OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT` and the
`signoff` command installed):

    make typical      # builds the Python environment and the logic, runs the whole ADC at typical
    make test         # the measurement, model, calibration and logic tests

`make typical` prints the 32 interleaved codes with their ideal codes and the worst error after a
best-fit gain and offset, and the carries that the words crossed. Other targets are `make tables`
(gm/ID and inverter-delay tables in `tables/`), `make corners`, `make mc SEED=7`, `make rtl` and
`make signoff`. A single bench runs at one corner with `make run BENCH=delay_line CORNER=slow_cold`,
or through sign-off with `signoff sim signoff/orgel_skew.toml delay_line --corner slow_cold`.

`make calibrate RANGE=wide FIN=24.4e6` runs one mismatch draw's parameter runs (by default
slow_cold and seed 15, the draw with the largest skew of skew_mc's 60, -30.1 ps at wide code 32) and
the calibration on the model, and prints each block's code, the SNDR before and after and the
residual skew. CORNER and SEED choose another draw, and RANGE=fine repeats it in the fine range on
the same runs. `make datasheet` writes `doc/datasheet.md` and its plots from the last sign-off run
in `build/signoff` and the model, so it needs `make signoff` first.

The drawn pair is rebuilt by every simulating target. `make extracted` draws the GDS, extracts it
with `signoff extract` and merges each device's fingers into one instance with m
(`layout/merge_parallel.py`), which simulates as the fingers do at a tenth of the CPU time.
`make layout` then runs the pair's own sign-off (DRC, LVS, extraction, the delay_pair bench) and
the delay_line bench on the extraction at the four corners. `make crossings` runs each block's
shortest bench at the four crossed corners of doc/corners.md. No GDS or extraction is committed.

## Sign-off

The project needs the `signoff` command, which judges the benches against the specification's locked
rows in `signoff/orgel_skew.limits.toml` and, for the drawn pair, `signoff/delay_pair.limits.toml`.
`signoff run signoff/orgel_skew.toml` runs the ADC's benches and `signoff run
signoff/delay_pair.toml` the pair's DRC, LVS, extraction and its own row. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, the one list of what is not met or not built yet, which CI prints. `.ci/run`
installs what it uses, builds the logic and the pair's extraction from source, runs `make test` and
runs `make calibrate` in both ranges, runs `signoff run` on every configuration in `signoff/` and
writes the datasheet. In the run above delay_pair ended in SIGNOFF PASS and orgel_skew in SIGNOFF
OPEN, with the four planted faults (logic, comparator clock inverter, the pair's N2 via, and the
channel's DAC bits 2 and 1 swapped, which takes the model to 35.5 dB) all caught.

## CPU time

Each figure is the time from a run's deck being written to its last output in the CI run above,
with all 8 cores busy, so it stands for one core's CPU time under load. For the model's command
benches it is the ngspice CPU time that the parameter file records; the Python model adds under
2 s a run.

| Bench | What it simulates | CPU each run | Runs in CI |
|---|---|---|---|
| delay_line | receiver, extracted pair, both clock drivers, 256 codes in one transient | 6.0 to 6.6 min | 4 |
| skew_mc | receiver, extracted pair, both clock drivers, 6.5 cycles | 14 to 24 s | 60 |
| adc | the whole ADC with the extracted pair, 695 ns | 13.7 to 16.5 min | 4 |
| offset_mc | both channels' front ends, 6 sample-and-compare runs | 40 to 67 s | 30 |
| comparator | one channel's front end, threshold search and four decisions | 66 to 77 s | 4, and 4 for its fault |
| receiver_startup | the receiver from a supply ramp, 1.5 us | 39 to 51 s | 4 |
| sampler_cdac | one sampler with a comparator load, three runs | 25 to 33 s | 4 |
| model | the pair's 256 codes, one channel's conversion, .noise and jitter runs | 151 to 164 s | 4, and 4 for its fault |
| model_mc | the clock path with 9 codes of line 1, both channels' conversions, .noise | 68 to 112 s | 60 |
| logic_flow | ORFS from RTL to routed layout, OpenSTA at two corners, gate-level power run | 104 s | 1 |
| make calibrate | one draw's parameter runs in both ranges, then the model | 103 s | 1 |
| delay_pair | the extracted pair alone (Magic's netlist, unmerged) | 49 to 57 s | 4 |
| DRC, LVS, extraction of the pair | KLayout and Magic | 14 s | 1, and LVS for its fault |
| logic_bench, logic_reset | Icarus | under 1 s | 1 each |

One whole `.ci/run` on a clean clone of commit 5f33d71 took 39 minutes on 8 cores and
259 CPU minutes (user time of the whole run). The 60 model_mc draws and the four adc runs set
the wall time. The run before the model and the flow took 30 minutes and 200 CPU minutes.
