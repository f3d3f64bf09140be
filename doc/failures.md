# Design failures

Each entry is a failure met while building orgel-skew, with its cause and the fix that went in.

## Conversion logic

**Channel 1 lost its last bits.** Channel 1's cycle was computed as the frame counter plus six in four
bits, which wraps at cycles 10 and 11, so SEL1 and CMPEN1 dropped mid-frame. The cosimulation deck
showed wrong channel 1 codes. The cycle is now compared before the offset is added. The same slip is
kept as the planted logic fault.

**Lint stopped on a comment.** A comment that starts with the word Verilator is read as a tool
directive. It was reworded.

**Outputs above bit 31 came out wrong.** The d_cosim shim reads each bit of a port with a shift of a
plain int, so a 42-bit output vector loses its upper bits. The cosimulated top splits its outputs into
two 21-bit vectors, and the build stops if the generated port order ever differs from the wrapper's.

**Every output sat high until the first edge.** d_cosim starts every output at zero, and the outputs
leave through inverters. Inverting in the RTL would have held UP and DN both high after power-up, so
the wrapper inverts the d_cosim pins instead.

**Bridge delays would have tripled the clock-to-output.** With logic_delay on the input bridge, the
d_cosim instance and the output bridge alike, an output would move about three logic delays after the
edge, 2.1 ns at the slow corners and past the 1.67 ns high phase. The d_cosim instance alone carries
logic_delay and the bridges take 1 ps and a 20 ps ramp, so CK to SEL0 is logic_delay plus about 64 ps
at typical and 91 ps at slow_cold (logic_cosim, seed 1).

**Deck measures failed silently.** In the cosimulation deck a vector named chan hid the chan node, a
comparison in `let` gave neither 0 nor 1, and assigning one element replaced a whole vector. The deck
now uses distinct names, explicit `if` blocks and scalars.

## Plain runs

**The cosimulation library was not found outside signoff.** The plain runner replaced `$ROOT` in the
deck only, and the wrapper that names the library is an included file. orgel.corner now inlines the
project files that a deck includes, as signoff does.

## Clock receiver and clock driver

**Receiver duty cycle and power.** The first receiver gave a 58 % duty cycle at 0.42 mW. A single
pseudo-differential stage never switched fully off, and the bias resistors were four times too small.
Two complementary halves with a weak cross-coupled pair and resized resistors fixed both.

**The whole ADC sat with CK high after a supply ramp.** With the coupling capacitors empty, the
receiver's input pair stays off until the bias divider (about 21 kohm) has charged both 20 pF
capacitors to VB of about 0.33 V. From a 100 ns ramp that took about 400 ns at slow_cold (one
whole-ADC run with `uic` and no shunt), so the 695 ns adc bench had too few words left and looked
stuck. It is a slow start, not a lock-up, and the circuit was not changed. The receiver_startup bench
now holds the start from a 1 us ramp at every corner: 3.6 to 94 ns, against a bound of 500 ns
that holds even from a supply step.

**A comparison in `let` wrote a file.** ngspice reads a bare `>` or `<` in `let` as a redirection,
so the first start-up bench never set its flag and left a file named `0.9`. Comparisons in `let` use
`gt`, `lt`, `ge` and `le`.

**Receiver edges at the slow corners.** Once the top-level CK wire was loaded the edges took 99 to
108 ps. A larger output inverter brought them to 70 to 77 ps.

**Termination at 64 ohm.** The contact resistance of the rppd heads had been left out. A shorter body
gives 49.9 ohm.

**PHI_B lagged PHI_S by 576 ps.** The delay stages had 0.6 um channels. At 0.25 um the lag is 236 ps
at typical and still at least 158 ps at fast_cold.

## Delay line

**fast_cold insertion below 300 ps.** Code 0 gave 284 ps. Longer channels in the first and third
stages raised it to 331 ps.

**fast_cold wide span too close to 135 ps.** A coarse factor of 5 gave 145 ps. The fine bank now stays
switched in the wide range and the coarse bank holds 5 x 2^i units, so every wide bit weighs
6 x 2^i fine units and the span is 174 ps. This also saves 24 simulated devices of decode.

**Decode cost.** Idle decode gates cost as much to simulate as switching ones. MIM decoupling of the
control lines in place of MOS decoupling, and the shared fine bank, cut the line from 304 to 246
devices.

**Fine steps read noisy.** At default tolerances the fine steps read 0.14 to 0.73 ps where the true
step was 0.42 ps. The fine sampling edges of the delay_line bench run with a charge tolerance of
1e-15 and a truncation factor of 3. Against a reference run at far tighter tolerances (17 fine
codes, typical) single steps then read at most 0.048 ps off, and the 63 fine steps at typical spread
by 0.096 ps.

**The delay_line bench took 17 minutes a corner.** It ran the fine and the wide sweeps as two
transients at a 20 ps maximum step, tight throughout the fine one. The bench now runs both sweeps
in one transient and changes the tolerances with stop and resume: tight from 1 ns before each fine
sampling edge, default from 1.8 ns before each wide one, and loose (chgtol 1e-13, 200 ps maximum
step) in between. Opening the fine windows only 0.3 ns before the edge left the tail of the
preceding rising edge loose and gave 0.22 ps of step spread at slow_cold. A `resume` after the end
of the transient starts the whole run again, so every resume checks the time first. A run now takes
8 to 11 CPU minutes, and every figure moved by less than the old integration noise (the wide minimum
step most, 2.47 to 2.20 ps at fast_cold).

