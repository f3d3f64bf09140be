* model_clock testbench: sampling skew of one draw, line 1 at nine codes and each channel's clock-path jitter, receiver, extracted pair and both clock drivers
.include $ROOT/spice/clock_receiver.sp
.include $ROOT/spice/delay_line.sp
.include $ROOT/spice/clock_driver.sp
.include $ROOT/spice/delay_pair.sp

.param per=3.333n start=0.2n edge=100p
.param fine=0
Vfine fineflag 0 {fine}
Rfine fineflag 0 1meg
.param tstop={start+(11.5+12*fine)*per+1.6n}

Vdd vdd 0 {vdd}
Vhalf hv 0 {vdd/2}

* bench clock, 0.8 Vpp differential into the termination, AC-coupled, as in skew_mc
* The receiver's mismatch moves the CK of both lines together and adds no skew. It stays in, and every
* instance keeps skew_mc's order, so that a seed draws the same clock path as skew_mc does.
Vclkp sp 0 ac 1 pulse(-0.4 0.4 {start} {edge} {edge} {per/2-edge} {per})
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

* line 0 at code 32 throughout
Vc0 c0hi 0 {vdd}
Rc05 c0hi c05 1k
Rc0lo c0lo 0 1k

* line 1: code 32 while both channels sample in cycle 2, then 40, 0, 1, 3, 7, 15, 31 and 63
* A code changes 1.25 ns after the falling edge that measured the code before it, once that edge has
* left the line. Code 40 is measured in cycle 3, code 0 in cycle 5 and the others in cycles 6 to 11.
* A control line that turns its bank off rises through a weak PMOS and needs more than one cycle to
* settle, so code 0, the only step that turns banks off, is held for two cycles. With fine = 1 the
* range drops to fine and line 1 returns to 32 after the edge of cycle 11, and the same sequence runs
* again 12 cycles later.
.param t2={start+2.5*per+1.25n} t3={t2+per} t5={t2+3*per} t6={t2+4*per} t7={t2+5*per}
.param t8={t2+6*per} t9={t2+7*per} t10={t2+8*per} t11={t2+9*per}
.param shift={12*per}
.param ramp=50p
Vb5 b5 0 pwl(0 {vdd} {t3} {vdd} {t3+ramp} 0 {t10} 0 {t10+ramp} {vdd}
+ {t3+shift} {vdd} {t3+shift+ramp} 0 {t10+shift} 0 {t10+shift+ramp} {vdd})
Vb4 b4 0 pwl(0 0 {t9} 0 {t9+ramp} {vdd} {t11} {vdd} {t11+ramp} 0 {t9+shift} 0 {t9+shift+ramp} {vdd})
Vb3 b3 0 pwl(0 0 {t2} 0 {t2+ramp} {vdd} {t3} {vdd} {t3+ramp} 0 {t8} 0 {t8+ramp} {vdd} {t11} {vdd} {t11+ramp} 0
+ {t2+shift} 0 {t2+shift+ramp} {vdd} {t3+shift} {vdd} {t3+shift+ramp} 0 {t8+shift} 0 {t8+shift+ramp} {vdd})
Vb2 b2 0 pwl(0 0 {t7} 0 {t7+ramp} {vdd} {t11} {vdd} {t11+ramp} 0 {t7+shift} 0 {t7+shift+ramp} {vdd})
Vb1 b1 0 pwl(0 0 {t6} 0 {t6+ramp} {vdd} {t11} {vdd} {t11+ramp} 0 {t6+shift} 0 {t6+shift+ramp} {vdd})
Vb0 b0 0 pwl(0 0 {t5} 0 {t5+ramp} {vdd} {t11} {vdd} {t11+ramp} 0 {t5+shift} 0 {t5+shift+ramp} {vdd})
Rb5 b5 c15 1k
Rb4 b4 c14 1k
Rb3 b3 c13 1k
Rb2 b2 c12 1k
Rb1 b1 c11 1k
Rb0 b0 c10 1k
Vrg rg 0 pwl(0 {vdd} {t11} {vdd} {t11+ramp} 0)
Rrg rg range 1k

