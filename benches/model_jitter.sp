* model_jitter testbench: clock-path jitter estimate from .noise, stage by stage along the sampling edge
.include $ROOT/spice/clock_receiver.sp
.include $ROOT/spice/delay_line.sp
.include $ROOT/spice/clock_driver.sp
.include $ROOT/spice/delay_pair.sp

* ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is
* an estimate. Each stage gets its own .noise with its input held by a source at the level that the
* transient shows when the stage's output crosses half supply on the sampling edge. Its integrated
* output noise over that edge's slew is the stage's jitter, and the stages add as a root sum of squares.
* The receiver's input stage needs no held input: at DC its inputs sit balanced at the termination bias.
* The slave latch node S1 is left out, because its edge comes from the CKD buffers, which are counted.

.param per=3.333n start=0.2n edge=100p

VDD vdd 0 {vdd}
Vhalf hv 0 {vdd/2}

* clock path: receiver from the AC-coupled bench clock, the extracted pair at wide code 32, and
* channel 0's clock driver with its switch loads, sampling once on the falling CK edge of cycle 1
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

Vc hi 0 {vdd}
Rc5 hi c5 1k
Rclo clo 0 1k
Rrange hi range 1k
Xpair ck ckd0 ckd1 c5 clo clo clo clo clo c5 clo clo clo clo clo range vdd 0 delay_pair
Vsel ss 0 pwl(0 0 {start+per+logic_delay} 0 {start+per+logic_delay+50p} {vdd})
Rsel ss sel 1k
Ven en 0 0
Xcd0 ckd0 ck sel en phis0 phib0 cmpck0 vdd 0 clock_driver
Xcd1 ckd1 ck sel en phis1 phib1 cmpck1 vdd 0 clock_driver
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
Cw_ckd0 ckd0 0 4.6f
Cw_ckd1 ckd1 0 4.6f
Xld0 phis0 phib0 cmpck0 vdd loads
Xld1 phis1 phib1 cmpck1 vdd loads

* stage inputs, each held by its own source once its resistor drops from 1 Gohm to 1 ohm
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
Rf1 f1 xrx.da 1g
Rf2 f2 xrx.s1 1g
Rf3 f3 xrx.s2 1g
Rf4 f4 xrx.s3 1g
Rf5 f5 ck 1g
Rf6 f6 xpair.x0_n1 1g
Rf7 f7 xpair.x0_n2 1g
Rf8 f8 xpair.x0_n3 1g
Rf9 f9 ckd0 1g
Rf10 f10 xcd0.cb 1g
Rf11 f11 xcd0.s1 1g
Rf12 f12 xcd0.s2 1g
Rf13 f13 xcd0.q 1g


.control
option noopiter rshunt=1e9

* one sampling edge: CK falls in cycle 1, PHI_S falls after it
tran 20p 7.8n 0 100p
set edges = $curplot
let vh = v(hv)[0]
let tfall = 0
let tck = 0
meas tran tfall when v(phis0)=$&vh fall=1 from=4.5n > /dev/null
meas tran tck when v(ck)=$&vh fall=1 from=4.5n > /dev/null
if (tfall le tck) or (tck le 4.5e-9)
  echo "model_jitter: no sampling edge after 4.5 ns"
  quit 1
end
let before = tck - 0.8e-9
let after = tfall + 20e-12
let ending = tck + 20e-12

* CK low phase of the same cycle, for the logic's capture instant
let tnext = 0
meas tran tnext when v(ck)=$&vh rise=1 from=$&tck > /dev/null
if (tnext le tck) or (tnext - tck ge 3.333e-9)
  echo "model_jitter: no CK rise after the sampling edge"
  quit 1
end
let low = tnext - tck
echo "ck_low_s = $&low"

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
set outputs = ( xrx.s1 xrx.s2 xrx.s3 ck xpair.x0_n1 xpair.x0_n2 xpair.x0_n3 ckd0 xcd0.cb xcd0.ci xcd0.s2 xcd0.q phis0 )
set inputs = ( xrx.da xrx.s1 xrx.s2 xrx.s3 ck xpair.x0_n1 xpair.x0_n2 xpair.x0_n3 ckd0 xcd0.cb xcd0.s1 xcd0.s2 xcd0.q )
foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13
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
    echo "stage 0 $index = $&sigma $slew $found"
  end
  alter rf{$index} = 1e9
end
.endc
.end
