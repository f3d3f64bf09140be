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
