* receiver_startup testbench: clock receiver from a supply ramp with the clock AC-coupled
.include $ROOT/spice/clock_receiver.sp

.param per=3.333n edge=100p ramp=1u

* supply ramp from 0 V, and the final supply as a reference for the measures
Vramp ramp 0 pwl(0 0 {ramp} {vdd})
Rramp ramp vdd 1
Vrail rail 0 {vdd}

* bench clock, 0.8 Vpp differential from 50 ohm a side, AC-coupled through 20 pF
* The coupling capacitors start empty and charge only through the receiver's input bias divider.
Vclkp sp 0 pulse(-0.4 0.4 0 {edge} {edge} {per/2-edge} {per})
Vclkn sn 0 pulse(0.4 -0.4 0 {edge} {edge} {per/2-edge} {per})
Rsp sp spc 50
Rsn sn snc 50
Ccp spc clkp 20p
Ccn snc clkn 20p

Xrx clkp clkn ck vdd 0 clock_receiver

* first two stages of both delay lines
XM0s1n line0n1 ck 0 0 sg13_lv_nmos w=0.8u l=0.2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM0s1p line0n1 ck vdd vdd sg13_lv_pmos w=1.6u l=0.2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XM0s2n line0n2 line0n1 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u
XM0s2p line0n2 line0n1 vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u
XM1s1n line1n1 ck 0 0 sg13_lv_nmos w=0.8u l=0.2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM1s1p line1n1 ck vdd vdd sg13_lv_pmos w=1.6u l=0.2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XM1s2n line1n2 line1n1 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u
XM1s2p line1n2 line1n1 vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u

* comparator clock gates of both clock drivers, as inverters of the same gate area
XMg0n gate0 ck 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMg0p gate0 ck vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XMg1n gate1 ck 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMg1p gate1 ck vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u

* routed logic's clock root, the floorplan's CK route (300 um of Metal5) and the pair's trunk
XMln logic ck 0 0 sg13_lv_nmos w=8.5u l=0.13u ng=2 as=1.62p ad=2.89p ps=9.26u pd=18.36u
XMlp logic ck vdd vdd sg13_lv_pmos w=17u l=0.13u ng=4 as=3.23p ad=4.5p ps=20.2u pd=30u
Cck_root ck 0 8.8f
Cck_route ck 0 26f
Cwtrunk ck 0 6f

* No operating point, so every node starts at 0 V.
* The run covers the supply at 90 % (0.9 us), the 500 ns start-up bound and about 30 cycles more.
.save v(ck) v(vdd) v(rail)

* The default relative tolerance moves the start-up by about one cycle (97.3 against 100.6 ns at
* slow_cold) against 1e-4, far inside its 500 ns bound, for half the CPU time.
.option reltol=1e-3
.tran 20p 1.5u 0 200p uic

.control
let period = 3.333e-9
let finish = 1.5e-6 - 1e-12
let cycles = floor(0.6e-6 / period) + 2
run
if time[length(time) - 1] < finish
  echo "receiver_startup: the transient ended early"
  quit 1
end
let full = v(rail)[0]
let half = 0.5 * full
let supplied = 0.9 * full
let low = 0.1 * full
let high = 0.9 * full

* supply at 90 %
let upper = 0
meas tran upper when v(vdd)=$&supplied rise=1 > /dev/null
if upper <= 0
  echo "receiver_startup: the supply never reaches 90 %"
  quit 1
end

* CK cycles from the supply at 90 %
* The start-up cycle is the first one that lasts about one period, swings from under 10 % to over
* 90 % of the supply and has a duty cycle within 47 to 53 %. Every later cycle must be clean too.
let ckrise = 0
meas tran ckrise when v(ck)=$&half rise=1 td=$&upper > /dev/null
if ckrise <= upper
  echo "receiver_startup: CK never rises once the supply is up"
  quit 1
end
let started = 0
let broken = 0
let startup = 0
let total = 0
let count = 0
let cycle = 0
while cycle < cycles
  if ckrise > finish - 1.2 * period
    break
  end
  let ckfall = 0
  let ckagain = 0
  meas tran ckfall when v(ck)=$&half fall=1 td=$&ckrise > /dev/null
  meas tran ckagain when v(ck)=$&half rise=1 td=$&ckfall > /dev/null
  if (ckfall <= ckrise) | (ckagain <= ckfall)
    let broken = 1
    break
  end
  let cklow = 1
  let ckhigh = 0
  meas tran cklow min v(ck) from=$&ckrise to=$&ckagain > /dev/null
  meas tran ckhigh max v(ck) from=$&ckrise to=$&ckagain > /dev/null
  let cycletime = ckagain - ckrise
  let duty = (ckfall - ckrise) / cycletime

  * let reads a bare > or < as a redirection, so its comparisons are written gt, lt, ge and le.
  let clean = (cycletime gt 0.9 * period) & (cycletime lt 1.1 * period) & (cklow le low) & (ckhigh ge high)
  if started
    if clean
      let total = total + duty
      let count = count + 1
    else
      let broken = 1
    end
  else
    if clean & (duty >= 0.47) & (duty <= 0.53)
      let started = 1
      let startup = (ckagain - upper) * 1e9
    end
  end
  let ckrise = ckagain
  let cycle = cycle + 1
end

if started = 0
  echo "receiver_startup: CK has no clean cycle within the duty limits"
  quit 1
end
if broken
  echo "receiver_startup: CK lost a cycle or its swing after the start-up cycle"
  quit 1
end
if count < 16
  echo "receiver_startup: $&count cycles after the start-up cycle, expected at least 16"
  quit 1
end
let duty_pct = 100 * total / count
echo "startup_ns = $&startup"
echo "duty_pct = $&duty_pct"
.endc

.end
