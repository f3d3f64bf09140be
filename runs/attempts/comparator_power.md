# Comparator power: attempts

Target: the comparator's own supply at most 0.05 mW a channel at typical (comparator bench: eight
decisions in a 40 ns frame, each the mean charge of its four cases), with the decision at most
1.2 ns at every corner, no wrong decision, the inter-channel offset sigma at most 2 LSB (offset_mc,
30 draws) and the whole ADC's linearity at most 2 LSB.

Charges in the first table come from one channel as in the comparator bench, with the comparator's
supply split into the clock inverter, the tail, the latch and the output stages. They are for one
case at +0.5 LSB (x = 0.7) and -0.5 LSB (x = -0.3) around the channel threshold, nominal, no
mismatch. The bench's figure is about 4 % above their mean, since it also holds the 0.05 LSB cases.
Run folders were under /work/runs/cpow (not committed).

Where the charge went at the start (typical, +0.5 LSB): 185 fC charged TAIL, the pair's channels
and DI1 and DI2 up to the supply; 113 fC went to the latch, about half of it because the 0.3 um DI
resets took over 1 ns, so Mj held the latch's precharge against its pull-down through reset;
29 fC (60 fC on a falling decision) went to the SR latch, whose reset side fought a 1.5 um pull-up.

| Step | Change | Charge at typical, fC (+/-) | Decision at slow_cold, ps (+/-) |
|---|---|---|---|
| start | double-tail as signed off before | 336 / 368 | 1158 / 1143 |
| 1 | DI resets 0.3 um to 1 um | 292 / 324 | 1176 / 1162 |
| 1a | as 1, tail switch in series, opened by NAND(NQ1, NQ2), 3.5 um | 200 / not run | 1358 / not run |
| 1b | as 1 with a NOR SR latch, tail gate as NAND(CLK, DONEB) with DONEB from an inverter | 269 / 266 | 1223 / 1185 |
| 1c | as 1b with the tail cut when DI1 and DI2 pass an NMOS threshold | 236 / 243 | 1297 / 1148 |
| 2 | as 1 with latch input devices 3 um, faster comparator clock gate, SR latch pulled up from NQ2 and NQ1 directly with a weak keeper | 263 / 258 | 1116 / 1119 |
| 2a | as 2 with a NAND3 of CLK, NQ1 and NQ2 on the tail gate | 214 / 204 | wrong decision at +0.5 LSB |
| 3 | as 2 with a 6 um series tail switch, tail 2.25 um, pair units 5 um, clock inverter 1 um / 2 um | 222 / 216 | 1139 / 1130 |
| 4 | as 3 with pair units 4 um, NAND pull-ups 1 um over 0.3 um pull-downs, smaller set and reset buffers, latch PMOS 1 um | 197 / 193 | 1092 / 1104 |
| 5 | as 4 with the SR latch pulled up through SETB and RSTB inverters | 194 / 189 | 1164 / 1123 |
| 6 | first-cut pair and latch inputs, DI resets 1 um, clock inverter 1 um / 2 um, faster comparator clock gate, 6 um tail switch, tail 2.25 um, symmetric NAND | 224 / 257 | 1200 / 1191 |
| 7 | as 1 with the clock inverter 1 um / 2 um and the faster comparator clock gate | 292 / 324 | 1147 / 1133 |
| 7a | as 7 with latch input devices 3 um | 261 / 293 | 1151 / 1134 |

Step 1a showed that a series switch saves 90 fC but, at 3.5 um, slows the decision at slow_cold by
180 ps. Steps 1b and 1c cut too late or too early: a cut through two more gates let DI run on to
1.0 V, and one taken from the DI level froze DI before the latch at slow_cold had enough drive.
Step 2a's three-high stack loaded NQ1 and NQ2 unequally and moved the threshold past half an LSB.
Wider latch PMOS (3 um) or 0.13 um latch NMOS made slow_cold slower, not faster.

Offsets (offset_mc, typical, seeds 1 to 30, inter-channel sigma; the row allows 2 LSB):