Xpair ck out0 out1 c05 c0lo c0lo c0lo c0lo c0lo c15 c14 c13 c12 c11 c10 range vdd 0 delay_pair

* SEL high for cycle 2 of each range, so each channel samples once a range
Vsel ss 0 pwl(0 0 {start+2*per+logic_delay} 0 {start+2*per+logic_delay+ramp} {vdd}
+ {start+3*per+logic_delay} {vdd} {start+3*per+logic_delay+ramp} 0
+ {start+shift+2*per+logic_delay} 0 {start+shift+2*per+logic_delay+ramp} {vdd}
+ {start+shift+3*per+logic_delay} {vdd} {start+shift+3*per+logic_delay+ramp} 0)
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

* jitter stage inputs, each held by its own source once its resistor drops from 1 Gohm to 1 ohm
* Stages 1 to 4 are the receiver's, which both channels share, 5 to 13 channel 0's line and clock
* driver, and 14 to 22 channel 1's.
Vf1 f1 0 dc 0 ac 1
Vf2 f2 0 dc 0 ac 1
Vf3 f3 0 dc 0 ac 1
Vf4 f4 0 dc 0 ac 1
Vf5 f5 0 dc 0 ac 1
Vf6 f6 0 dc 0 ac 1
Vf7 f7 0 dc 0 ac 1
Vf8 f8 0 dc 0 ac 1
Vf9 f9 0 dc 0 ac 1
Vf10 f10 0 dc 0 ac 1
Vf11 f11 0 dc 0 ac 1
Vf12 f12 0 dc 0 ac 1
Vf13 f13 0 dc 0 ac 1
Vf14 f14 0 dc 0 ac 1
Vf15 f15 0 dc 0 ac 1
Vf16 f16 0 dc 0 ac 1
Vf17 f17 0 dc 0 ac 1
Vf18 f18 0 dc 0 ac 1
Vf19 f19 0 dc 0 ac 1
Vf20 f20 0 dc 0 ac 1
Vf21 f21 0 dc 0 ac 1
Vf22 f22 0 dc 0 ac 1
Rf1 f1 xrx.da 1g
Rf2 f2 xrx.s1 1g
Rf3 f3 xrx.s2 1g
Rf4 f4 xrx.s3 1g
Rf5 f5 ck 1g
Rf6 f6 xpair.x0_n1 1g
Rf7 f7 xpair.x0_n2 1g
Rf8 f8 xpair.x0_n3 1g
Rf9 f9 out0 1g
Rf10 f10 xcd0.cb 1g
Rf11 f11 xcd0.s1 1g
Rf12 f12 xcd0.s2 1g
Rf13 f13 xcd0.q 1g
Rf14 f14 ck 1g
Rf15 f15 xpair.x1_n1 1g
Rf16 f16 xpair.x1_n2 1g
Rf17 f17 xpair.x1_n3 1g
Rf18 f18 out1 1g
Rf19 f19 xcd1.cb 1g
Rf20 f20 xcd1.s1 1g
Rf21 f21 xcd1.s2 1g
Rf22 f22 xcd1.q 1g

.save v(ck) v(out0) v(out1) v(phis0) v(phis1) v(hv)
+ v(xrx.da) v(xrx.db) v(xrx.s1) v(xrx.s2) v(xrx.s3) v(xpair.x0_n1) v(xpair.x0_n2) v(xpair.x0_n3)
+ v(xcd0.cb) v(xcd0.ci) v(xcd0.s1) v(xcd0.s2) v(xcd0.q)
+ v(xpair.x1_n1) v(xpair.x1_n2) v(xpair.x1_n3) v(xcd1.cb) v(xcd1.ci) v(xcd1.s1) v(xcd1.s2) v(xcd1.q)
.tran 20p {tstop} 0 200p

* The skew runs at the default tolerances, which leave it within about a picosecond of skew_mc's.
* Vfine carries the fine flag into the control block.
.control
let period = 3.333e-9
let finish = 0.2e-9 + (11.5 + 12 * @vfine[dc]) * period + 1.5e-9
run
if time[length(time) - 1] < finish
  echo "model_clock: the transient ended early"
  quit 1
