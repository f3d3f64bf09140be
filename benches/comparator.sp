* comparator: decision time and power on one channel's own floating top plates
.include $ROOT/spice/clock_driver.sp
.include $ROOT/spice/sampler_cdac.sp
.include $ROOT/spice/comparator.sp

* the comparator has its own supply, so its current is measured alone
VDD vdd 0 {vdd}
Vcomparator vddc 0 {vdd}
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
* Every run starts tracking with SEL high, so the CKD fall at 20 ps samples. CK falls 2 ns later
* and rises again after 1.567 ns, the shortest low phase the duty-cycle limit allows.
Vckd ckd_source 0 PWL(0 {vdd} 0.02n {vdd} 0.07n 0)
Vck ck_source 0 PWL(0 {vdd} 2.02n {vdd} 2.07n 0 3.587n 0 3.637n {vdd})
Vsel sel_source 0 {vdd}
Vcmpen cmpen_source 0 {vdd}
Rckd ckd_source ckd 100
Rck ck_source ck 100
Rsel sel_source sel 100
Rcmpen cmpen_source cmpen 100

* one channel, wired as in the channel cell, with the DAC held at CM and the trims at zero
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
XMloadp cmpb cmp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cpins cmp 0 27.9f ; eight nand2 inputs less the inverter's gate, routed logic with its SPEF
Cnet cmp 0 23.6f ; CMP1's wire inside the logic, same SPEF
Croute cmp 0 5.1f ; 30 um of Metal2 from the comparator to the logic's pin

* output latch start, 0 or 1
.param start = 0
.ic v(cmp)={start * vdd}

* operating point guesses: sampler tracking
.nodeset v(phi_s)={vdd} v(phi_b)={vdd} v(xdriver.s1)=0 v(xdriver.s2)={vdd}

* SET and RST are the SR latch inputs. They tell a wrong decision from a missing one.
.save v(half) v(ck) v(cmp) v(phi_s) v(cmpck) v(xcomparator.set) v(xcomparator.rst) i(vcomparator)

.control
* Every run gets its own operating point, because the comparator's tail node floats in reset and
* remembers the last evaluation. The deck holds no mismatch, so a reset redraws nothing.
* A failed plain Newton solve can strand gmin stepping, so the operating point starts there.
option noopiter

let lsb = 0.5 / 256
let window = 1.567e-9
let frame = 40e-9
let stop_time = 4.6e-9
let rail = 0.9 * @vdd[dc]
set broken = 0

* threshold search
* The channel's threshold sits 0.15 to 0.3 LSB above zero input (the sampler alone holds about
* 0.1 LSB), so it is found first and every case is placed around it. Seven halvings of +-1 LSB
* leave 0.016 LSB, and a decision still open when CK rises counts as low.
* A search run only needs the sign, so it ends as soon as CMP or RST is near the rail, and it
* takes 20 ps steps, which found the same threshold as 10 ps steps at every corner.
stop when v(cmp) > $&rail
stop when v(xcomparator.rst) > $&rail
set lo = -1
set hi = 1
set ones = 0
let k = 0
while k < 7
  let x = ($lo + $hi) / 2
  let vp = 0.25 + x * lsb / 2
  let vn = 0.25 - x * lsb / 2
  alter vinp dc = vp
  alter vinn dc = vn
  tran 20p 3.6n 0 20p
  let vh = v(half)[0]
  let tracking = v(phi_s)[0] gt 1.6 * vh
  let high = v(cmp)[length(v(cmp)) - 1] gt vh
  set ok_tracking = "$&tracking"
  set high = "$&high"
  destroy all
  if $ok_tracking = 0
    echo "threshold run $&k: the sampler was not tracking at the operating point"
    set broken = 1
    break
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
let flat = ($ones eq 0) or ($ones eq 7)
if $broken = 0
  if flat
    echo "threshold search found no crossing within 1 LSB"
    set broken = 1
  end
