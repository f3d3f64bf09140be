* delay_line testbench: receiver, delay pair and both clock drivers through every code of both ranges
.include $ROOT/spice/clock_receiver.sp
.include $ROOT/spice/delay_line.sp
.include $ROOT/spice/clock_driver.sp
.include $ROOT/spice/delay_pair.sp

.param per=3.333n start=0.2n edge=100p
.param shift={start+0.3n}
.param tstop={start+257*per+1.6n}

Vdd vdd 0 {vdd}
Vhalf hv 0 {vdd/2}

* bench clock, 0.8 Vpp differential into the termination, AC-coupled
* The coupling capacitors start at their mean charge, so the clock is centred from the first cycle.
Vclkp sp 0 pulse(-0.4 0.4 {start} {edge} {edge} {per/2-edge} {per})
Vclkn sn 0 pulse(0.4 -0.4 {start} {edge} {edge} {per/2-edge} {per})
Rsp sp spc 50
Rsn sn snc 50
Ccp spc clkp 100p
Ccn snc clkn 100p
.ic v(spc)=0 v(snc)=0

Xrx clkp clkn ck vdd 0 clock_receiver

* routed logic's clock root on CK, as in spice/conversion_control.sp, and the floorplan's CK route
* (inv_16 root pin 43.5 fF and 8.8 fF of wire in the routed logic, 300 um of Metal5 at the top level)
XMln lg ck 0 0 sg13_lv_nmos w=8.5u l=0.13u ng=2 as=1.62p ad=2.89p ps=9.26u pd=18.36u
XMlp lg ck vdd vdd sg13_lv_pmos w=17u l=0.13u ng=4 as=3.23p ad=4.5p ps=20.2u pd=30u
Cck_root ck 0 8.8f
Cck_route ck 0 26f

* codes: one code per two cycles, changed 0.3 ns after the rising edge that follows a measured edge
* Both lines step together, through the fine range and then, in the same transient, the wide range.
Vb5 b5 0 pulse(0 {vdd} {shift+65*per} {edge} {edge} {64*per-edge} {128*per})
Vb4 b4 0 pulse(0 {vdd} {shift+33*per} {edge} {edge} {32*per-edge} {64*per})
Vb3 b3 0 pulse(0 {vdd} {shift+17*per} {edge} {edge} {16*per-edge} {32*per})
Vb2 b2 0 pulse(0 {vdd} {shift+9*per} {edge} {edge} {8*per-edge} {16*per})
Vb1 b1 0 pulse(0 {vdd} {shift+5*per} {edge} {edge} {4*per-edge} {8*per})
Vb0 b0 0 pulse(0 {vdd} {shift+3*per} {edge} {edge} {2*per-edge} {4*per})
Vrg rg 0 pwl(0 0 {shift+129*per} 0 {shift+129*per+edge} {vdd})
Rb5 b5 code5 1k
Rb4 b4 code4 1k
Rb3 b3 code3 1k
Rb2 b2 code2 1k
Rb1 b1 code1 1k
Rb0 b0 code0 1k
Rrg rg range 1k

Xpair ck out0 out1 code5 code4 code3 code2 code1 code0 code5 code4 code3 code2 code1 code0 range vdd 0 delay_pair

* SEL high in even cycles so PHI_S falls once per code
Vsel ss 0 pulse(0 {vdd} {start+2*per+logic_delay} 50p 50p {per-50p} {2*per})
Rsel ss sel 1k
Ven en 0 0
Rsel0 sel sel0 10
Rsel1 sel sel1 10

Xcd0 out0 ck sel0 en phis0 phib0 cmpck0 vdd 0 clock_driver
Xcd1 out1 ck sel1 en phis1 phib1 cmpck1 vdd 0 clock_driver

* sampler and comparator replicas on each clock driver
* Each replica has the gate area that the real blocks hang on the driver's outputs: PHI_S the 20 um
* top-plate short and two 1 um CM switches, PHI_B 67.5 um of NMOS (input switches and decode) and
* 8.9 um of PMOS, CMPCK the comparator's 1/2 um clock inverter and two 0.6 um precharge PMOS.
* The wires are the channel's floorplan estimates.
.subckt loads phis phib cmpck vdd
XMs cm phis top 0 sg13_lv_nmos w=22u l=0.13u ng=4 as=4.55p ad=2.86p ps=29.8u pd=13.04u
XMb vin phib bot 0 sg13_lv_nmos w=62u l=0.13u ng=16 as=11.4p ad=10.5p ps=82.6u pd=73.3u
XMdn dx phib 0 0 sg13_lv_nmos w=5.5u l=0.13u ng=2 as=1.87p ad=1.05p ps=12.36u pd=5.76u
XMdp dx phib vdd vdd sg13_lv_pmos w=8.9u l=0.13u ng=4 as=2.36p ad=1.69p ps=15.8u pd=10.58u
XMcn cx cmpck 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcp cx cmpck vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2 as=0.86p ad=0.61p ps=6.88u pd=3.52u
Vcm cm 0 0.25
Vin vin 0 0.25
Ctop top 0 400f
Cbot bot 0 400f
Cwphis phis 0 3.4f
Cwphib phib 0 18.6f
Cwcmpck cmpck 0 3.4f
.ends loads
* pair outputs to the clock drivers, 25 um of Metal3 each
Cw_ckd0 out0 0 4.6f
Cw_ckd1 out1 0 4.6f
Xld0 phis0 phib0 cmpck0 vdd loads
Xld1 phis1 phib1 cmpck1 vdd loads

.save v(ck) v(phis0) v(phis1) v(hv)
.tran 20p {tstop} 0 200p

* tolerance windows
* Each sampling edge is integrated at tight tolerances in the fine range, where the default ones put
* 0.2 to 0.5 ps of noise on single steps, and at the default ones in the wide range. A window opens
* 1 ns before the edge, so the tail of the rising edge before it is tight too, and it closes once
* both PHI_S are past 40 % of the supply after the edge. At slow_hot the previous PHI_S rise ends
* only 1.77 ns before the edge, so a close on the level alone ended wide windows that opened 1.8 ns
* ahead as they opened. Opening them 1 ns ahead moved no wide figure by more than 1 ps there and
* saved a fifth of the run. The rest of the sweep only carries the circuit to the next edge, at
* loose tolerances. The relative tolerance stays at the configuration's 1e-4 throughout: switching
* it to 1e-3 between windows stopped the receiver with a time step too small at fast_cold and
* slow_hot.
.control
let period = 3.333e-9
let finish = 0.2e-9 + 257 * period + 1.6e-9 - 1e-12
let sample = 0
while sample < 128
  let edge = 0.2e-9 + (2 * sample + 2.5) * period
  let opening = edge - 1e-9
  let closing = edge + 1.6e-9
  stop when time > $&opening
  if sample = 0
    run
    let threshold = v(hv)[0] * 0.8
  else
    resume
  end
  delete all
  if time[length(time) - 1] < opening
    echo "delay_line: the transient ended before sample $&sample"
    quit 1
  end
  if sample < 64
    option chgtol=1e-15 trtol=3
  else
    option chgtol=1e-14 trtol=7
  end
  stop when v(phis0) < $&threshold when v(phis1) < $&threshold when time > $&edge
  stop when time > $&closing
  resume
  delete all
  option chgtol=1e-13 trtol=7
  let sample = sample + 1
end
if time[length(time) - 1] < finish
  resume
end
if time[length(time) - 1] < finish
  echo "delay_line: the transient ended early"
  quit 1
end
wrdata delay_line.txt v(ck) v(phis0) v(phis1) v(hv)
.endc

.end