end
wrdata model_clock.txt v(ck) v(out0) v(out1) v(phis0) v(phis1)
let vh = v(hv)[0]
echo "half_v = $&vh"

* jitter estimate along both channels' sampling edges in cycle 2, as in model_jitter
* The .save list above would leave .noise without outputs, so every vector is saved from here on.
* A held stage input can leave plain Newton without an operating point (line 1's third stage on
* seed 15 at slow_cold), so each one goes straight to gmin stepping, as in model_jitter.
set edges = $curplot
save all
option noopiter rshunt=1e9
let edge = 0.2e-9 + 2.5 * period - 0.4e-9
let tfall0 = 0
let tfall1 = 0
let tck = 0
meas tran tfall0 when v(phis0)=$&vh fall=1 from=$&edge > /dev/null
meas tran tfall1 when v(phis1)=$&vh fall=1 from=$&edge > /dev/null
meas tran tck when v(ck)=$&vh fall=1 from=$&edge > /dev/null
if (tfall0 le tck) or (tfall1 le tck) or (tck le edge)
  echo "model_clock: no sampling edges in cycle 2"
  quit 1
end
let before = tck - 0.8e-9
let after = tfall0 + 20e-12
if tfall1 gt tfall0
  let after = tfall1 + 20e-12
end
let ending = tck + 20e-12

* receiver input stage, differential, at its zero crossing before CK falls
let tcross = 0
let slew = 0
meas tran tcross when v(xrx.da)=v(xrx.db) cross=last from=$&before to=$&tck > /dev/null
let rate = deriv(v(xrx.da) - v(xrx.db))
meas tran slew find rate at=$&tcross > /dev/null
let found = tcross gt before
set slew = "$&slew"
set found = "$&found"
noise v(xrx.da, xrx.db) vclkp dec 3 1e7 1e12
let sigma = onoise_total
echo "stage both 0 = $&sigma $slew $found"

* the other stages: output node and held input node; the receiver's edges come before CK falls
set outputs = ( xrx.s1 xrx.s2 xrx.s3 ck xpair.x0_n1 xpair.x0_n2 xpair.x0_n3 out0 xcd0.cb xcd0.ci xcd0.s2 xcd0.q phis0 xpair.x1_n1 xpair.x1_n2 xpair.x1_n3 out1 xcd1.cb xcd1.ci xcd1.s2 xcd1.q phis1 )
set inputs = ( xrx.da xrx.s1 xrx.s2 xrx.s3 ck xpair.x0_n1 xpair.x0_n2 xpair.x0_n3 out0 xcd0.cb xcd0.s1 xcd0.s2 xcd0.q ck xpair.x1_n1 xpair.x1_n2 xpair.x1_n3 out1 xcd1.cb xcd1.s1 xcd1.s2 xcd1.q )
foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22
  setplot $edges
  set out = $outputs[$index]
  set in = $inputs[$index]
  let tcross = 0
  let slew = 0
  let level = 0
  if $index le 4
    meas tran tcross when v({$out})=$&vh cross=last from=$&before to=$&ending > /dev/null
    let found = tcross gt before
  else
    meas tran tcross when v({$out})=$&vh cross=1 from=$&tck to=$&after > /dev/null
    let found = tcross gt tck
  end
  let rate = deriv(v({$out}))
  meas tran slew find rate at=$&tcross > /dev/null
  meas tran level find v({$in}) at=$&tcross > /dev/null
  set slew = "$&slew"
  set found = "$&found"
  alter rf{$index} = 1
  alter vf{$index} dc = level
  noise v({$out}) vf{$index} dec 3 1e7 1e12
  let sigma = onoise_total
  if $index le 4
    echo "stage both $index = $&sigma $slew $found"
  else
    if $index le 13
      echo "stage 0 $index = $&sigma $slew $found"
    else
      let stage = $index - 9
      echo "stage 1 $&stage = $&sigma $slew $found"
    end
  end
  alter rf{$index} = 1e9
end
.endc

.end