end
let threshold = ($lo + $hi) / 2
set threshold = "$&threshold"
delete all

* four cases around the threshold, each starting the latch on the opposite side
* The cases that share a start run together, because the start is a parameter and every reload
* parses the whole deck again.
set loaded = 0
set wrong = 0
set far = 0
set near = 0
set unresolved = 0
set charge_sum = 0
set idle_sum = 0
set supply = 0
if $broken = 0
  foreach offset 0.5 0.05 -0.5 -0.05
    let expected = $offset gt 0
    let opposite = 1 - expected
    set expect = "$&expected"
    if $&opposite ne $loaded
      alterparam start = $&opposite
      reset
      set loaded = "$&opposite"
    end
    let x = $threshold + $offset
    let vp = 0.25 + x * lsb / 2
    let vn = 0.25 - x * lsb / 2
    alter vinp dc = vp
    alter vinn dc = vn
    tran 10p 4.6n 0 10p

    * tracking at the start, latch on the opposite side, clock fired, CMP at a rail at the end
    let vh = v(half)[0]
    let last = length(v(cmp)) - 1
    let tracking = v(phi_s)[0] gt 1.6 * vh
    let started = abs(v(cmp)[0] - 2 * vh * opposite) lt 0.2 * vh
    let fired = vecmax(v(cmpck)) gt 1.6 * vh
    let level = v(cmp)[last] / vh
    let held = (level lt 0.4) or (level gt 1.6)
    let decided = v(cmp)[last] gt vh
    set ok_tracking = "$&tracking"
    set ok_started = "$&started"
    set ok_fired = "$&fired"
    set ok_held = "$&held"
    set decision = "$&decided"
    set supply = "$&vh"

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

    * charge drawn above the idle current
    let idle = -i(vcomparator)[0]
    meas tran drawn integ i(vcomparator) from=0 to=4.6n
    let charge = -drawn - idle * stop_time
    set charge = "$&charge"
    set idle = "$&idle"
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

    let total = $charge_sum + $charge
    set charge_sum = "$&total"
    let total = $idle_sum + $idle
    set idle_sum = "$&total"

    * a 0.5 LSB case that is late counts as wrong, a late 0.05 LSB case as unresolved
    let far_case = abs($offset) gt 0.1
    set far_case = "$&far_case"
    let right = ($expect and $went_high) or ((1 - $expect) and $went_low)
    let wrong_side = ($expect and $went_low) or ((1 - $expect) and $went_high)
    let resolved = right and ($decision eq $expect) and $ok_crossed
    set right = "$&right"
    set wrong_side = "$&wrong_side"
    set resolved = "$&resolved"
    if $wrong_side
      echo "case $offset: wrong decision"
      let count = $wrong + 1
      set wrong = "$&count"
    else
      if $resolved
        if $far_case
          let worst = max($far, $delay)
          set far = "$&worst"
        else
          let worst = max($near, $delay)
          set near = "$&worst"
        end
      else
        if $far_case
          echo "case $offset: no decision within the CK low phase"
          let count = $wrong + 1
          set wrong = "$&count"
        else
          set unresolved = 1
        end
      end
    end
  end
end

if $broken = 0
  echo "threshold_lsb = $threshold"
  echo "wrong_decisions = $wrong"
  if $wrong = 0
    let decision_ns = $far * 1e9
    echo "decision_ns = $&decision_ns"
  end
  if $unresolved
    echo "* a 0.05 LSB case did not resolve within the CK low phase, so decision_near_ns is the window"
    let decision_near_ns = window * 1e9
  else
    let decision_near_ns = $near * 1e9
  end
  echo "decision_near_ns = $&decision_near_ns"

  * eight decisions in a 12-cycle frame, each with the mean charge of the four cases
  let power_mw = 1e3 * 2 * $supply * (8 * $charge_sum / 4 / frame + $idle_sum / 4)
  echo "power_mw = $&power_mw"
end
.endc
.end
