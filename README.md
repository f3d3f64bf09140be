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

Every figure below comes from one whole CI run on a clean clone of commit c0773d6, simulated by
`signoff run` with the seeds that signoff assigns, unless the row says otherwise. "Extracted pair"
means that delay_pair is its Magic extraction with parallel fingers merged and every other block is
the schematic with the floorplan's wire loads. Corners: typical (tt, 1.20 V, 27 C), slow_cold (ss,
1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C), fast_cold (ff, 1.32 V, -40 C).

| Row | Limit | Figure | Bench, corners, seeds | Netlist | State |
|---|---|---|---|---|---|
| Wide range span | >= 120 ps | 160.7 (fast_cold) to 285.9 ps (slow_cold) | delay_line, 4 corners | extracted pair | met |
| Wide range monotonic | step >= 0 ps | smallest step 1.96 ps (slow_hot) | delay_line, 4 corners | extracted pair | met |
| Fine range smallest step | >= 0.25 ps | 0.397 ps (fast_cold) | delay_line, 4 corners | extracted pair | met |
| Fine range largest step | <= 1.2 ps | 1.006 ps (slow_hot) | delay_line, 4 corners | extracted pair | met |
| Fine range span | >= 25 ps | 27.9 ps (fast_cold) | delay_line, 4 corners | extracted pair | met |
| Drawn pair wide span | >= 120 ps | SIGNOFF PASS, 4 corners | delay_pair, 4 corners | extracted, Magic's own | met |
| Insertion, wide code 63 (own row) | <= 1350 ps | 1119 ps (slow_hot) | delay_line, 4 corners | extracted pair | met |
| Insertion, fine code 0 (own row) | >= 300 ps | 353 ps (fast_cold) | delay_line, 4 corners | extracted pair | met |
| CK duty cycle (own row) | 47 to 53 % | 49.25 to 49.79 % | delay_line, 4 corners | extracted pair | met |
| Skew yield | >= 57 of 60 | 60 of 60 nulled | skew_mc, slow_cold, seeds 1 to 60 | extracted pair | met |
| CK duty cycle under mismatch (own row) | 47 to 53 % | 47.99 to 50.83 % | skew_mc, slow_cold, seeds 1 to 60 | extracted pair | met |
| Receiver start-up (own row) | <= 500 ns | 3.7 (typical) to 134 ns (slow_cold) | receiver_startup, 4 corners | schematic | met |
| Receiver input common mode (own row) | <= 0.78 VDD | works down to 0.325 (typical) to 0.425 VDD (slow_cold) | receiver_cm, 4 corners | schematic | met |
| Linearity at typical | <= 2 LSB | 0.99 LSB | adc, typical | extracted pair | met |
| Linearity at every corner | <= 2 LSB | 0.99 (typical), 1.38 (slow_cold), 1.69 (slow_hot), 0.96 LSB (fast_cold) | adc, 4 corners | extracted pair | met |
| Major carries crossed (own row) | 3 | 64, 128 and 192 at every corner | adc, 4 corners | extracted pair | met |
| Power of the analog blocks at typical, logic excluded | <= 1.5 mW | 0.895 mW | adc, typical | extracted pair | met |
| Power of the whole ADC (the specification's power row) | <= 1.5 mW | 2.16 mW (0.895 analog, 1.27 routed logic) | adc and logic_flow | | missed |
| Inter-channel offset sigma | <= 2 LSB | 2.116 LSB | offset_mc, typical, seeds 1 to 30 | schematic | open |
| Comparator decision (own row) | <= 1.2 ns | 0.416 (fast_cold) to 1.098 ns (slow_cold) | comparator, 4 corners | schematic | met |
| Comparator decision under mismatch (own row) | <= 1.2 ns | 1.087 to 1.111 ns | comparator_mc, slow_cold, seeds 1 to 10 | schematic | met |
| Comparator power (own row) | <= 0.05 mW a channel | 0.086 mW | comparator, typical | schematic | open |
| DAC settling, 64 LSB to 0.25 LSB (own row) | <= 780 ps | 209 (fast_cold) to 637 ps (slow_cold) | sampler_cdac, 4 corners | schematic | met |
| Offset trim step (own row) | 0.45 to 0.55 LSB | 0.494 to 0.500 LSB | sampler_cdac, 4 corners | schematic | met |
| Model delay agreement | <= 1.5 ps | 0.16 (fast_cold) to 0.69 ps (slow_hot) | model, 4 corners | model against the extracted pair | met |
| Model SNDR at 24.4 MHz, nominal (own row) | >= 46 dB | 47.57 (slow_hot) to 48.40 dB (slow_cold) | model, 4 corners | model | met |
| SNDR at 24.4 MHz | >= 46 dB | 48.02 to 48.41 dB on 57 draws; seeds 15, 17 and 20 gave no figure in that run, and 48.02 to 48.41 dB on all 60 in the run of 9d4352a (see below) | model_mc, slow_cold, seeds 1 to 60 | model | met |
| SFDR at 24.4 MHz (stretch) | >= 55 dB | 64.5 to 74.4 dB on the same 57 draws | model_mc, slow_cold | model | met on 57 draws |
| Logic bench failures | 0 | 0 | logic_bench | RTL | met |
| Logic unknown outputs after reset | 0 | 0 | logic_reset | RTL | met |
| Logic setup slack, each Liberty against its own logic_delay, 5 % derate | >= 0 ns | 0.006 ns (fast), 0.026 ns (slow) | logic_flow | routed logic | met |
| Logic hold slack, slow and fast Liberty, 5 % derate | >= 0 ns | 0.124 ns | logic_flow | routed logic | met |
| Logic routing, DRC and antenna violations | 0 | 0 | logic_flow | routed logic | met |
| Logic power (own stretch row) | <= 0.5 mW | 1.27 mW | logic_flow, typical Liberty | routed logic | missed |

In that run the jitter estimate's .noise operating point failed on seeds 15, 17 and 20 at one
clock-driver stage, so those draws gave no SNDR and the run ended in SIGNOFF FAIL on the sndr row,
as it did on the offset row, which the commit had not yet listed as open. The model_clock and
model_jitter decks now give every node a 1 Gohm shunt for their .noise operating points, which moves
no other stage's noise by more than 1e-5 of itself, and plain runs of the three draws then gave 48.28,
48.32 and 48.25 dB (model_bench draw, slow_cold, seeds 15, 17 and 20). A second whole CI run on a clean
clone of commit 9d4352a, which has that fix and lists the offset row as open, ended with exit 0:
delay_pair in SIGNOFF PASS, orgel_skew in SIGNOFF OPEN with only the three items of
`signoff/pending` failing, SNDR 48.02 to 48.41 dB on all 60 draws, and the four faults caught.

The drawn pair is 198 x 81 um, DRC clean and LVS matched. The comparator is a double-tail (a
PMOS-input integrating stage ahead of an NMOS latch) whose set and reset buffers now drive CMP
through a 7/3 um push-pull stage, with a weak cross-coupled pair holding the decision through
reset, because the routed logic puts 56.6 fF on CMP1. That stage and the faster latch it needs cost
the inter-channel offset row: 2.12 LSB against 2 LSB, where the earlier comparator read 1.66 LSB on
a favourable set of channel 1 draws (`runs/attempts/comparator.md` traces the offset device by
device). The row is open in `signoff/pending`, and the comparator's power (0.086 mW a channel, of
which the CMP load is 0.008 mW) stays open with it.

