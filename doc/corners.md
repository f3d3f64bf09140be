# Crossed corners

The locked corners put slow process with low supply and fast process with high supply. Silicon can
also land on the crossings in between, so each block's shortest bench was run once at four of them,
outside CI. A crossing that breaks a block would get a row of its own or an entry in
`signoff/pending`. None did.

| Crossing | Process | Supply | Temperature | Resistors, capacitors | logic_delay |
|---|---|---|---|---|---|
| slow_cold_high | ss | 1.32 V | -40 C | typical | 0.45 ns |
| fast_hot_low | ff | 1.08 V | 85 C | typical | 0.70 ns |
| slow_passives_fast | ss | 1.08 V | -40 C | bcs | 0.70 ns |
| fast_passives_slow | ff | 1.32 V | -40 C | wcs | 0.25 ns |

The slow and cold corner at low supply is the locked slow_cold, so the first crossing takes it to
the high supply. The passive crossings keep the transistors of slow_cold and fast_cold and swap
their resistors and capacitors, which moves the receiver's bias and load resistors and every MIM.
`orgel/corner.py` holds the crossings, and `make crossings` runs them all (about 20 CPU minutes).

## Results

Plain ngspice runs through `orgel.corner`, nominal devices (no mismatch seed), with the drawn pair
simulated from its merged extraction. The rows named are the ones that the same figure meets at the
locked corners.

| Bench | Figure | Row | slow_cold_high | fast_hot_low | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|---|---|
| receiver_startup | startup_ns | at most 500 | 3.65 | 3.47 | 64.0 | 6.58 |
| receiver_startup | duty_pct | 47 to 53 | 49.29 | 49.29 | 49.24 | 49.39 |
| delay_pair | wide_span_ps | at least 120 | 212.6 | 229.3 | 286.2 | 159.5 |
| skew_mc | reach_ps | nulled | 214.4 | 231.3 | 285.3 | 161.5 |
| skew_mc | duty_pct | 47 to 53 | 49.44 | 49.28 | 49.46 | 49.38 |
| sampler_cdac | settle_ps | at most 780 | 360 | 411 | 725 | 259 |
| sampler_cdac | trim_step_lsb | 0.45 to 0.55 | 0.497 | 0.499 | 0.500 | 0.494 |
| sampler_cdac | track_tau_ps | | 41.1 | 51.0 | 55.6 | 41.8 |
| comparator | decision_ns | at most 1.2 | 0.638 | 0.643 | 1.159 | 0.417 |
| comparator | decision_near_ns | | 0.708 | 0.717 | 1.376 | 0.451 |
| comparator | wrong_decisions | 0 | 0 | 0 | 0 | 0 |
| comparator | power_mw | | 0.088 | 0.066 | 0.051 | 0.100 |
| logic_cosim | code_errors | 0 | 0 | 0 | 0 | 0 |
| logic_cosim | sel0_delay_ns | | 0.514 | 0.763 | 0.791 | 0.301 |

The fast crossing with slow passives sits next to fast_cold, where the fine range has least margin,
so the delay_line bench also ran there: wide span 159.1 ps, smallest wide step 1.58 ps, fine steps
0.391 to 0.529 ps, fine span 27.8 ps, insertion 331 to 492 ps and duty cycle 49.46 %. Every delay
row holds. (On commit 48da871, before the comparator clock gate in clock_driver was widened, the
same run read 160.1 ps, 2.04 ps, 0.397 to 0.495 ps, 27.8 ps, 330 to 493 ps and 49.46 %.)

The comparator's decision at slow_passives_fast (1.159 ns) is its slow_cold figure (1.156 ns) with
bcs passives, so the crossing adds little to that row's 44 ps of margin. Its power only matters at
typical, where its own row holds it.

The delay_pair runs were made on commit 48da871 and the sampler_cdac runs on the commit that added
the double-tail comparator. The comparator, receiver_startup, logic_cosim, skew_mc and delay_line
runs were repeated on the commit that sped up the comparator's reset and widened its clock gate in
clock_driver, which loads CK. The receiver_startup, logic_cosim and skew_mc figures came out the
same to the digits shown; the delay_line figures above moved a little.

The crossings were not run again after the conversion logic was reworked for the flow and its CK
load grew to the routed clock root's 27 fF. Those changes were run at the four locked corners only
(logic_cosim and adc as plain runs, then the whole sign-off).
