# Logic power: attempts

Target: the routed conversion logic at about 0.7 mW (its budget is 0.50 mW), so that the whole IP
stays within 1.5 mW next to the transistors' 0.79 mW. Every attempt must keep setup and hold slack
at or above zero at the slow and fast Liberty corners with the 5 % derate, no routing violation,
and the constraints of flow/conversion_control.sdc as they are. Power is logic_flow.sh's figure,
at the typical Liberty with the adc bench's activity. Every run used OR_SEED 7 and NUM_CORES 2.

At the start the registers took 1.02 mW, almost all of it clock-pin power (an idle
sg13g2_dfrbpq takes 19 uW at 300 MHz), and the clock tree took 0.56 mW in nine buf_16 cells. Each
buf_16 takes about 43 uW of internal power whatever its load. The output paths set the limit, because an
output must settle within 0.70 ns of CK at the slow corner and a flip-flop's clock-to-output
takes 0.37 ns, which leaves the clock tree 0.31 to 0.33 ns.

| Step | Change | Setup, ns | Hold, ns | Violations | Power, mW | Kept |
|---|---|---|---|---|---|---|
| 0 | first cut: root buf_16, CTS_BUF_LIST buf_8, 53 registers | 0.0138 | 0.1200 | 0 | 1.670 | start |
| 1 | root buf_8, CTS_BUF_LIST buf_4 | -0.0076 | 0.1180 | 0 | 1.440 | no |
| 2a | root buf_16, CTS_BUF_LIST buf_4 | 0.0138 | 0.1200 | 0 | 1.670 | no |
| 2b | as 2a with buf_16 in DONT_USE_CELLS | 0.0218 | 0.1230 | 0 | 1.670 | no |
| 2c | as 2a with set_cts_config -tree_buf buf_8 | 0.0138 | 0.1200 | 0 | 1.670 | no |
| 3 | as 2a, leaves resized to buf_8 after CTS and kept from later repairs | 0.0360 | 0.1186 | 0 | 1.460 | superseded |
| 4 | as 3 with buf_4 leaves | 0.0088 | 0.1228 | 0 | 1.360 | superseded |
| 5 | as 4 with a buf_8 root | -0.0192 | 0.1184 | 0 | 1.340 | no |
| 6 | as 4, load decoded instead of registered, one loaded flag for both channels | -0.0550 | 0.1247 | 0 | 1.310 | no |
| 7 | as 4, one loaded flag for both channels (52 registers) | 0.0131 | 0.1258 | 0 | 1.330 | superseded |
| 8 | as 7, one sg13g2_lgcp_1 on each SAR group (14 gates of 2 registers) | -0.6575 | 0.1272 | 0 | 1.640 | no |
| 9 | as 7 without the CTS dummy loads | 0.0144 | 0.1254 | 0 | 1.320 | yes |
| 10 | as 9, one sg13g2_lgcp_1 on the registers that settle after reset | -0.0858 | 0.1298 | 0 | 1.360 | no |

Notes on the steps:

- 1: the leaves came out as buf_8 and the output UP1[6] arrived at 0.71 ns.
- 2a to 2c changed nothing, because CTS builds every H-tree level from the root buffer and the
  leaves of this tree are such levels, not sink buffers. Neither the buffer list, dont_use nor
  tree_buf reaches them.
- 3 and 4: flow/post_cts.tcl swaps the eight leaves after CTS and marks them dont_touch, then
  repairs timing. A buf_4 leaf into seven flip-flops takes 0.16 ns against 0.14 ns for a buf_16,
  and the root gains 0.03 ns because its load falls from 150 fF to 50 fF. The
  clock tree fell from 0.56 mW to 0.26 mW at the same 0.31 ns insertion.
- 5: a buf_8 root into 50 fF costs about 0.03 ns against the buf_16 and saves only 0.02 mW.
- 6: with load decoded, synthesis put two mux2 between CMP1 and D[0] (-0.06 ns at slow).
- 7: loaded[1] always equals loaded[0] where it matters, because channel 0 gives the first word
  and channel 1 reaches its first window six cycles later. logic_bench and logic_reset pass.
- 8: the registers fell from 1.01 to 0.61 mW, but the clock tree rose from 0.25 to 0.95 mW and
  the gated outputs arrived at 1.36 ns. CTS treats the gates as sinks of the root tree (root,
  leaf) and builds a two-level tree under each gate as well. Even without those buffers the gate
  would stand after a root and a leaf (the fanout limit of 8 keeps 38 sinks off a single root),
  so the insertion would be about 0.14 + 0.16 + 0.19 ns against the 0.31 ns that the outputs
  allow. Every register that the SAR gates could reach drives an output, so no gating of them
  fits logic_delay with this library. The RTL of this step also failed Verilator lint
  (COMBDLY, MULTIDRIVEN) and would have needed rework.
- 9: the four inv_1 dummy loads only balance skew. Hold still has 0.125 ns at the fast corner.
- 10: the reset synchronizer, channel 1's armed flag and loaded hold from the first frame on and
  drive no output, so one gate turned off by loaded saved 75 uW of register power. CTS then
  treated the gate as a macro sink and split the root into a macro tree and a register tree with
  an extra buf_16 level (insertion 0.41 ns), which cost 0.11 mW of clock power and made the
  outputs late.

Result: 1.320 mW at OR_SEED 7 (registers 0.995, clock tree 0.253, other logic 0.076), down from
1.670 mW, still above the 0.50 mW budget and the 0.7 mW that the 1.5 mW goal needs. The
remaining power is the clock-pin power of 52 registers, which only clock gating could cut, and
gating is blocked by the output timing above.