| Design | Inter-channel sigma | Channel sigmas |
|---|---|---|
| start (signed off before) | 1.71 LSB | 1.42 and 0.89 LSB |
| step 3 | 1.60 LSB | 1.31 and 1.28 LSB |
| step 4 | 1.72 LSB | 1.42 and 1.36 LSB |
| step 5 | 2.11 LSB | 1.40 and 1.21 LSB |
| step 7 | 1.68 LSB | 1.39 and 0.88 LSB |
| step 7a | 1.98 LSB | 1.62 and 1.01 LSB |

Steps 7 and 7a hold the same devices in the same order, so they draw the same random numbers and
differ only by the latch input devices' area: halving it raised the inter-channel sigma from 1.68
to 1.98 LSB. Steps 4 and 5 hold the same sizes but step 5 has more devices, which shifts the kit's
mismatch sequence, and its draws gave 2.11 LSB.

Step 4 met the power row in a comparator bench run (0.0486 mW at typical, 1.130 ns at slow_cold),
but that run carried mismatch seed 0, as did its whole-ADC runs, so its nominal figures were not
measured. It was not kept because its offset passes only by its draws: pooled over both channels
its channel sigma is 1.39 LSB against 1.19 LSB for the first-cut sizes, so the expected
inter-channel sigma is about 1.97 LSB against the 2 LSB limit, and step 5, with the same sizes and
other draws, read 2.11 LSB. Its SR latch also hung OUTP's pull-up on NQ2, so NQ2's load depended on
the state the latch held from the decision before; that would show as hysteresis, but no nominal run
measured it.

Step 6 kept the offset-setting devices and added the tail switch, and the decision at slow_cold
reached 1.200 ns. The pair's size sets both the offset and most of the charge (its channels and
TAIL), the latch input devices set offset too (step 7a), and the tail switch costs the time that
only a smaller pair gives back. Within this architecture the power row could not be met together
with the offset and decision rows with margin, so it stays open in signoff/pending.

Step 7 is the design now in spice/comparator.sp and spice/clock_driver.sp: the DI resets and the
faster comparator clock gate, which change no offset-setting device. In the comparator bench
(nominal) it reads 0.0750 mW at typical and decides in 1.156 ns at slow_cold; offset_mc gives
1.68 LSB; the whole ADC's worst code error is 0.84, 0.99, 1.01 and 0.95 LSB at typical, slow_cold,
slow_hot and fast_cold (adc bench, nominal).

## Routed CMP load

The steps above loaded CMP with one inverter and 4 fF. The routed logic puts 56.6 fF of pins and
wire on CMP1 beside its input inverter, and the comparator bench charges that load once for every
rising decision, half of its cases, so the load alone costs 0.0083 mW at typical against 0.0007 mW
for the former 4 fF. The earlier design with 49 fF on CMP drew about 341 fC a decision (single
decisions at +-0.5 LSB, typical), which is 0.082 mW.

The output stage that meets the decision row with that load (runs/attempts/comparator.md) drives
OUTP from SETB and RST directly, so a decision no longer fights the SR latch's pull-up, and keeps
the state in a weak cross-coupled pair. Split by supply (single decisions at +-0.5 LSB, typical,
49 fF on CMP):

| Part | Earlier design, fC (+/-) | Present design, fC (+/-) |
|---|---|---|
| clock inverter | 16 / 16 | 17 / 17 |
| tail, pair, DI1 and DI2 | 188 / 188 | 189 / 189 |
| latch and precharge | 62 / 62 | 76 / 76 |
| set and reset buffers, SETB | 10 / 10 | 28 / 19 |
| output and keeper | 76 / 60 | 82 / 12 |

The latch and buffers grew because the PMOS pair had to hold the common-mode dip above the
buffers' threshold at fast_cold and the latch NMOS were lengthened for matching. The comparator
bench reads 0.0864 mW at typical with 56.6 fF on CMP, 0.0114 mW above the 0.075 mW of the former
bench, of which 0.0076 mW is the load itself. A 5 / 2 um driver pair in place of 7 / 3 um saved
5 fC a decision and cost 15 ps at slow_cold (single decisions), so it was not kept. The power row
stays open.
