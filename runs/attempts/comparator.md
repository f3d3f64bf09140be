# Comparator: sizing attempts on the StrongARM

The target was CK falling to CMP at VDD/2 within 1.2 ns for a 0.5 LSB input at every corner, with a
channel offset sigma near 1.0 LSB referred to the channel input. Each attempt kept the PMOS-input
StrongARM with its SR latch and changed sizes only.

Decision times come from one channel as in the comparator bench (real sampler_cdac holding the
sample on its floating top plates, clock driver, CMP loaded by one inverter and 4 fF), slow_cold,
no mismatch, input +0.5 LSB from zero. Offsets come from a deck of 40 mismatched comparators in the
run folder, each on ideal-capacitor top plates (353 fF of signal and 76 fF to ground, which gives
the array's own attenuation of 0.823), bisected to 0.02 LSB, typical, seed 1. The same deck gave
1.63 LSB for the first cut, whose offset_mc sigmas were 1.96 and 1.47 LSB.

| Attempt | Change from the first cut | Decision, slow_cold | Channel offset sigma |
|---|---|---|---|
| first cut | pair 48/0.35 um one finger, tail 16 um, latch 6/0.18 and 4/0.26 um | 1.81 ns | 1.63 LSB |
| 1 | pair 24/0.35 um, latch PMOS 6/0.13 um, output inverters 1/2 um, SR latch 1 um | 1.26 ns | 2.68 LSB |
| 2 | as 1 with the pair at 32/0.5 um | 1.47 ns | 2.09 LSB |
| 3 | as 1 with the first-cut pair and a 6 um tail, so the pair runs at a higher gm/ID | no decision within the 1.567 ns low phase (Q2 crossed VDD/2 at 1.79 ns) | not run |

A smaller pair sped the decision up, as it loads X1, X2 and the top plates less, but the offset
rose. A current-limited tail, meant to raise the pair's gm/ID, left the latch stalled at 1.08 V
and -40 C, where it hangs under tail and pair and starts only once X1 and X2 pass the PMOS
threshold. Sizing alone did not reach both budgets, so the comparator became a double-tail
comparator, which the design review allows once sizing has missed in recorded attempts.

The double-tail comparator that replaced it (a PMOS pair of four 6/0.3 um units a side on a
1.75 um tail, charging DI1 and DI2, which trigger a precharged NMOS latch through 6/0.35 um
devices) decides in 1.17 ns at slow_cold and 1.10 ns at slow_hot in the comparator bench, with
the input placed around the channel's own threshold. Its offset_mc figures at typical, seeds 1 to
30, are channel sigmas of 1.42 and 0.89 LSB and an inter-channel sigma of 1.71 LSB. The 40-draw
deck above read 1.03, 1.23 and 0.96 LSB for it with seeds 1 to 3 (and 1.16, 1.50 and 1.20 LSB for
a four-finger pair), so one draw set of that size is only good for ranking variants against each
other.