Start-up is shown: the receiver starts from a 1 us supply ramp with the clock AC-coupled through
20 pF and no shunt or precharge, at every corner. No block has a feedback amplifier, so no
stability row applies. Four crossings of the specification's ranges were run once outside CI on
each block's shortest bench before the loads of the floorplan went in (doc/corners.md), and were not
run again.

`signoff/pending` lists what is open and why: the offset row, the comparator's power row, the
power of the whole ADC, the specification's power row, which signoff holds as the goal ip_power_mw,
and the whole CI's CPU time (see CPU time below).
The datasheet, `doc/datasheet.md`, is generated by `make datasheet` from a sign-off run.

## Timing margins at slow_cold

These are the rows that split the CK cycle between the analog blocks and the routed logic, with the
loads of the floorplan and the routed logic's CMP capture 0.367 ns ahead of the CK edge, from the
same CI run. The target was 5 % at slow_cold.

| Row | Limit | slow_cold | Margin | Worst corner |
|---|---|---|---|---|
| Comparator decision, 0.5 LSB, one channel's own top plates | <= 1.2 ns | 1.098 ns | 8.5 % | slow_cold |
| The same under mismatch, 10 draws | <= 1.2 ns | 1.111 ns (seed 5) | 7.4 % | slow_cold |
| DAC settling, 64 LSB step to 0.25 LSB | <= 780 ps | 637 ps | 18 % | slow_cold |
| CK falling to PHI_S falling, wide code 63 | <= 1350 ps | 1111 ps | 18 % | slow_hot, 1119 ps (17 %) |
| CK duty cycle, nominal | 47 to 53 % | 49.79 % | 2.2 points | |
| CK duty cycle, 60 draws | 47 to 53 % | 47.99 % (seed 22) | 1.0 point | slow_cold |
| Logic setup slack, slow Liberty (outputs within 0.70 ns) | >= 0 ns | 0.026 ns | 0.8 % of the period | fast Liberty, 0.006 ns |
| Logic hold slack | >= 0 ns | 0.124 ns | | |
| Whole ADC, worst code error | <= 2 LSB | 1.38 LSB | 31 % | slow_hot, 1.69 LSB (16 %) |

