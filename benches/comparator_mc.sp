* comparator_mc: decision time of one mismatch draw around its own threshold
.include $ROOT/spice/clock_driver.sp
.include $ROOT/spice/sampler_cdac.sp
.include $ROOT/spice/comparator.sp

* supplies as in the comparator bench, and the logic's own
* VDD feeds the sampler and the clock driver only, so its operating-point current is their leakage
* whichever side the output latch starts on.
VDD vdd 0 {vdd}
Vcomparator vddc 0 {vdd}
Vlogic vddl 0 {vdd}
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
* The CKD fall at 20 ps samples, CK falls 2 ns later and rises again after the shortest low phase.
Vckd ckd_source 0 PWL(0 {vdd} 0.02n {vdd} 0.07n 0)
Vck ck_source 0 PWL(0 {vdd} 2.02n {vdd} 2.07n 0 3.587n 0 3.637n {vdd})
Vsel sel_source 0 {vdd}
Vcmpen cmpen_source 0 {vdd}
Rckd ckd_source ckd 100
Rck ck_source ck 100
Rsel sel_source sel 100
Rcmpen cmpen_source cmpen 100

* one channel in the order of the channel cell, so a seed draws the same devices
Xdriver ckd ck sel cmpen phi_s phi_b cmpck vdd 0 clock_driver
Xdac vinp vinn phi_s phi_b 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ refp refn cm topp topn vdd 0 sampler_cdac
Xcomparator topn topp cmpck cmp outn vddc 0 comparator

* wire estimates from the floorplan, as in the channel cell
Cw1 phi_s 0 3.4f
Cw2 phi_b 0 18.6f
Cw3 cmpck 0 3.4f
Cw4 topp 0 3.7f
Cw5 topn 0 3.7f
Cw6 outn 0 1f

* the routed logic on CMP1, the heavier port
XMloadn cmpb cmp 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMloadp cmpb cmp vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cpins cmp 0 27.9f ; eight nand2 inputs less the inverter's gate, routed logic with its SPEF
Cnet cmp 0 23.6f ; CMP1's wire inside the logic, same SPEF
Croute cmp 0 5.1f ; 30 um of Metal2 from the comparator to the logic's pin

* output latch start, 0 or 1
.param start = 0
.ic v(cmp)={start * vdd}

* operating point guesses: sampler tracking
.nodeset v(phi_s)={vdd} v(phi_b)={vdd} v(xdriver.s1)=0 v(xdriver.s2)={vdd}

.save v(half) v(ck) v(cmp) v(phi_s) v(cmpck) v(xcomparator.set) v(xcomparator.rst) i(vdd)

.control
* Every run gets its own operating point, because the comparator's tail node floats in reset and
* remembers the last evaluation.
* A failed plain Newton solve can strand gmin stepping, so the operating point starts there.
option noopiter

let lsb = 0.5 / 256
let window = 1.567e-9
let rail = 0.9 * @vdd[dc]
let floor = 0.1 * @vdd[dc]
set broken = 0
set same = 1

* threshold search
* Eight halvings of +-8 LSB leave 0.0625 LSB, which moves a 0.5 LSB decision by a few ps. A
* search run only needs the sign, so it ends as soon as SET or RST is near the rail, with 20 ps
* steps, and a decision still open when the run ends counts as low.
stop when v(xcomparator.set) > $&rail
stop when v(xcomparator.rst) > $&rail
let steps = 8
set lo = -8
set hi = 8
set ones = 0
let k = 0
while k < steps
  let x = ($lo + $hi) / 2
  let vp = 0.25 + x * lsb / 2
  let vn = 0.25 - x * lsb / 2
  alter vinp dc = vp
  alter vinn dc = vn
  tran 20p 3.6n 0 20p
  let vh = v(half)[0]
  let tracking = v(phi_s)[0] gt 1.6 * vh
  let high = v(xcomparator.set)[length(v(cmp)) - 1] gt vh
  let supply = -i(vdd)[0]
  set ok_tracking = "$&tracking"
  set high = "$&high"
  set leak = "$&supply"
  destroy all
  if $ok_tracking = 0
    echo "threshold run $&k: the sampler was not tracking at the operating point"
    set broken = 1
    break
  end
  if k = 0
    set leak0 = $leak
  end
  if $high
    set hi = "$&x"
    let count = $ones + 1
    set ones = "$&count"
  else
    set lo = "$&x"
  end
  let k = k + 1
end
delete all
let flat = ($ones eq 0) or ($ones eq steps)
if $broken = 0
  if flat
    echo "threshold search found no crossing within 8 LSB"
    set broken = 1
  end
