* model_lines testbench: the extracted pair alone, CK falling to each OUT falling at every code of both ranges
.include $ROOT/spice/delay_line.sp
.include $ROOT/spice/delay_pair.sp

.param per=3.333n start=0.2n edge=100p
.param tstop={start+161.5*per+1.6n}

Vdd vdd 0 {vdd}
Vhalf hv 0 {vdd/2}

* 100 ps clock source through 500 ohm into an inverter sized like the receiver's output stage
Vclk sc 0 pulse({vdd} 0 {start} {edge} {edge} {per/2-edge} {per})
Rclk sc ckin 500
XMdn ck ckin 0 0 sg13_lv_nmos w=9u l=0.13u ng=2 as=1.71p ad=3.06p ps=10.14u pd=19.36u
XMdp ck ckin vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4 as=3.42p ad=4.77p ps=21.42u pd=32.36u

* routed logic's clock root on CK, as in spice/conversion_control.sp, and the floorplan's CK route
* (inv_16 root pin 43.5 fF and 8.8 fF of wire in the routed logic, 300 um of Metal5 at the top level)
XMln lg ck 0 0 sg13_lv_nmos w=8.5u l=0.13u ng=2 as=1.62p ad=2.89p ps=9.26u pd=18.36u
XMlp lg ck vdd vdd sg13_lv_pmos w=17u l=0.13u ng=4 as=3.23p ad=4.5p ps=20.2u pd=30u
Cck_root ck 0 8.8f
Cck_route ck 0 26f

* one code bus for both lines, a binary counter of fine codes and then of wide codes
* A code changes 1.25 ns after a falling CK edge, once that edge has left both lines. Fine code k is
* measured at the falling edge of cycle 2 + k. A coarse control line that turns its bank off rises
* through a weak PMOS and moved wide delays by up to 2 ps within one cycle at slow_cold, so an even
* wide code, which turns banks off, is held for two cycles, and the odd code after it, which only
* turns bit 0 on, for one. Wide code 2m is measured in cycle 67 + 3m and code 2m + 1 in cycle 68 + 3m.
* Each bit is a fine pulse train in series with a wide one, so the bus drops to wide code 0 just
* as the last fine train ends.
.param fshift={start+1.5*per+1.25n}
.param wshift={start+65.5*per+1.25n}
Vf5 b5 w5 pulse(0 {vdd} {fshift+32*per} {edge} {edge} {32*per-edge} {64*per} 1)
Vf4 b4 w4 pulse(0 {vdd} {fshift+16*per} {edge} {edge} {16*per-edge} {32*per} 2)
Vf3 b3 w3 pulse(0 {vdd} {fshift+8*per} {edge} {edge} {8*per-edge} {16*per} 4)
Vf2 b2 w2 pulse(0 {vdd} {fshift+4*per} {edge} {edge} {4*per-edge} {8*per} 8)
Vf1 b1 w1 pulse(0 {vdd} {fshift+2*per} {edge} {edge} {2*per-edge} {4*per} 16)
Vf0 b0 w0 pulse(0 {vdd} {fshift+per} {edge} {edge} {per-edge} {2*per} 32)
Vw5 w5 0 pulse(0 {vdd} {wshift+48*per} {edge} {edge} {48*per-edge} {96*per} 1)
Vw4 w4 0 pulse(0 {vdd} {wshift+24*per} {edge} {edge} {24*per-edge} {48*per} 2)
Vw3 w3 0 pulse(0 {vdd} {wshift+12*per} {edge} {edge} {12*per-edge} {24*per} 4)
Vw2 w2 0 pulse(0 {vdd} {wshift+6*per} {edge} {edge} {6*per-edge} {12*per} 8)
Vw1 w1 0 pulse(0 {vdd} {wshift+3*per} {edge} {edge} {3*per-edge} {6*per} 16)
Vw0 w0 0 pulse(0 {vdd} {wshift+2*per} {edge} {edge} {per-edge} {3*per} 32)
Vrg rg 0 pwl(0 0 {wshift} 0 {wshift+edge} {vdd})
Rb5 b5 code5 1k
Rb4 b4 code4 1k
Rb3 b3 code3 1k
Rb2 b2 code2 1k
Rb1 b1 code1 1k
Rb0 b0 code0 1k
Rrg rg range 1k

Xpair ck out0 out1 code5 code4 code3 code2 code1 code0 code5 code4 code3 code2 code1 code0 range vdd 0 delay_pair

* clock-driver input replicas, each behind the pair's 25 um Metal3 route to its clock driver
.subckt driver_input in vdd
Cw in 0 4.6f
XMn cb in 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMp cb in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
Ccb cb 0 1f
.ends driver_input
Xld0 out0 vdd driver_input
Xld1 out1 vdd driver_input

.save v(ck) v(out0) v(out1) v(hv)
.tran 20p {tstop} 0 200p

* tolerance windows
* Each measured falling edge runs at tight tolerances from 0.45 ns before CK falls until both
* outputs are past 30 % of the supply, and the rest of the run at loose ones. The loose steps
* before an edge can be 200 ps long, hence the early start. Against tight tolerances throughout,
* the delays stay within a few tenths of a picosecond, where the default ones left up to 1.8 ps
* of integration error in the fit (model bench, typical).
.control
option reltol=1e-3 trtol=20
let first = 1
let index = 0
while index < 128
  if index < 64
    let cycle = 2 + index
  else
    let code = index - 64
    let cycle = 67 + 3 * floor(code / 2) + code - 2 * floor(code / 2)
  end
  let opening = 0.2e-9 + (cycle + 0.5) * 3.333e-9 - 0.45e-9
  let closing = opening + 2e-9
  stop when time > $&opening
  if first
    run
    let first = 0
    let threshold = v(hv)[0] * 0.6
  else
    resume
  end
  delete all
  option reltol=1e-3 trtol=0.2
  stop when v(out0) < $&threshold when v(out1) < $&threshold when time > $&opening
  stop when time > $&closing
  resume
  delete all
  option reltol=1e-3 trtol=20
  let index = index + 1
end
resume
let finish = 0.2e-9 + 161.5 * 3.333e-9 + 1.5e-9
if time[length(time) - 1] < finish
  echo "model_lines: the transient ended early"
  quit 1
end
wrdata model_lines.txt v(ck) v(out0) v(out1) v(hv)
let vh = v(hv)[0]
echo "half_v = $&vh"
.endc

.end