**skew_mc measured a moving reference.** A shortened skew_mc that timed line 0 once and reused it
moved the skew by 1.7 ps, because line 1's code moves line 0's delay by about 2 ps through the
shared trunk and supply (seed 1, slow_cold). Both lines now sample on the same CK edge in each of
the three states (line 1 at codes 32, 0 and 63), and a draw takes 20 to 33 CPU seconds in place of
63 to 107.

**CK fell once right after the operating point.** With the coupling capacitors started at their
mean charge, the receiver can toggle once before the bench clock starts, and counting falls from
the start paired the wrong edges. The measures now search from each cycle's bench-clock edge.

## Sampler, DAC and comparator

**Comparator too slow.** The first comparator took 1.1 ns at typical. At turn-on the input pair's
channel charge pulls the X nodes below ground, and the latch works near threshold at 1.08 V. A
stronger clock inverter and wider latches with 0.18 um and 0.26 um channels helped, but the slow
corners still take about 1.4 ns against the 0.6 ns budget. Within half an LSB of threshold the
output rises 1.6 to 1.9 ns after CK falls at slow_cold (offset_mc, seeds 1 to 6), longer than the
1.67 ns low phase, so the logic can take such a decision late. This stays open.

**Comparator offset too large.** A 24 um input pair gave 3.5 mV sigma, because the preamplifier gain
was too low to hide the latch mismatch. A 48 um single-finger pair gives 1.78 mV. Splitting the pair
into fingers cut the X-node capacitance and doubled the offset, so it stays one finger. The channel
offset is still about 1.4 LSB against the 1.0 LSB budget.

**DAC settling took 1.65 ns at slow_cold.** Minimum gates drove large switch drivers, and minimum CM
switches on the trim capacitors left a 220 ps tail. A tapered decode and trim switches scaled per
unit bring the 64 LSB step to 0.25 LSB in 736 ps.

**Offset trim steps short.** A trim step moves the threshold by 0.40 to 0.44 LSB, not 0.5 LSB,
because the trim capacitors share the top plates' parasitic attenuation. This stays open.

**offset_mc bisection clustered.** ngspice reads `let a = x > y` as a redirect to a file, and loop
vectors vanish after `destroy all`. The bisection uses `gt` and keeps its state in shell variables.

**offset_mc gave no figures at slow_cold.** The bench read the comparator 1.3 ns after CK fell,
but at slow_cold the decision takes 1.6 to 1.9 ns near threshold, and in three of six draws the
operating point failed outright once gmin stepping followed the failed plain solve. Each decision
now starts from its own operating point with both samplers tracking (nodesets and `noopiter`), CK
falls 2 ns after the sample, and a run ends once both comparators have fired and the supply current
has died away. A decision whose sampler did not track, whose comparator clock never rose or whose
output sits between the rails stops the bench without figures. At typical the six draws compared
give exactly the former answers, and a draw takes about 85 CPU seconds in place of 130 to 170.

**Several decisions in one transient moved the threshold.** The comparator's tail node floats in
reset and remembers the last evaluation for microseconds, so a second decision in the same
transient landed more than 0.06 LSB away from a fresh one. Every decision keeps its own run.

## Whole ADC

**The adc bench ran for hours.** A 5 ps transient step and a relative tolerance of 1e-4 took 6.7 CPU
minutes for the first 40 ns. Device evaluation of about 1100 PSP transistors is 86 % of the time, so
neither plain capacitors in place of the MIM models nor another integration method helped, and KLU
failed the operating point. A 50 ps maximum step with the default relative tolerance brings the whole
run to about 50 CPU minutes.

**The sampling record lost its input voltages.** `meas find` does not accept a differential vector
such as `v(a,b)`, so the first whole-ADC run wrote no source voltage at the sampling instants. The
bench now measures both sources and subtracts.

**The operating point failed at slow_cold.** With the default relative tolerance, and also at 1e-4,
gmin stepping, source stepping and the pseudo-transient all failed at slow_cold, and the run went on
with no clock. Starting from zero with a supply ramp left the receiver stuck high. A 1 Tohm shunt on
every node (`rshunt=1e12`) lets the operating point converge. Its leakage moves a 280 fF sampled
charge by far less than a microvolt over a conversion.

**The adc bench ignored its truncation factor.** ngspice sets trtol to 1 as soon as a deck holds
XSPICE devices, so the step control was seven times tighter than usual and neither trtol nor itl4
changed a single time point. With a charge tolerance of 1e-13 and trapezoidal integration a run takes
17 to 24 CPU minutes in place of 37 to 44. The codes moved by at most 1 LSB near decision thresholds
(three of 32 at typical), and the worst code error stays between 0.86 and 1.43 LSB over the four
corners. Gear at the same tolerance moved the slow_cold sampling edge by 27 ps and was slower.

## Sign-off run time

**CI ran out of time.** The whole sign-off took 64 minutes on a quiet 8-core machine, but over
112 minutes in CI, where three delay_line runs passed their 40-minute limit. The benches had been
sized for the quiet machine. The adc bench now runs in about half the time (above), and the
delay_line, skew_mc and offset_mc benches were reworked for a fraction of their former CPU time
(below). One whole run on a clean clone now takes 30 minutes and 195 CPU minutes on 8 cores, which
leaves room for a machine twice as slow.