end
let threshold = ($lo + $hi) / 2
set threshold = "$&threshold"

* 0.5 LSB either side of the threshold, each starting the latch on the opposite side
* The start is a parameter, so the falling case reloads the deck. A reload draws the same devices
* again under the same seed, so the sampler's operating-point leakage on VDD must agree with the
* first search run's to 1e-3 (it agreed to 1e-5 on seed 1 at slow_cold).
set wrong = 0
set worst = 0
set rising = 0
set falling = 0
if $broken = 0
  foreach offset 0.5 -0.5
    let expected = $offset gt 0
    let opposite = 1 - expected
    set expect = "$&expected"
    if $&opposite ne 0
      alterparam start = $&opposite
      reset
    end
    let x = $threshold + $offset
    let vp = 0.25 + x * lsb / 2
    let vn = 0.25 - x * lsb / 2
    alter vinp dc = vp
    alter vinn dc = vn
    if $expect
      stop when v(cmp) > $&rail
    else
      stop when v(cmp) < $&floor
    end
    tran 10p 3.7n 0 10p
    delete all

    * tracking at the start, latch on the opposite side, clock fired, CMP at a rail at the end
    let vh = v(half)[0]
    let last = length(v(cmp)) - 1
    let tracking = v(phi_s)[0] gt 1.6 * vh
    let started = abs(v(cmp)[0] - 2 * vh * opposite) lt 0.2 * vh
    let fired = vecmax(v(cmpck)) gt 1.6 * vh
    let level = v(cmp)[last] / vh
    let held = (level lt 0.4) or (level gt 1.6)
    let decided = v(cmp)[last] gt vh
    let supply = -i(vdd)[0]
    let agree = abs(supply - $leak0) le 1e-3 * abs($leak0)
    set ok_tracking = "$&tracking"
    set ok_started = "$&started"
    set ok_fired = "$&fired"
    set ok_held = "$&held"
    set decision = "$&decided"
    set agreed = "$&agree"

    * CK falling to CMP crossing VDD/2; a failed measure leaves its -1
    let tck = -1
    let tcmp = -1
    meas tran tck when v(ck)=$&vh fall=1 from=1n
    meas tran tcmp when v(cmp)=$&vh cross=1 from=1n
    let delay = tcmp - tck
    let crossed = (tck gt 0) and (tcmp gt tck) and (delay le window)
    set ok_crossed = "$&crossed"
    set delay = "$&delay"

    * which SR input rose first within the low phase; a failed measure leaves its 1 s
    let tend = tck + window
    let tset = 1
    let treset = 1
    meas tran tset when v(xcomparator.set)=$&vh rise=1 from=$&tck to=$&tend
    meas tran treset when v(xcomparator.rst)=$&vh rise=1 from=$&tck to=$&tend
    let went_high = (tset lt 1) and (tset lt treset)
    let went_low = (treset lt 1) and (treset lt tset)
    set went_high = "$&went_high"
    set went_low = "$&went_low"
    destroy all

    if $ok_tracking = 0
      echo "case $offset: the sampler was not tracking at the operating point"
      set broken = 1
      break
    end
    if $ok_started = 0
      echo "case $offset: the output latch did not start on the opposite side"
      set broken = 1
      break
    end
    if $ok_fired = 0
      echo "case $offset: the comparator clock never rose"
      set broken = 1
      break
    end
    if $ok_held = 0
      echo "case $offset: CMP sat between the rails at the end of the run"
      set broken = 1
      break
    end
    if $agreed = 0
      set same = 0
    end

    * a case that is wrong or late counts as wrong
    let right = ($expect and $went_high) or ((1 - $expect) and $went_low)
    let resolved = right and ($decision eq $expect) and $ok_crossed
    set resolved = "$&resolved"
    if $resolved
      let slowest = max($worst, $delay)
      set worst = "$&slowest"
      if $expect
        set rising = "$delay"
      else
        set falling = "$delay"
      end
    else
      echo "case $offset: wrong decision or none within the CK low phase"
      let count = $wrong + 1
      set wrong = "$&count"
    end
  end
end

if $broken = 0
  echo "repeat_ok = $same"
  echo "threshold_lsb = $threshold"
  echo "wrong_decisions = $wrong"
  if $wrong = 0
    if $same
      let rising_ns = $rising * 1e9
      let falling_ns = $falling * 1e9
      let decision_ns = $worst * 1e9
      echo "rising_ns = $&rising_ns"
      echo "falling_ns = $&falling_ns"
      echo "decision_ns = $&decision_ns"
    else
      echo "the reloaded deck drew other devices, so the cases do not belong to this draw"
    end
  end
end
.endc
.end
