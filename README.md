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
rppd and cap_cmim devices. The two delay lines form `delay_pair`, the cell that will be drawn. The
conversion logic in `rtl/` runs inside ngspice through d_cosim with Verilator, behind transistor
inverters on every pin.

## Results

Every figure below is from the schematic (no layout is drawn yet), simulated by `signoff run` in one
whole CI run on a clean clone with the seeds that signoff assigns. Corners: typical (tt, 1.20 V,
27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C), fast_cold (ff, 1.32 V, -40 C).

| Row | Limit | Figure | Bench and corners | State |
|---|---|---|---|---|
| Wide range span | >= 120 ps | 174.5 ps (fast_cold) to 319.0 ps (slow_hot) | delay_line, 4 corners | met on the schematic; extracted pending |
| Wide range monotonic | step >= 0 ps | smallest step 2.20 ps (fast_cold) | delay_line, 4 corners | met on the schematic; extracted pending |
| Fine range smallest step | >= 0.25 ps | 0.455 ps (fast_cold) | delay_line, 4 corners | met on the schematic; extracted pending |
| Fine range largest step | <= 1.2 ps | 1.031 ps (slow_hot) | delay_line, 4 corners | met on the schematic; extracted pending |
| Fine range span | >= 25 ps | 31.3 ps (fast_cold) | delay_line, 4 corners | met on the schematic; extracted pending |
| Insertion, wide code 63 (own row) | <= 1350 ps | 1101 ps (slow_hot) | delay_line, 4 corners | met |
| Insertion, fine code 0 (own row) | >= 300 ps | 331 ps (fast_cold) | delay_line, 4 corners | met |
| Skew yield | >= 57 of 60 | 60 of 60 nulled, skew sigma 11.7 ps | skew_mc, slow_cold, seeds 1 to 60 | met |
| Linearity at typical | <= 2 LSB | 0.86 LSB | adc, typical | met |
| Linearity at every corner | <= 2 LSB | 0.86 (typical), 1.43 (slow_cold), 0.96 (slow_hot), 0.91 LSB (fast_cold) | adc, 4 corners | met |
| Power at typical | <= 1.5 mW | 0.78 mW (transistors; the logic's own power awaits the flow) | adc, typical | met |
| Inter-channel offset sigma | <= 2 LSB | 2.47 LSB (channel sigmas 1.96 and 1.47 LSB) | offset_mc, typical, seeds 1 to 30 | open |
| Model delay agreement | <= 1.5 ps | not built | model | open |
| SNDR at 24.4 MHz (model) | >= 46 dB | not built | model_mc | open |
| SFDR at 24.4 MHz (model, stretch) | >= 55 dB | not built | model_mc | stretch |
| Logic bench failures | 0 | 0 of 4819 checks | logic_bench | met |
| Logic unknown outputs after reset | 0 | 0 | logic_reset | met |
| Logic slack and routing | >= 0 ns, 0 | not built | logic_flow | open |

The whole ADC converts a 1.1 MHz full-scale sine in one ngspice transient with every analog block as
transistors and the logic in d_cosim. At typical the fitted gain is 0.983 and the offset -0.10 LSB,
every sample lies 685 ps after its CK falling edge, and the two channels' samples lie within 8.8 ps
of six cycles apart. The first word after reset is channel 0 and the channels then alternate.
`signoff/pending` lists what is open and why. Block budgets that are still missed (comparator speed
and offset, offset trim step, comparator power) are described in doc/failures.md.

## Set-up

On a fresh machine of this project's kind (ngspice, Verilator, Icarus, the IHP SG13G2 kit under
`$PDK_ROOT` and the `signoff` command installed):

    make typical      # builds the Python environment and the logic, runs the whole ADC at typical
    make test         # the measurement and logic tests

`make typical` prints the 32 interleaved codes with their ideal codes and the worst error after a
best-fit gain and offset. Other targets are `make tables` (gm/ID and inverter-delay tables in
`tables/`), `make corners`, `make mc SEED=7`, `make rtl` and `make signoff`. A single bench runs at
one corner with `make run BENCH=delay_line CORNER=slow_cold`, or through sign-off with
`signoff sim signoff/orgel_skew.toml delay_line --corner slow_cold`.

## Sign-off

The project needs the `signoff` command, which judges the benches against the specification's locked
rows in `signoff/orgel_skew.limits.toml`. `signoff run signoff/orgel_skew.toml` runs them all. Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, the one list of what is not met or not built yet, which CI prints. `.ci/run`
installs what it uses, builds the logic from source, runs `make test` and runs `signoff run` on
every configuration in `signoff/`.

## CPU time

Measured with other benches running on the same 8 cores, so a quiet machine is somewhat faster.

| Bench | What it simulates | CPU each run | Runs in CI |
|---|---|---|---|
| delay_line | receiver, delay pair, both clock drivers, 256 codes in one transient | 8 to 11 min | 4 |
| skew_mc | receiver, delay pair, both clock drivers, 6.5 cycles | 19 to 33 s | 60 |
| adc | the whole ADC, 695 ns | 17 to 24 min | 4 |
| offset_mc | both channels' front ends, 9 sample-and-compare runs | 84 to 110 s | 30 |
| logic_bench, logic_reset | Icarus | under 1 s | 1 each |

One whole `.ci/run` on a clean clone took 30 minutes on 8 cores (195 CPU minutes). The four adc runs
start about 6 minutes in, once the delay_line runs and most skew_mc draws are done, and set the
wall time.
