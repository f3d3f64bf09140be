* receiver_cm testbench: clock receiver against its input common mode, the clock DC-coupled
.include $ROOT/spice/clock_receiver.sp

.param per=3.333n edge=100p

Vdd vdd 0 {vdd}
Vhalf hv 0 {vdd/2}

* input common mode, from 0.95 VDD down to 0.15 VDD in steps of 0.025 VDD, four cycles a step
* The source is DC-coupled, so its common mode overrides the receiver's own bias divider, which is
* about 20 kohm against the two 50 ohm terminations.
Vcm cm 0 pwl(0 {0.950*vdd} 13.333n {0.950*vdd} 13.533n {0.925*vdd} 26.667n {0.925*vdd} 26.867n
+ {0.900*vdd} 40.000n {0.900*vdd} 40.200n {0.875*vdd} 53.333n {0.875*vdd} 53.533n {0.850*vdd}
+ 66.667n {0.850*vdd} 66.867n {0.825*vdd} 80.000n {0.825*vdd} 80.200n {0.800*vdd} 93.333n
+ {0.800*vdd} 93.533n {0.775*vdd} 106.667n {0.775*vdd} 106.867n {0.750*vdd} 120.000n {0.750*vdd}
+ 120.200n {0.725*vdd} 133.333n {0.725*vdd} 133.533n {0.700*vdd} 146.667n {0.700*vdd} 146.867n
+ {0.675*vdd} 160.000n {0.675*vdd} 160.200n {0.650*vdd} 173.333n {0.650*vdd} 173.533n {0.625*vdd}
+ 186.667n {0.625*vdd} 186.867n {0.600*vdd} 200.000n {0.600*vdd} 200.200n {0.575*vdd} 213.333n
+ {0.575*vdd} 213.533n {0.550*vdd} 226.667n {0.550*vdd} 226.867n {0.525*vdd} 240.000n {0.525*vdd}
+ 240.200n {0.500*vdd} 253.333n {0.500*vdd} 253.533n {0.475*vdd} 266.667n {0.475*vdd} 266.867n
+ {0.450*vdd} 280.000n {0.450*vdd} 280.200n {0.425*vdd} 293.333n {0.425*vdd} 293.533n {0.400*vdd}
+ 306.667n {0.400*vdd} 306.867n {0.375*vdd} 320.000n {0.375*vdd} 320.200n {0.350*vdd} 333.333n
+ {0.350*vdd} 333.533n {0.325*vdd} 346.667n {0.325*vdd} 346.867n {0.300*vdd} 360.000n {0.300*vdd}
+ 360.200n {0.275*vdd} 373.333n {0.275*vdd} 373.533n {0.250*vdd} 386.667n {0.250*vdd} 386.867n
+ {0.225*vdd} 400.000n {0.225*vdd} 400.200n {0.200*vdd} 413.333n {0.200*vdd} 413.533n {0.175*vdd}
+ 426.667n {0.175*vdd} 426.867n {0.150*vdd})

* bench clock, 0.8 Vpp differential from 50 ohm a side around that common mode
Vclkp sp cm pulse(-0.4 0.4 0 {edge} {edge} {per/2-edge} {per})
Vclkn sn cm pulse(0.4 -0.4 0 {edge} {edge} {per/2-edge} {per})
Rsp sp clkp 50
Rsn sn clkn 50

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

.save v(ck) v(cm) v(hv) i(vcm)
* The run ends one period after the last level, so its third cycle is complete.
.tran 20p 443.333n 0 200p

.control
let period = 3.333e-9
let step = 4 * period
let levels = 33
run
let vh = v(hv)[0]
let full = 2 * vh
let low = 0.1 * full
let high = 0.9 * full

* Cycles 1 to 3 of each level are judged as in receiver_startup: about one period long, from under
* 10 % to over 90 % of the supply, duty cycle within 47 to 53 %. The lowest level of the unbroken run
* of clean levels from the top is the lowest working common mode.
let lowest = -1
let level = 0
let worst = 50
while level < levels
  let search = level * step + 0.9 * period
  let fraction = 0.95 - 0.025 * level
  let clean = 1
  let duties = vector(3)
  let ckrise = 0
  meas tran ckrise when v(ck)=$&vh rise=1 td=$&search > /dev/null
  if (ckrise <= search) | (ckrise > search + 1.2 * period)
    let clean = 0
  end
  let cycle = 0
  while (cycle < 3) & (clean = 1)
    let ckfall = 0
    let ckagain = 0
    let cklow = full
    let ckhigh = 0
    meas tran ckfall when v(ck)=$&vh fall=1 td=$&ckrise > /dev/null
    meas tran ckagain when v(ck)=$&vh rise=1 td=$&ckfall > /dev/null
    if (ckfall <= ckrise) | (ckagain <= ckfall)
      let clean = 0
      break
    end
    meas tran cklow min v(ck) from=$&ckrise to=$&ckagain > /dev/null
    meas tran ckhigh max v(ck) from=$&ckrise to=$&ckagain > /dev/null
    let cycletime = ckagain - ckrise
    let duty = 100 * (ckfall - ckrise) / cycletime
    let duties[cycle] = duty
    let ok = (cycletime gt 0.9 * period) & (cycletime lt 1.1 * period) & (cklow le low) & (ckhigh ge high)
    let ok = ok & (duty ge 47) & (duty le 53)
    if ok = 0
      let clean = 0
    end
    let ckrise = ckagain
    let cycle = cycle + 1
  end
  let mean_duty = mean(duties)
  echo "level $&fraction clean $&clean duty $&mean_duty"
  if clean = 0
    break
  end
  let lowest = fraction
  let level = level + 1
end

if lowest lt 0
  echo "receiver_cm: CK fails the duty limits even at 0.95 VDD"
  quit 1
end
if level = levels
  echo "receiver_cm: CK still holds at the lowest level, 0.15 VDD, so the sweep does not reach the limit"
  quit 1
end
let cm_min_v = lowest * full
echo "cm_min_vdd = $&lowest"
echo "cm_min_v = $&cm_min_v"

* bias divider seen from the pins
* The common-mode current that the source delivers (ngspice counts it negative) over cycles 1 to 3
* of the 0.95 and the 0.75 VDD levels gives the divider's Thevenin resistance and its open-circuit
* voltage, which set the start-up time of an AC-coupled clock.
let from0 = period
let to0 = 4 * period
let from8 = 8 * step + period
let to8 = 9 * step
let current0 = 0
let current8 = 0
meas tran current0 avg i(vcm) from=$&from0 to=$&to0 > /dev/null
meas tran current8 avg i(vcm) from=$&from8 to=$&to8 > /dev/null
let resistance = (0.2 * full) / (current8 - current0)
if (resistance lt 1e3) | (resistance gt 1e6)
  echo "receiver_cm: bias divider reads $&resistance ohm"
  quit 1
end
let bias_vdd = (0.95 * full + current0 * resistance) / full
let divider_kohm = resistance / 1e3
echo "divider_kohm = $&divider_kohm"
echo "bias_vdd = $&bias_vdd"
.endc

.end
