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
| comparator | decision_ns | at most 1.2 | 0.642 | 0.647 | 1.171 | 0.418 |
| comparator | decision_near_ns | | 0.705 | 0.711 | 1.384 | 0.450 |
| comparator | wrong_decisions | 0 | 0 | 0 | 0 | 0 |
| comparator | power_mw | | 0.102 | 0.075 | 0.054 | 0.118 |
| logic_cosim | code_errors | 0 | 0 | 0 | 0 | 0 |
| logic_cosim | sel0_delay_ns | | 0.514 | 0.763 | 0.791 | 0.301 |

The fast crossing with slow passives sits next to fast_cold, where the fine range has least margin,
so the delay_line bench also ran there: wide span 160.1 ps, smallest wide step 2.04 ps, fine steps
0.397 to 0.495 ps, fine span 27.8 ps, insertion 330 to 493 ps and duty cycle 49.46 %. Every delay
row holds.

The comparator's decision at slow_passives_fast (1.171 ns) is its slow_cold figure (1.168 ns) with
bcs passives, so the crossing adds nothing to that row's 30 ps of margin. Its power only matters at
typical, where its own row holds it.

The receiver_startup, delay_pair, skew_mc, logic_cosim and delay_line runs were made on commit
48da871, and the comparator and sampler_cdac runs on the commit that added the double-tail
comparator (the same circuits otherwise).
