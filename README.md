# orgel-skew

orgel-skew is a two-way time-interleaved 8-bit SAR ADC for IHP SG13G2. Two identical channels each
convert at 25 MS/s, six cycles of a 300 MHz master clock apart, so the pair delivers 50 MS/s as the IF
digitizer of a low-IF receiver. Each channel takes its sampling edge from its own varactor-loaded
inverter delay line with a 6-bit code and a range pin. With RANGE high every code bit switches a
coarse varactor five times the fine one, so a channel whose skew outgrows the fine range at 1.08 V
is still trimmed instead of pinned at code zero. The calibration that sets the codes runs in Python
on a model of the converter, not on chip.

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

RESULTS_TABLE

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

CPU_TABLE
