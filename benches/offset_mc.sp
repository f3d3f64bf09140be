* offset_mc: each channel's input-referred offset, bisected in single sample-and-compare runs
.include $ROOT/spice/clock_driver.sp
.include $ROOT/spice/sampler_cdac.sp
.include $ROOT/spice/comparator.sp
.include $ROOT/spice/channel.sp

VDD vdd 0 {vdd}
Vhalf half 0 {vdd/2}

* references, 5 ohm each
Vrefp refp_source 0 0.375
Rrefp refp_source refp 5
Vrefn refn_source 0 0.125
Rrefn refn_source refn 5
Vcm cm_source 0 0.25
Rcm cm_source cm 5

* inputs, one pair of 50 ohm sources a channel, moved by the bisection below
Vinp0 inp0_source 0 0.25
Vinn0 inn0_source 0 0.25
Vinp1 inp1_source 0 0.25
Vinn1 inn1_source 0 0.25
Rinp0 inp0_source vinp0 50
Rinn0 inn0_source vinn0 50
Rinp1 inp1_source vinp1 50
Rinn1 inn1_source vinn1 50

* clocks, 50 ps edges through 100 ohm
* Every run starts from the operating point with both samplers tracking and SEL high, so the
* CKD fall at 20 ps samples. CK falls 2 ns later, once the DAC has settled at slow_cold.
Vckd0 ckd0_source 0 PWL(0 {vdd} 0.02n {vdd} 0.07n 0)
Vckd1 ckd1_source 0 PWL(0 {vdd} 0.02n {vdd} 0.07n 0)
Vck ck_source 0 PWL(0 {vdd} 2.02n {vdd} 2.07n 0)
Vsel sel_source 0 {vdd}
Vcmpen cmpen_source 0 {vdd}
Rckd0 ckd0_source ckd0 100
Rckd1 ckd1_source ckd1 100
Rck ck_source ck 100
Rsel0 sel_source sel0 100
Rsel1 sel_source sel1 100
Rcmpen0 cmpen_source cmpen0 100
Rcmpen1 cmpen_source cmpen1 100

* DAC held at CM, trims zero
Xch0 ckd0 ck sel0 cmpen0 vinp0 vinn0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ refp refn cm cmp0 vdd 0 channel
Xch1 ckd1 ck sel1 cmpen1 vinp1 vinn1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ refp refn cm cmp1 vdd 0 channel

* the routed logic on CMP0 and CMP1, each with its own routed load
XMl0n cmp0b cmp0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMl0p cmp0b cmp0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cpins0 cmp0 0 22.4f ; eight nand2 inputs less the inverter's gate, routed logic with its SPEF
Cnet0 cmp0 0 18.1f ; CMP0's wire inside the logic, same SPEF
Croute0 cmp0 0 5.1f ; 30 um of Metal2 from the comparator to the logic's pin
XMl1n cmp1b cmp1 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMl1p cmp1b cmp1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cpins1 cmp1 0 27.9f
Cnet1 cmp1 0 23.6f
Croute1 cmp1 0 5.1f

* comparator output latches start low
.ic v(cmp0)=0 v(cmp1)=0

* operating point guesses: samplers tracking
* The sampling flip-flop's slave latch is closed at the operating point, so either state solves
* it. The guesses pick tracking, and the check below still fails a run that starts holding.
.nodeset v(xch0.phi_s)={vdd} v(xch0.phi_b)={vdd} v(xch1.phi_s)={vdd} v(xch1.phi_b)={vdd}
+ v(xch0.xdriver.s1)=0 v(xch0.xdriver.s2)={vdd} v(xch1.xdriver.s1)=0 v(xch1.xdriver.s2)={vdd}

.save v(half) v(cmp0) v(cmp1) v(xch0.phi_s) v(xch1.phi_s) v(xch0.cmpck) v(xch1.cmpck) i(vdd)
+ v(xch0.xcomparator.rst) v(xch1.xcomparator.rst)

.control
* The input moves with alter on the sources only. A reset or alterparam may reload the
* circuit and redraw the mismatch, and the bisection would then chase a moving target.
* Each decision gets its own operating point. The comparator's tail node floats in reset and
* remembers the last evaluation for microseconds. In a trial with several sample-and-compare
* cycles in one transient, one channel's threshold sat more than 0.06 LSB from its first cycle.
* Decisions are kept in shell variables because destroy clears every vector of the run.

* A failed plain Newton solve leaves gmin stepping stranded at slow_cold, so the operating
* point goes straight to gmin stepping.
option noopiter

