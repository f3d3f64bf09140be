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
corners still took about 1.4 ns, and within half an LSB of threshold 1.6 to 1.9 ns at slow_cold
(offset_mc, seeds 1 to 6), longer than the 1.67 ns low phase.

**Comparator offset too large.** A 24 um input pair gave 3.5 mV sigma, because the preamplifier gain
was too low to hide the latch mismatch. A 48 um single-finger pair gave 1.78 mV, about 1.4 LSB a
channel, and an inter-channel sigma of 2.47 LSB against 2 (offset_mc, typical, seeds 1 to 30).

**StrongARM sizing missed speed and offset together.** Three sizings are recorded in
`runs/attempts/comparator.md`. A smaller pair loads the top plates and the X nodes less and decides
in 1.26 ns at slow_cold, but the gain ahead of the latch falls and the channel offset rises to 2.7
LSB. A current-limited tail raises the pair's gain, but the latch, which hangs under tail and pair,
then stalls at 1.08 V and -40 C. The comparator is now a double-tail: the PMOS pair integrates onto
two small nodes, and an NMOS-triggered latch with the whole supply regenerates once they pass the
NMOS threshold. It decides in 1.168 ns at slow_cold and 0.418 to 1.096 ns elsewhere (comparator
bench, nominal), and the inter-channel offset sigma is 1.71 LSB (offset_mc, typical, seeds 1 to 30).

**A latch released by PMOS hold devices regenerated early.** In that double-tail variant the latch's
own mismatch set the offset, 5.3 LSB in all and 4.2 LSB from the latch alone. The latch now stays
precharged until DI1 and DI2 pass the NMOS threshold.

**One four-finger pair shares one length error.** The kit draws its 2 nm length mismatch once per
instance. Four separate 6 um units a side brought the inter-channel sigma from 2.17 to 1.71 LSB.
Splitting the latch devices the same way cost 37 ps at slow_cold, so they stay single devices.

**Comparator power over its budget.** The double-tail draws 0.086 mW a channel at typical against
0.05 mW (336 fC a decision). Split by supply, 185 fC charges TAIL, the pair's channels and DI1 and
DI2 up to the supply, 113 fC goes to the latch and 29 to 60 fC to the SR latch. Half the latch's
share came from 0.3 um DI resets that took over 1 ns, so Mj held the latch's precharge against its
pull-down through reset; 1 um resets clear DI in about 0.3 ns, and a wider comparator clock gate in
clock_driver wins back the time they cost. That brings it to 0.075 mW (comparator bench, nominal,
typical), decided in 1.156 ns at slow_cold, with the inter-channel offset sigma at 1.68 LSB
(offset_mc, typical, seeds 1 to 30). A switch that stops the tail once the latch has decided, with
a smaller pair and latch input devices to win back its delay, met 0.05 mW, but the smaller devices
raised the channels' offsets so that the 2 LSB row passed or failed with the draws (1.72 and
2.11 LSB on two draw sets), and with the offset-setting devices kept the tail switch took the
decision at slow_cold to 1.200 ns. Twelve steps are in `runs/attempts/comparator_power.md`. This
stays open.

**Runs meant to be nominal carried mismatch.** `orgel.corner --seed 0` selects the mismatch
libraries with seed 0, so a set of comparator, sampler and whole-ADC runs read as nominal were one
mismatch draw, and a channel offset in it looked like hysteresis from a new SR latch. A plain run
is nominal only without `--seed`; the figures in the docs come from such runs or from signoff.

**The channel threshold is not at zero input.** It sits 0.15 to 0.24 LSB above zero, and the sampler
alone holds TOPP about 150 uV above TOPN at zero input (typical). The comparator bench therefore
searches the threshold first. The cause is not found yet. One candidate is the trim groups, whose P
and N sides have different switches on with OFS at zero.

**DAC settling took 1.65 ns at slow_cold.** Minimum gates drove large switch drivers, and minimum CM
switches on the trim capacitors left a 220 ps tail. A tapered decode and trim switches scaled per
unit bring the 64 LSB step to 0.25 LSB in 736 ps.

