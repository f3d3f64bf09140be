* model_decision testbench: comparator decision time against the input's distance from threshold, single decisions of channel 0
.include $ROOT/spice/clock_driver.sp
.include $ROOT/spice/sampler_cdac.sp
.include $ROOT/spice/comparator.sp
.include $ROOT/spice/channel.sp

* threshold guess and half search window in LSB, and the number of halvings, read back through sources
.param guess=0
.param span=0.3
.param halvings=4
Vguess guess 0 {guess}
Rguess guess 0 1meg
Vspan span 0 {span}
Rspan span 0 1meg
Vhalvings halvings 0 {halvings}
Rhalvings halvings 0 1meg

VDD vdd 0 {vdd}
Vhalf half 0 {vdd/2}

* references, 5 ohm each
Vrefp refp_source 0 0.375
Rrefp refp_source refp 5
Vrefn refn_source 0 0.125
Rrefn refn_source refn 5
Vcm cm_source 0 0.25
Rcm cm_source cm 5

* input, 50 ohm a side, set for each run below
Vinp inp_source 0 0.25
Vinn inn_source 0 0.25
Rinp inp_source vinp 50
Rinn inn_source vinn 50

* clocks, 50 ps edges through 100 ohm
* Every run starts tracking with SEL high, so the CKD fall at 20 ps samples. CK falls 2 ns later and
* stays low for 3 ns, so a decision later than the 1.567 ns low phase is still timed.
Vckd ckd_source 0 PWL(0 {vdd} 0.02n {vdd} 0.07n 0)
Vck ck_source 0 PWL(0 {vdd} 2.02n {vdd} 2.07n 0 5.02n 0 5.07n {vdd})
Vsel sel_source 0 {vdd}
Vcmpen cmpen_source 0 {vdd}
Rckd ckd_source ckd 100
Rck ck_source ck 100
Rsel sel_source sel 100
Rcmpen cmpen_source cmpen 100

* channel 0 as in offset_mc and model_channel, the first instance so that a seed draws the same
* channel, with the DAC held at CM and the trims at zero
Xch0 ckd ck sel cmpen vinp vinn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ refp refn cm cmp vdd 0 channel

* logic input on CMP, one inverter and its wire
XMloadn cmpb cmp 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMloadp cmpb cmp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cwire cmp 0 4f

* output latch preset, released 1 ns before CK falls
* Each case starts the latch on the side it must leave. Minimum bench transistors push both latch
* outputs while their gates are on, so no reset reloads the circuit between cases.
XMlowcmp cmp lown 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlowout xch0.outn lowp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMhighcmp cmp highp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMhighout xch0.outn highn 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Vlown lown 0 PWL(0 0 1 0)
Vlowp lowp 0 PWL(0 {vdd} 1 {vdd})
Vhighp highp 0 PWL(0 {vdd} 1 {vdd})
Vhighn highn 0 PWL(0 0 1 0)

* operating point guesses: sampler tracking
.nodeset v(xch0.phi_s)={vdd} v(xch0.phi_b)={vdd} v(xch0.xdriver.s1)=0 v(xch0.xdriver.s2)={vdd}

.save v(half) v(ck) v(cmp) v(xch0.phi_s) v(xch0.xcomparator.set) v(xch0.xcomparator.rst)

.control
* Every run starts from its own operating point, because the comparator's tail node floats in
* reset and remembers the last evaluation. The input moves with alter on the sources only.
* A failed plain Newton solve can strand gmin stepping, so the operating point starts there.
option noopiter
let lsb = 0.5 / 256
let guess = @vguess[dc]
let window = 3e-9
set broken = 0