* end a run once both comparators have decided
* CMP starts low, so a channel has decided once its CMP or its RST is near the rail. The four
* stops cover the four pairs of outcomes, and the supply current stop is kept for a run that
* settles some other way.
let rail = 0.9 * @vdd[dc]
stop when v(cmp0) > $&rail when v(cmp1) > $&rail
stop when v(cmp0) > $&rail when v(xch1.xcomparator.rst) > $&rail
stop when v(xch0.xcomparator.rst) > $&rail when v(cmp1) > $&rail
stop when v(xch0.xcomparator.rst) > $&rail when v(xch1.xcomparator.rst) > $&rail
stop when time > 2.7n when vdd#branch > -3e-5

let lsb = 0.5 / 256
* Six halvings of +-8 LSB leave each offset within 0.125 LSB. That adds about 0.1 LSB rms to each
* difference, which moves a sigma near 1.7 LSB by under 0.01 LSB, and saves a third of the run.
let steps = 6
set lo0 = -8
set hi0 = 8
set lo1 = -8
set hi1 = 8
set ones0 = 0
set ones1 = 0
set broken = 0
set same = 1
let k = 0
while k < steps
  let x0 = ($lo0 + $hi0) / 2
  let x1 = ($lo1 + $hi1) / 2
  let vp0 = 0.25 + x0 * lsb / 2
  let vn0 = 0.25 - x0 * lsb / 2
  let vp1 = 0.25 + x1 * lsb / 2
  let vn1 = 0.25 - x1 * lsb / 2
  alter vinp0 dc = vp0
  alter vinn0 dc = vn0
  alter vinp1 dc = vp1
  alter vinn1 dc = vn1
  tran 50p 6n 0 50p

  * tracking at the operating point, fired, and both outputs at a rail
  * The flags start failed, so a vector that a broken deck never made fails its check.
  set tracked = 0
  set complete = 0
  set clean = 0
  set agreed = 0
  let vh = v(half)[0]
  let last = length(v(cmp0)) - 1
  let tracking = (v(xch0.phi_s)[0] gt 1.6 * vh) and (v(xch1.phi_s)[0] gt 1.6 * vh)
  let fired = (v(xch0.cmpck)[last] gt 1.6 * vh) and (v(xch1.cmpck)[last] gt 1.6 * vh)
  let level0 = v(cmp0)[last] / vh
  let level1 = v(cmp1)[last] / vh
  let settled = ((level0 lt 0.4) or (level0 gt 1.6)) and ((level1 lt 0.4) or (level1 gt 1.6))
  let d0 = v(cmp0)[last] gt vh
  let d1 = v(cmp1)[last] gt vh
  let supply = -i(vdd)[0]
  if tracking
    set tracked = 1
  end
  if fired
    set complete = 1
  end
  if settled
    set clean = 1
  end
  set decision0 = "$&d0"
  set decision1 = "$&d1"
  set leak = "$&supply"
  destroy all
  if $tracked = 0
    echo "offset run $&k: a sampler was not tracking at the operating point"
    set broken = 1
    break
  end
  if $complete = 0
    echo "offset run $&k: a comparator clock had not risen when the run ended"
    set broken = 1
    break
  end
  if $clean = 0
    echo "offset run $&k: a comparator output sat between the rails"
    set broken = 1
    break
  end

  * The operating-point supply current is the leakage of every device. It moves by 2e-4 over
  * the input range but by 8e-3 between the first two draws at typical, so a redrawn circuit
  * shows up as a jump of more than 1e-3 against the first run.
  if k = 0
    set leak0 = $leak
  end
  let agree = 0
  let agree = abs(($leak) - ($leak0)) le 1e-3 * abs($leak0)
  if agree
    set agreed = 1
  end
  if $agreed = 0
    set same = 0
  end

  let ones = $ones0 + $decision0
  set ones0 = "$&ones"
  let ones = $ones1 + $decision1
  set ones1 = "$&ones"
  if $decision0
    set hi0 = "$&x0"
  else
    set lo0 = "$&x0"
  end
  if $decision1
    set hi1 = "$&x1"
  else
    set lo1 = "$&x1"
  end
  let k = k + 1
end

if $broken = 0
  * a channel whose decisions never changed has no crossing inside +-8 LSB
  let found0 = ($ones0 gt 0) and ($ones0 lt steps)
  let found1 = ($ones1 gt 0) and ($ones1 lt steps)
  let offset0_lsb = ($lo0 + $hi0) / 2
  let offset1_lsb = ($lo1 + $hi1) / 2
  let difference_lsb = offset1_lsb - offset0_lsb
  echo "repeat_ok = $same"
  if found0 and found1
    echo "offset0_lsb = $&offset0_lsb"
    echo "offset1_lsb = $&offset1_lsb"
    echo "difference_lsb = $&difference_lsb"
  else
    echo "offset search found no crossing within 8 LSB: channel 0 $&found0, channel 1 $&found1"
  end
end
.endc
.end