**Offset trim steps read short.** A trim step was noted at 0.40 to 0.44 LSB, blamed on the trim
capacitors sharing the top plates' parasitic attenuation. That attenuation scales trim and signal
alike, and no circuit change since could explain the figure. The top-plate step of one trim unit,
0.68 to 0.70 mV, over an LSB taken from the array alone (353 fF of signal over 395 fF, 1.75 mV)
gives 0.39 to 0.40 LSB, so the likely cause is a reference that left the parasitics out. Measured
against the channel's own sampled input in the same run, the step is 0.496 to 0.500 LSB at the four
corners (sampler_cdac), and 0.50 to 0.54 LSB through the comparator (offset_mc, nominal, typical and
slow_cold). The sampler_cdac bench now prints it against the input, held by the row trim_step.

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

## Layout of delay_pair

**N2 carried three times its estimate.** The first array paired rows around shared buses and had
nine N2 Metal1 straps a line, and extraction gave N2 151 fF, 107 fF of it to the control lines.
Moving the straps away from the control-line pads and narrowing the poly between units gave 114 fF.
Fingers that cross every strip of a bank column, with one N2 strap under the array, give 51 fF
against the schematic's 4 fF estimate. The wide span on the drawn pair is 7 to 12 % below the
schematic (159.7 against 171.2 ps at fast_cold, delay_pair bench).

**LVS saw 236 NMOS against 68.** Each NAND finger pair had its own series node, where the schematic
has one node a bit. The series nodes are now contacted and joined on Metal2.

**DRC.** GatPoly notches beside the gate-contact pads, Metal1 gate pads under the minimum area, NW.c
at the contact heads of the 0.15 um devices, pSD.i above the 2 um PMOS, Metal3 risers 200 nm apart,
short Metal2 and Metal4 wires under the minimum area, NW.f between the stage row and the array's
substrate tie, and V1.c1 on a narrowed bank bus. Each was fixed in the script.

**The extracted pair made delay_line five times slower.** Magic extracts every finger as its own
device, 1536 MOS for the pair against 112 in the schematic, and delay_line took 49 to 52 CPU minutes
a corner. `layout/merge_parallel.py` folds the fingers that share nets, width, length and model
parameters into one instance with m and their mean junctions. The delay_pair bench gives 216.77 ps
of span on the merged netlist against 216.77 ps on Magic's (typical), in 4.5 s against 55 s. A
first merge that summed widths into multi-finger devices lost the extraction's pre_layout=0 and moved
the span by 6 %, because the kit's fringe and overlap terms depend on ng and pre_layout. The merged
instance draws the kit's 4 nm width and 2 nm length errors once for its whole group, where the
threshold and mobility terms scale with its area, so skew_mc sees slightly more bank mismatch than
the drawn units have.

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

## Model and calibration

**The wide range bowed away from its bit weights.** A least-squares sum of six bit weights missed the
extracted wide range by 4.1 ps at typical, against the 1.5 ps model agreement row. Each stage slows
less for every added femtofarad as its load grows, so the error is a smooth bow over the codes. The
fit now carries (code/63)^2 and (code/63)^3 terms beside the weights, which leaves 0.77 ps at typical
and 0.63 ps at slow_cold on the first sweeps.

**The skew cost read zero skew as -1.2 ps.** The first cost used only the 4095 neighbour pairs inside
a block. For a coherent record the sine's own products then do not cancel, and the loop toggled
between codes 32 and 33 at zero skew. The pairs now wrap around the block, which is exact for a
coherent record, and zero skew reads -0.07 +- 0.47 ps a block over 20 seeds.

**Line sweeps one code a cycle lost part of a step.** With codes changed 0.3 ns after the rising edge,
the wide bit-0 weight came out 3.0 ps against 4.5 ps settled at slow_cold. A coarse control line that
turns its bank off rises through a weak PMOS and needs more than 2 ns. Codes that turn a bank off are
now held for two cycles, and every code change sits 1.25 ns after CK falls, away from the measured
edge. A longer clock period is no way out, because the delay depends on the period through the
control lines' recovery from each edge (29 ps more at wide code 63 with a 5 ns period).

**A draw's skew came out a third of skew_mc's.** The first clock deck drove CK from an inverter in
place of the receiver and gave -10.6 ps for seed 15 against skew_mc's -30.1 ps. Mismatch is drawn in
instance order, so the same seed drew other devices. The deck keeps skew_mc's receiver and instance
order, and seeds 15 and 3 now give -30.2 and -27.45 ps (skew_mc -30.1 and -27.3).