The logic's setup slack is thin at both corners. At the slow Liberty the worst path is CMP1 into a
DN register, at the fast one the clock-to-output of the UP and DN registers against the 0.25 ns
budget. A faster clock tree helps the outputs and hurts the capture, so the two pull against each
other.

## Model and calibration

The SNDR rows need records far longer than a transistor run, so they are held on a Python model of
the two channels (`orgel/model.py`). Each channel samples a sine at its own instant through its own
single pole, adds its offset less its trim and Gaussian input noise, and converts with an 8-bit SAR
quantizer that has the channel's own DAC weights and clips at both ends. A decision whose residue is
too small for the comparator to reach CMP before the logic captures it keeps the previous bit, as
the SR latch does. Channel 1's instant follows line 1, which the model fits as six bit weights plus
a bow in (code/63)^2 and (code/63)^3.

Every parameter comes from short transistor runs of the same corner or draw (`orgel/parameters.py`,
decks `benches/model_*.sp`), through signoff's netlist when signoff runs them:

| Parameter | Deck | model bench (each corner, nominal) | model_mc (each draw, slow_cold) |
|---|---|---|---|
| Delay against code | model_lines: the extracted pair with clock-driver inputs | every code of both ranges, both lines | line 1 at 9 wide codes (model_clock) |
| Skew at code 32 | model_clock: receiver, extracted pair, clock drivers with sampler replicas | line skew from the sweep | PHI_S skew |
| Offset, DAC weights, gain, trim step | model_channel: a conversion of zero input, then DAC moves and a 16 LSB sample | channel 0, copied to channel 1 | each channel |
| Decision time against input | model_channel: every decision of the conversion into the routed logic's CMP load | channel 0 | both channels |
| Tracking time constant, kT/C and comparator noise | model_noise: .ac and .noise | one channel | each channel on its own devices |
| Sampling-edge jitter, CK low phase | .noise stage by stage along the edge | model_jitter | model_clock, along each channel's own path |

A channel with a longer tracking time constant holds the input from about that much earlier, so in
draw mode a bandwidth mismatch shows up in the model as apparent skew, which the calibration then
trims with the rest (tests/test_model.py holds the sign). Noise and jitter are estimates from
.noise, because ngspice has no periodic noise analysis, and the parameter files and the model's
output say so. The capture instant is the run's own CK low phase less 0.367 ns, the margin that the
flow's input delay on CMP0 and CMP1 holds the routed logic to.

The calibration (`orgel/calibration.py`) is product code that sees only the output words. It first
sets each channel's offset trim with the input at zero (the trim code whose mean is nearest
mid-scale), then subtracts each channel's mean and forms e = E[y0[k]y1[k-1]] - E[y1[k-1]y0[k-1]]
over 4096-sample blocks, the correlation cost of "Timing Skew Calibration for Time Interleaved
Analog to Digital Converters", Section 2.2.2, divided by the block's power. It moves channel 1's
delay by d[n+1] = d[n] - mu e[n] (Section 3.7), keeps d unrounded and applies d rounded and clamped
to 0..63. The loop is never told the input frequency. The mean of the two lag-one products gives
the block's own correlation and from it the cost's gradient, so mu takes 35 % of the skew a block
for a sine anywhere from about 1.8 MHz to within 0.13 MHz of fs/2, and less for a wider spectrum.
The expectations are Hann-weighted over the block, because a block boundary cuts a non-coherent
input anywhere.

| Block | What the loop does | Message |
|---|---|---|
| no input, a low input, an input at or near fs/2 | holds its code | too little gradient in the block |
| an input whose noise leaves the block's skew uncertain by more than 8 ps | holds its code | too little gradient in the block for its noise |
| a cost beyond any skew within the wide span | refuses the record and puts the starting code back | a garbled record or one paired a sample off |

Near a carry much larger than the mean step, d settles between two codes and the loop takes them in
turn, so the model leaves set the code it applied most often over its last ten blocks that moved.
The model's input is moved to the nearest odd bin of an 8192-sample record, 24.3958 MHz for
24.4 MHz.

