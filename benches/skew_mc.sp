* skew_mc testbench: clock-path skew of one mismatch draw and the reach of line 1 in the wide range
.include $ROOT/spice/clock_receiver.sp
.include $ROOT/spice/delay_line.sp
.include $ROOT/spice/clock_driver.sp
.include $ROOT/spice/delay_pair.sp

.param per=3.333n start=0.2n edge=100p
.param change={start+3*per+0.3n}
.param tstop={start+6.5*per+2.4n}

Vdd vdd 0 {vdd}
Vhalf hv 0 {vdd/2}

* bench clock, 0.8 Vpp differential into the termination, AC-coupled
* The coupling capacitors start at their mean charge. Otherwise they settle with a 10 ns time constant
* and the first cycles see a CK duty cycle of up to 57 %.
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

* line 0 at wide code 32 throughout
Vc0 c0hi 0 {vdd}
Rc05 c0hi c05 1k
Rc0lo c0lo 0 1k
Vrg rg 0 {vdd}
Rrg rg range 1k

* line 1 at wide code 32, then code 0, then code 63
* Codes change 0.3 ns after the rising edge that follows a sampling edge, so the circuit is never reloaded.
Vc15 c15s 0 pwl(0 {vdd} {change} {vdd} {change+edge} 0 {change+2*per} 0 {change+2*per+edge} {vdd})
Vc1x c1xs 0 pwl(0 0 {change+2*per} 0 {change+2*per+edge} {vdd})
Rc15 c15s c15 1k
Rc1x c1xs c1x 1k

Xpair ck out0 out1 c05 c0lo c0lo c0lo c0lo c0lo c15 c1x c1x c1x c1x c1x range vdd 0 delay_pair

* both channels sample on the CK edges in the middle of cycles 2, 4 and 6
* Line 1's code moves line 0's delay by about 2 ps through the nets the lines share, so each
* difference is taken between two edges of one cycle.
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

* The default relative tolerance moves the skew by under 0.1 ps and the reach by under 2 ps against
* 1e-4 (seed 1 at slow_cold), far inside the reach, for 40 % less CPU time.
.option reltol=1e-3
.tran 20p {tstop} 0 200p

* tolerance windows
* Tight tolerances hold from just before each sampling edge until both PHI_S are past 40 % of the
* supply, because the default ones leave about half a picosecond of integration error on the skew.
.control
let period = 3.333e-9
let finish = 0.2e-9 + 6.5 * period + 2.4e-9 - 1e-12
let first = 1
foreach cycle 2 4 6
  let opening = 0.2e-9 + ($cycle + 0.5) * period - 0.3e-9
  let closing = opening + 2.4e-9
  stop when time > $&opening
  if first
    run
    let first = 0
    let threshold = v(hv)[0] * 0.8
  else
    resume
  end
  delete all
  if time[length(time) - 1] < opening
    echo "skew_mc: the transient ended before cycle $cycle"
    quit 1
  end
  option chgtol=1e-15 trtol=3
  stop when v(phis0) < $&threshold when v(phis1) < $&threshold
  stop when time > $&closing
  resume
  delete all
  option chgtol=1e-14 trtol=7
end
if time[length(time) - 1] < finish
  resume
end
if time[length(time) - 1] < finish
  echo "skew_mc: the transient ended early"
  quit 1
end
let vh = v(hv)[0]

* A failed measure keeps the zero set here, which the pairing check below rejects.
let ck32 = 0
let ck0 = 0
let ck63 = 0
let line0at32 = 0
let line1at32 = 0
let line0at0 = 0
let line1at0 = 0
let line0at63 = 0
let line1at63 = 0

* CK falling edges in the middle of cycles 2, 4 and 6, with line 1 at codes 32, 0 and 63
* Each search starts where the bench clock begins to fall, because CK can also fall once right after
* the operating point.
let from32 = 0.2e-9 + 2.5 * period
let from0 = 0.2e-9 + 4.5 * period
let from63 = 0.2e-9 + 6.5 * period
meas tran ck32 when v(ck)=$&vh fall=1 td=$&from32 > /dev/null
meas tran ck0 when v(ck)=$&vh fall=1 td=$&from0 > /dev/null
meas tran ck63 when v(ck)=$&vh fall=1 td=$&from63 > /dev/null
meas tran line0at32 when v(phis0)=$&vh fall=1 td=$&from32 > /dev/null
meas tran line1at32 when v(phis1)=$&vh fall=1 td=$&from32 > /dev/null
meas tran line0at0 when v(phis0)=$&vh fall=1 td=$&from0 > /dev/null
meas tran line1at0 when v(phis1)=$&vh fall=1 td=$&from0 > /dev/null
meas tran line0at63 when v(phis0)=$&vh fall=1 td=$&from63 > /dev/null
meas tran line1at63 when v(phis1)=$&vh fall=1 td=$&from63 > /dev/null

let delays = vector(6)
let delays[0] = line0at32 - ck32
let delays[1] = line1at32 - ck32
let delays[2] = line0at0 - ck0
let delays[3] = line1at0 - ck0
let delays[4] = line0at63 - ck63
let delays[5] = line1at63 - ck63
if (vecmin(delays) <= 0) | (vecmax(delays) >= period)
  echo "skew_mc: a PHI_S edge is not paired with its CK edge"
  quit 1
end

let skew = (delays[1] - delays[0]) * 1e12
let low = (delays[3] - delays[2]) * 1e12
let high = (delays[5] - delays[4]) * 1e12
let reach = high - low
let nulled = (low <= 0) & (high >= 0)
echo "skew_ps = $&skew"
echo "reach_ps = $&reach"
echo "nulled = $&nulled"

* CK duty cycle, high time over period at half supply, averaged over cycles 1 to 5
* Cycle 0 is left out because CK can toggle once right after the operating point.
let duties = vector(5)
let index = 0
foreach cycle 1 2 3 4 5
  let search = 0.2e-9 + $cycle * period
  let ckrise = 0
  let ckfall = 0
  let ckagain = 0
  meas tran ckrise when v(ck)=$&vh rise=1 td=$&search > /dev/null
  meas tran ckfall when v(ck)=$&vh fall=1 td=$&ckrise > /dev/null
  meas tran ckagain when v(ck)=$&vh rise=1 td=$&ckfall > /dev/null
  let cycletime = ckagain - ckrise
  if (ckrise <= search) | (ckfall <= ckrise) | (ckagain <= ckfall) | (cycletime < 0.9 * period) | (cycletime > 1.1 * period)
    echo "skew_mc: CK has no clean cycle $cycle"
    quit 1
  end
  let duties[index] = (ckfall - ckrise) / cycletime
  let index = index + 1
end
let duty = mean(duties) * 100
echo "duty_pct = $&duty"
.endc

.end