**Draw offsets came out 2 LSB high.** The first channel run converted a 120.5 LSB input with the top
bits forced and took the offset through the input-referred gain, which a large input reads about 1 %
high. That error scaled into the offset (2.08 LSB against a single-decision threshold of 0.13 LSB at
slow_cold). The threshold is now found at zero input, and the gain comes from two samples, 0 and
16 LSB, under the same idle DAC. Seeds 3 and 15 then agree with offset_mc within half a bracket.

**Readings before the top plates had settled.** At the slow corners the CM switches ring for about
1.8 ns after a move, and the gain came out at 0.078 LSB a LSB when it was read too early. Every move
now waits 1.5 ns, and a reading whose top plates still move by more than 0.05 LSB in its last 150 ps
fails the run. The limit was 0.02 LSB at first, which two of 60 slow_cold draws in CI missed by
creeping 0.020 and 0.024 LSB. Looser tolerances (reltol 2e-4 and 3e-4) broke the check, so the
channel run keeps the sign-off tolerances.

**Single decisions cost too much for every draw.** A threshold search and six single decisions took
about 40 s of each 150 s draw, and 60 draws would have broken the CI budget. A first replacement
fitted the curve to the decisions that flipped CMP in the channel run, but a conversion flips CMP
only two to four times, and three of 60 draws in CI had too few flips to fit. Every decision now
counts: its time is CK falling to SET or RST rising, the latch's own decision, plus the SR latch's
delay to CMP taken from the decisions that did flip it (about 0.1 ns). The corner runs use the same
fit, so the single-decision deck is gone. On four slow_cold draws the fit came out 0 to 0.12 ns
faster at 0.05 LSB than the single decisions had been, because the comparator fires every cycle in a
conversion instead of from an operating point.

**The capture instant took the duty cycle's limit.** The first parameter runs put the logic's
capture at a 47 % low phase, 1.196 ns after CK falls at slow_cold, which made every residue under
0.27 LSB a late decision and cost 2 dB of model SNDR. The receiver's CK is low for 49.9 to 50.7 % of
the cycle in the parameter runs. The capture is now this corner's or draw's own low phase less the
0.367 ns that the flow's CMP constraint holds the logic to.

**The first planted model faults were refused, not caught.** Moving half of a DAC group onto the
next group's bottom plate, or two group-2 units onto group 1, overloads that group's switches, and
at the slow corners the channel run then refused its own readings (top plates still moving by
0.021 to 0.047 LSB). A refused run is an error, not a caught fault. The planted slip is now a swap
of bits 2 and 1 in the channel's port list, which leaves every switch with its own load and takes
the model to 35.5 to 35.8 dB at the four corners (plain runs, nominal).

**Comparator noise above its budget (estimate).** The .noise estimate of the integrating stage, taken
over its own integration time, puts the comparator at about 0.15 LSB rms at slow_cold and 0.19 LSB at
typical against 0.11 LSB, and 0.16 to 0.22 LSB with kT/C against 0.15. The model carries these
figures, so the SNDR rows include them. It is an estimate from a fixed bias point and is not fixed.

**Moving RANGE on a measured edge.** RANGE falling exactly at a measured CK edge gave 703.7 ps at code
63 against 685.0 ps when it falls 1.25 ns later. Range and code changes stay off the measured edges.

## Logic flow

**The stock flow missed setup by 0.19 ns.** A two-level buf_4 clock tree (0.43 ns at the slow corner),
output buffers (0.12 ns) and CMP four gates deep left no room for CMP0 and CMP1 arriving 2.967 ns after
the rising edge. The ports are left unbuffered, and each SAR group register now takes CMP through one
gate, enabled by the groups already decided.

**Registered one-hot enables needed 67 registers.** A root and eight leaves of fanout 8 clock at most
64 registers, so the tree's root got a fanout of 16. The enables are now derived from the decided
groups, which adds no register.

**Synthesis buried CMP behind the enables.** Without a keep attribute, ABC put CMP three gates deep
behind two buffers and the path missed by 0.16 ns. The steering nets carry keep, which leaves CMP one
AND-OR gate from each group register.

**A buf_8 clock root left the outputs 0.01 ns short.** The flow has no variable for the root buffer,
so the SDC set-up before CTS sets a buf_16 root.