`make calibrate RANGE=wide FIN=24.4e6` runs the default draw (slow_cold, seed 15, the largest skew
of skew_mc's 60) and prints each block's code, the SNDR before and after and the residual skew. In
CI it calibrates the parameter file that model_mc wrote for that draw (PARAMETERS=...), so no
transistor run is repeated. RANGE=fine needs a fine-range sweep of line 1, which model_mc does not
run, so it is run outside CI. A plain run of seed 15 (model_bench draw, slow_cold) starts at
46.64 dB from code 32 and ends at 48.28 dB with 1.3 ps of residual skew in the wide range.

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
slow_cold and seed 15, the draw with the largest skew of skew_mc's 60) and the calibration on the
model, and prints each block's code, the SNDR before and after and the residual skew. CORNER and
SEED choose another draw, RANGE=fine repeats it in the fine range on the same runs, and
PARAMETERS=FILE calibrates a parameter file that a model_mc run already wrote. `make datasheet`
writes `doc/datasheet.md` and its plots from the last sign-off run in `build/signoff` and the model,
so it needs `make signoff` first.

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
installs what it uses, builds the logic and the pair's extraction from source, runs `make test`,
runs `signoff run` on every configuration in `signoff/`, calibrates model_mc's own seed-15 draw in
the wide range with `make calibrate`, writes the datasheet and prints its own CPU time. In the
run above delay_pair ended in SIGNOFF PASS and orgel_skew in SIGNOFF FAIL, on the two rows described
under Results, with the four planted faults (logic, comparator clock inverter, the pair's N2 via,
and the channel's DAC bits 2 and 1 swapped) all caught.

## CPU time

The whole `.ci/run` on a clean clone of commit c0773d6 took 42 minutes on 8 cores and 265.6 CPU
minutes (264.2 user and 1.4 sys, from `/usr/bin/time`), and the run of 9d4352a took 36 minutes and
255.8 CPU minutes (254.4 user and 1.4 sys), against 150 CPU minutes. The run of 65146fb, which
changed only documents and the datasheet generator and had the machine to itself, took 28.6 minutes
and 203.7 CPU minutes (202.5 user and 1.2 sys), with exit 0 and the verdicts of the run of 9d4352a.
The run of c852a68, with the same benches, took 20.8 minutes and 145.7 CPU minutes (144.8 user and
0.9 sys), with the same verdicts. So the same CI took 1.4 times more CPU in one run than in the next on
this machine, and it stays within 150 CPU minutes in only the last of the four runs; at 203.7 CPU
minutes a 2-core machine would take at least 100 minutes, and about 150 on one 1.5 times slower. The table below is from the run of c0773d6, for whose first 25 minutes two
more simulations of the comparator's work shared the machine, so its figures are a little high.
Each is the time from a run's deck being written to its last output, with more runs than cores, so
it stands for one core's CPU time under load.

| Bench | What it simulates | CPU each run | Runs in CI | CPU in CI |
|---|---|---|---|---|
| adc | the whole ADC with the extracted pair, 695 ns | 17.3 to 17.7 min | 4 | 70 min |
| delay_line | receiver, extracted pair, both clock drivers with sampler replicas, 256 codes | 10.2 to 11.9 min | 4 | 43 min |
| model_mc | the clock path with 9 codes of line 1 and both channels' jitter, both channels' conversions, .ac and .noise | 80 to 133 s | 60 | 103 min |
| offset_mc | both channels' front ends, 6 sample-and-compare runs | 49 to 92 s | 30 | 35 min |
| skew_mc | receiver, extracted pair, both clock drivers with sampler replicas, 6.5 cycles | 10 to 24 s | 60 | 15 min |
| model | the pair's 256 codes, one channel's conversion, .noise and jitter runs | 122 to 133 s | 4, and 4 for its fault | 17 min |
| comparator | one channel's front end, threshold search and four decisions | 35 to 40 s | 4, and 4 for its fault | 5 min |
| comparator_mc | one channel's front end, threshold search and two decisions | 25 to 32 s | 10 | 5 min |
| receiver_startup, receiver_cm | the receiver and its loads, 1.5 us and 360 ns | 16 to 24 s | 4 each | 2.4 min |
| sampler_cdac | one sampler with a comparator load, three runs | 16 to 17 s | 4 | 1.1 min |
| logic_flow | ORFS from RTL to routed layout, OpenSTA at two corners, gate-level power run | 80 s | 1 | 1.3 min |
| delay_pair | the extracted pair alone (Magic's netlist, unmerged) | 45 to 50 s | 4 | 3.2 min |
| DRC, LVS, extraction, tests, builds | KLayout, Magic, pytest, Verilator | | 1 each | about 2 min |

What was cut: skew_mc, delay_pair, receiver_startup and logic_cosim run at the default relative
tolerance where it moves no figure that a row reads by more than its resolution; delay_line opens
its tight windows 1 ns before each edge; the adc bench takes a charge tolerance of 5e-13, which
saved 14 %; the comparator bench reloads once instead of four times; make calibrate in CI reuses
model_mc's own draw. KLU ran no faster on
any bench (device evaluation takes the time) and broke the adc operating point. What was added
weighs more: the real loads slow every clock-path and channel run, model_mc runs each channel's own
.ac, .noise and jitter, and comparator_mc and receiver_cm are new. The adc and delay_line benches took
12.6 and 6.3 min in plain runs of this change with fewer runs sharing the machine (typical and
slow_cold), 1.4 to 1.7 times less than in CI, so CPU time here depends on how many runs share it.
