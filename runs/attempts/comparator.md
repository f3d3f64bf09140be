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

## Output stage for the routed CMP load

The routed logic puts its input inverter and about 50 fF of pins and wire on CMP, where the bench
above had one inverter and 4 fF. With that load the double-tail above took 1.299 ns at slow_cold
for a rising decision, because the SR latch's 1.5 um PMOS lifted CMP at about 3 mV/ps. The
double-tail was kept and CMP was given a driver. The target was 1.14 ns at slow_cold, 5 % inside
the row, with every other comparator row kept.

Decisions are CK falling to CMP at VDD/2 on the comparator bench (nominal, worst sign) unless a row
says "single", which means one run a sign placed 0.5 LSB from an assumed threshold on the same
circuit. Up to attempt 5 CMP carried 49 fF (30.4 fF of pins, 13.5 fF of logic wire, 5.1 fF of
route), and attempt 6 carries 56.6 fF (27.9, 23.6 and 5.1 fF), each beside the logic's inverter.
Offsets are offset_mc at typical, seeds 1 to 30. Power is the comparator bench at typical.

| Attempt | Change | Decision, slow_cold | Other figures | Missed because |
|---|---|---|---|---|
| 0 | earlier design with the real load | 1.299 / 1.192 ns (single, +/-) | | the SR latch's PMOS drives 50 fF |
| 1 | SETB and RST drive OUTP through 6 / 3 um devices, a weak cross-coupled pair keeps the state | 1.195 / 1.162 ns (single) | | TAIL's start and the latch's regeneration set the rest |
| 2 | as 1 with the tail at 2.5 um and 10 / 4 um drivers | 1.090 ns | one wrong decision at fast_cold, 0.0838 mW | at fast_cold NQ1 and NQ2 dipped below the 0.4 um buffers' threshold, and SET and RST crossed VDD/2 0.3 ps apart at -0.05 LSB |
| 3 | tail 3 um, clock inverter NMOS 2 um, latch NMOS 1.5 um and PMOS 2 um, buffer NMOS 0.8 um, 7 / 3 um drivers | 1.067 ns | 1.009 ns slow_hot, 0.612 ns typical, 0.390 ns fast_cold, 0.0831 mW, offset sigma 2.29 LSB (channels 1.67 and 1.56) | the wide tail lowers the first stage's gain |
| 4 | tail 1.75 um, and a 5 um kick PMOS pair from CKB to TAIL, cut by an inverter that senses TAIL | 1.105 ns | 0.0889 mW, 2.3 uA idle in the sense inverter at typical | the kick lowered the gain as a 2.6 um tail would |
| 5 | as 3 with the tail at 2.25 um, clock inverter 3 / 1 um, precharge 0.4 um, DI resets 0.7 um | 1.109 ns | 1.045, 0.634 and 0.402 ns, 0.0819 mW, offset sigma 2.18 LSB (1.54 and 1.49) | offset row |
| 6 | as 5 with latch NMOS 2 / 0.25 um, latch PMOS 2.5 um, buffer NMOS 1.2 um | 1.098 ns | 1.070, 0.653 and 0.416 ns, 0.0864 mW, offset sigma 2.12 LSB (1.50 and 1.50) | offset row |

Attempt 6 is the design in spice/comparator.sp. It decides in 1.100 ns at slow_cold with 60 fF on
CMP, and its planted clock-inverter fault gives 1.238 ns at slow_cold and 1.214 ns at slow_hot.

The first stage's gain was compared by widening Mj1 by 5 %, which moved the nominal threshold at
typical (eight halvings of +-1 LSB) by 0.688 LSB with the 1.75 um tail, 0.734 LSB with 2.25 um,
0.805 LSB with 3 um and 0.766 LSB with the kick of attempt 4. A wider tail speeds the decision
only by integrating at a lower gm/ID.

The offset row was then traced device by device. Each row below shifts one device's threshold or
length on one side and reads the nominal threshold at typical, and the kit's mismatch sigma turns
the shift into a contribution to the channel's offset (design of attempt 5, with attempt 6's latch
NMOS in its own row):

| Device | Shift of the threshold | Device sigma | Contribution, both sides |
|---|---|---|---|
| one pair unit (eight) | 0.167 LSB/mV | 1.64 mV | 0.78 LSB |
| one pair unit, length | 0.071 LSB/nm | 2 nm | 0.40 LSB |
| Mj | 0.175 LSB/mV | 2.69 mV | 0.67 LSB |
| Mj, length | 0.085 LSB/nm | 2 nm | 0.24 LSB |
| latch NMOS, 1.5 / 0.18 um | 0.050 LSB/mV | 7.5 mV | 0.53 LSB |
| latch NMOS, 2 / 0.25 um | 0.050 LSB/mV | 5.5 mV | 0.39 LSB |
| latch PMOS | 0.020 LSB/mV | 4.3 mV | 0.12 LSB |
| precharge, buffers, DI resets | under 0.003 LSB/mV | | under 0.02 LSB |

For attempt 6 these add to 1.19 LSB, and offset_mc with mismatch in the comparator alone (sampler
and clock driver without it, typical, seeds 1 to 30) gives channel sigmas of 1.19 and 1.23 LSB and
1.87 LSB between channels. The sampler and clock driver add about 0.9 LSB a channel, which makes
the measured 1.50 LSB. The earlier design, run again on today's tree, gives 1.655 LSB (channels
1.368 and 0.880 LSB). The kit draws mismatch in instance order, so channel 0's comparator keeps its
draws up to the set and reset buffers while every added device gives channel 1 new ones. With
identical circuits, channel 1's 0.88 LSB is a favourable draw set, and both channels of every
later draw set came out near 1.5 LSB. On channel 0, where the draws are shared, attempt 6 reads
0.10 LSB higher on average and 10 % larger in sigma (1.504 against 1.368 LSB). An inter-channel
sigma well inside 2 LSB needs the comparator's part near 0.9 LSB a channel, which means about
twice the area in the pair and in Mj, with longer devices for the length error, and the charge
and speed that costs, or less mismatch from the sampler.