**CTS ignored the buffer list.** CTS_BUF_LIST, DONT_USE_CELLS and tree_buf all left nine buf_16 in
the tree, because CTS builds every level of this small tree from the root buffer. A step after CTS
resizes the eight leaves to buf_4 and keeps them from later repairs, which took the clock tree from
0.56 to 0.26 mW at the same 0.31 ns insertion.

**The logic takes 1.32 mW against its 0.50 mW budget.** Each idle sg13g2_dfrbpq draws about 19 uW of
clock-pin power at 300 MHz, so 52 registers take 1.0 mW before any data toggles. Clock gates on the
SAR groups cut the registers to 0.61 mW but added 0.70 mW of clock tree and made the outputs 0.66 ns
late, because every register that a gate could stop drives an output within logic_delay. The whole ADC
stays above the specification's 1.5 mW power row (runs/attempts/logic_power.md).

**The logic's clock load was left out.** The cosimulated logic loaded CK with one small inverter,
about 1 fF, while the routed clock root is a buf_16 behind 10 fF of wire, 26 to 28 fF in all. Its
input inverter is now sized to that pin and the wire sits on CK. The adc bench then gave 0.67 LSB
at typical and 0.78 LSB at slow_cold, and 0.81 mW at typical (plain runs, nominal).

## Silicon's loads at the analog and logic boundary

**CK edges doubled under the real clock load.** With the routed logic's clock root, the floorplan's
300 um of CK route and the real sampler on each clock driver, the receiver's 4/8 um output stage gave
105 ps falls and 130 ps rises at slow_cold (skew_mc, seed 1), against 52 and 59 ps with the one-gate
stand-in and the 80 ps budget. The output stage is now 9/18 um behind a 2.6/5.2 um stage, which gives
61 and 74 ps.

**The flow never timed the fast corner's clock-to-output.** The SDC held every output to 0.70 ns at
both Liberty corners, while the transistor benches' bridges take logic_delay, 0.25 ns at fast_cold.
The routed logic reached 0.44 ns there, and 0.27 ns once the real loads went in. timing.tcl now times
each Liberty against its own corner's budget. An inv_8 root with inv_2 leaves still missed by 9 to
18 ps, an inv_16 root with inv_4 leaves meets it, and the root's 43.5 fF is what the receiver now
drives.

**A wide step read -1.24 ps at slow_hot.** The delay_line bench closes each tolerance window once both
PHI_S are below 40 % of the supply. With the real sampler load PHI_S rises late, and at slow_hot the
previous rise ended only 1.77 ns before the measured edge, so wide windows that opened 1.8 ns ahead
closed as they opened and those codes were integrated loosely, 15 to 23 ps off. The close now waits
for the edge as well, and every window opens 1 ns ahead.

**Loosening delay_line between windows stopped the receiver.** A relative tolerance of 1e-3 between
the tight windows, and also a truncation factor of 20 there, ended the sweep with a time step too
small in the receiver at fast_cold and slow_hot. The relative tolerance stays at 1e-4 throughout.

**skew_mc lost the code 63 edge.** The heavier PHI_S load delays the last edge past the end of the
transient, 1.6 ns after the bench clock's edge. The run now ends 2.4 ns after it.

**The receiver sweep judged a cycle it never ran.** receiver_cm read three cycles of the last
common-mode level, but the transient ended with that level, so the lowest level always failed. The
transient now runs one period longer, and reaching the lowest level is an error.

**KLU.** With `.option klu` the adc bench's operating point gave NaN, and skew_mc and offset_mc ran as
fast as with the default solver, because the PSP model's evaluation, not the matrix, takes the time.

**The flow's CMP structure fell apart.** `(* keep *)` nets did not hold: abc folded the enable into a
nand3b on CMP, added a buffer and the repairs chained buf_16s (-0.125 ns). The capture gates are now
small modules kept whole, and pre_cts.tcl starts them from the _1 size, because synthesis and the
first repairs, which time without wires, grew them to _2 and an inverter on CMP1 to inv_16 (75 fF).
The D[0] enable flop put a mux, a nor and an a21oi on CMP1, so D[0] is now a plain register behind
one NAND per channel.

**OpenROAD refused some edits.** `insert_buffer` without names crashed, and `set_dont_touch` on nets
or cells made the later repairs stop with an error instead of skipping. Buffers are inserted with
names and the CMP gates are resized before CTS instead. A setup margin of 0.1 ns made the repairs add
buffers that made timing worse, so it was dropped.