* threshold search: halvings of the window guess +-span
* SET or RST tells the decision, so each run stops as soon as either has risen.
let span = @vspan[dc]
let halvings = @vhalvings[dc]
set lo = "-$&span"
set hi = "$&span"
set ones = 0
let k = 0
while k < halvings
  let x = ($lo + $hi) / 2 + guess
  let vp = 0.25 + x * lsb / 2
  let vn = 0.25 - x * lsb / 2
  alter vinp dc = vp
  alter vinn dc = vn
  stop when v(xch0.xcomparator.set) > 0.8
  stop when v(xch0.xcomparator.rst) > 0.8
  tran 20p 5n 0 50p
  delete all
  let vh = v(half)[0]
  let tracking = v(xch0.phi_s)[0] gt 1.6 * vh
  let last = length(v(cmp)) - 1
  let decided = (v(xch0.xcomparator.set)[last] gt vh) or (v(xch0.xcomparator.rst)[last] gt vh)
  let high = v(xch0.xcomparator.set)[last] gt v(xch0.xcomparator.rst)[last]
  set ok_tracking = "$&tracking"
  set ok_decided = "$&decided"
  set high = "$&high"
  destroy all
  if $ok_tracking = 0
    echo "model_decision: search run $&k was not tracking at the operating point"
    set broken = 1
    break
  end
  if $ok_decided = 0
    echo "model_decision: search run $&k took no decision"
    set broken = 1
    break
  end
  let x = x - guess
  if $high
    set hi = "$&x"
    let count = $ones + 1
    set ones = "$&count"
  else
    set lo = "$&x"
  end
  let k = k + 1
end
if $broken = 0
  if ($ones = 0) or ($ones = halvings)
    echo "model_decision: no threshold within the window about the guess"
    set broken = 1
  end
end
let threshold = ($lo + $hi) / 2 + guess
set threshold = "$&threshold"

* six cases about the threshold, each starting the output latch on the opposite side, timed
* from CK falling to CMP crossing half supply
if $broken = 0
  echo "threshold_lsb = $threshold"
  foreach offset 2 -2 0.5 -0.5 0.05 -0.05
    let expected = $offset gt 0
    let opposite = 1 - expected
    let high = @vdd[dc]
    if expected
      alter @vlown[pwl] = [ 0 $&high 1e-9 $&high 1.05e-9 0 ]
      alter @vlowp[pwl] = [ 0 0 1e-9 0 1.05e-9 $&high ]
      alter @vhighp[pwl] = [ 0 $&high 1 $&high ]
      alter @vhighn[pwl] = [ 0 0 1 0 ]
    else
      alter @vlown[pwl] = [ 0 0 1 0 ]
      alter @vlowp[pwl] = [ 0 $&high 1 $&high ]
      alter @vhighp[pwl] = [ 0 0 1e-9 0 1.05e-9 $&high ]
      alter @vhighn[pwl] = [ 0 $&high 1e-9 $&high 1.05e-9 0 ]
    end
    let x = $threshold + $offset
    let vp = 0.25 + x * lsb / 2
    let vn = 0.25 - x * lsb / 2
    alter vinp dc = vp
    alter vinn dc = vn
    if expected
      stop when v(cmp) > 0.9
    else
      stop when v(cmp) < 0.15
    end
    tran 20p 5n 0 50p
    delete all
    let vh = v(half)[0]
    let tracking = v(xch0.phi_s)[0] gt 1.6 * vh
    let started = abs(v(cmp)[0] - 2 * vh * opposite) lt 0.2 * vh
    let tck = -1
    let tcmp = -1
    meas tran tck when v(ck)=$&vh fall=1 from=1n > /dev/null
    meas tran tcmp when v(cmp)=$&vh cross=1 from=1n > /dev/null
    let delay = tcmp - tck
    let crossed = (tck gt 0) and (tcmp gt tck) and (delay lt window)
    let last = length(v(cmp)) - 1
    let right = (v(cmp)[last] gt vh) eq expected
    set ok_tracking = "$&tracking"
    set ok_started = "$&started"
    set ok_crossed = "$&crossed"
    set ok_right = "$&right"
    let delay_ns = delay * 1e9
    set delay_ns = "$&delay_ns"
    destroy all
    if $ok_tracking = 0
      echo "model_decision: case $offset was not tracking at the operating point"
      set broken = 1
      break
    end
    if $ok_started = 0
      echo "model_decision: case $offset did not start its latch on the opposite side"
      set broken = 1
      break
    end
    if $ok_crossed = 0
      echo "model_decision: case $offset took no decision within 3 ns"
      set broken = 1
      break
    end
    if $ok_right = 0
      echo "model_decision: case $offset decided the wrong way"
      set broken = 1
      break
    end
    echo "decision $offset = $delay_ns"
  end
end
if $broken
  quit 1
end
.endc
.end