**The driver-load deck failed with floating top plates.** Measuring the switch drivers' input
capacitance with PHI_S low left the top plates floating and the transient failed. PHI_S is held high.

**The channel's gain rose by 0.7 % at the slow corners.** With the real sampler and its route on
PHI_B, about 150 fF, the 1.5/3 um PHI_B driver let PHI_B fall in 330 ps at slow_cold. The stronger
DAC drivers then closed the CM switches while the input switches were still on, so the top plates
took part of the input twice and full scale moved to 126.6 to 127.7 LSB. A full-scale sine clipped,
and model_mc fell to 45.0 and 46.0 dB on seeds 39 and 15. The PHI_B driver is now 5/10 um behind a
0.8/1.6 um stage, PHI_B falls in 133 ps and still follows PHI_S by 209 ps at fast_cold, and the two
seeds give 48.0 and 48.2 dB.

**Late decisions cost 2 dB of SNDR.** With the routed CMP load on the old SR latch, the latch's delay
to CMP at slow_cold grew from 0.10 to 0.24 ns, decisions below 0.18 to 0.33 LSB (against 0.04 to
0.11 LSB) missed the capture, and model_mc fell to 45.45 dB on seed 1. The comparator's output stage
brings the late threshold back to 0.05 to 0.08 LSB.

**The clock-path parser lost CK.** With the routed clock root on CK, CK falls 0.6 ns after the bench
clock at slow_cold on seed 9, outside the parameter runs' search window. The window is now 1.2 ns.

**A jitter operating point failed.** On seed 15 the .noise operating point of channel 1's third line
stage did not converge with a plain Newton solve. It now goes straight to gmin stepping.

**The model's line sweep carried 1.8 ps of integration error.** model_lines ran at the default
tolerances throughout, which a run at tight tolerances showed to leave up to 1.8 ps in the fit. Tight
tolerances now hold around each measured falling edge only, which took delay_error_ps from 1.32 to
0.46 ps at slow_hot and cut the deck's CPU time by a third.

**Block boundaries put 7 ps of noise on the skew.** For a non-coherent 24.41 MHz input each block's
plain means carried the products cut at its ends, 7 ps rms from block to block on a noiseless
record. The expectations are now Hann-weighted over the block, 0.14 ps.

**The loop ended on the worse code at a large carry.** Between two codes on either side of a 14 ps
carry the loop takes both in turn, and on 5 of 12 test seeds it ended on the farther one. The model
now leaves set the code applied most often over the last ten blocks that moved.

**The top plates crept before the first fixed move.** With the final comparator's slower reset the top
plates still moved 0.062 LSB before model_channel's first fixed DAC move at slow_hot, over the
0.05 LSB that counts as settled. That move is now 0.3 ns later.

**The SR latch could not lift the routed CMP load.** Its 1.5 um PMOS raised CMP at about 3 mV/ps into
the routed logic's load, 1.299 ns at slow_cold against 1.2 ns. SETB and RST now drive OUTP directly
through a 7/3 um pair, and a weak cross-coupled pair only holds the state through reset, so no
decision fights a latch.

**SET and RST fired together at fast_cold.** Near threshold NQ1 and NQ2 first fall together, and with a
2.5 um tail the dip went below the set and reset buffers' threshold, so SET and RST crossed VDD/2
0.3 ps apart and the bench counted a wrong decision. The latch PMOS are now the wider pair and the
buffers' NMOS are wider, and the losing line peaks at about 0.31 V of 1.32 V.

**A tail kick cost gain.** A kick circuit that helped TAIL at the start of evaluation drew 2.3 uA idle
at typical and 7.4 uA at fast_cold and lowered the first stage's gain like a wider tail. It was
dropped.

**The comparator's power window was cut short.** Ending the comparator bench's cases at 4.2 ns instead
of 4.6 ns lowered its power by about 6 %, because reset current still flows then. The cases end at
4.6 ns.

**The inter-channel offset row came out at 2.12 LSB.** The new comparator's 2.25 um tail lowers the
first stage's gain by 6.4 %, and every added device gives channel 1 new mismatch draws. The earlier
design's 1.66 LSB leaned on a favourable draw set for channel 1 (0.88 LSB against about 1.5 LSB for
every later set). The row stays open in signoff/pending.
