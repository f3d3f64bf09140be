* orgel-skew whole ADC at one corner: 1.1 MHz full-scale sine, 32 interleaved words
.include $ROOT/spice/clock_receiver.sp
.include $ROOT/spice/delay_line.sp
.include $ROOT/spice/clock_driver.sp
.include $ROOT/spice/sampler_cdac.sp
.include $ROOT/spice/comparator.sp
.include $ROOT/spice/delay_pair.sp
.include $ROOT/spice/channel.sp
.include $ROOT/spice/conversion_control.sp
.include $ROOT/spice/orgel_skew.sp

* supply and references, 5 ohm each
VDD vdd 0 {vdd}
Vrefp refp_source 0 0.375
Rrefp refp_source refp 5
Vrefn refn_source 0 0.125
Rrefn refn_source refn 5
Vcm cm_source 0 0.25
Rcm cm_source cm 5
Vhalf half 0 {vdd/2}

* 300 MHz clock, 0.8 Vpp differential at the pins from 50 ohm a side, 100 ps edges, AC-coupled
Vclkp clkp_source 0 PULSE(-0.4 0.4 0 100p 100p 1.56667n 3.33333n)
Vclkn clkn_source 0 PULSE(0.4 -0.4 0 100p 100p 1.56667n 3.33333n)
Rclkp clkp_source clkp_coupled 50
Rclkn clkn_source clkn_coupled 50
Cclkp clkp_coupled clkp 20p
Cclkn clkn_coupled clkn 20p

* input: 0.5 Vpp differential at 0.25 V, lowest at the first sample near 20 ns
* The 32 words then sweep 245 degrees, from the bottom rail over the top and back near code 180,
* so every corner's words lie on both sides of the 64, 128 and 192 carries (192 both ways).
* Insertion delays move a word by under 1 LSB between corners.
Vinp inp_source 0 SIN(0.25 0.125 1.1e6 0 0 -97.92)
Vinn inn_source 0 SIN(0.25 0.125 1.1e6 0 0 82.08)
Rinp inp_source vinp 50
Rinn inn_source vinn 50

* control pins: reset released mid-cycle, wide range, both codes 32, trims zero
Vreset reset_source 0 PWL(0 0 11.5n 0 11.6n {vdd})
Rreset reset_source rst_n 1k
Vone one_source 0 {vdd}
Rone one_source one 1k
Rzero zero 0 1k

XDUT vdd 0 clkp clkn vinp vinn refp refn cm rst_n one
+ one zero zero zero zero zero
+ one zero zero zero zero zero
+ zero zero zero zero zero
+ zero zero zero zero zero
+ d7 d6 d5 d4 d3 d2 d1 d0 valid chan orgel_skew

* output loads, one gate each
Cd7 d7 0 5f
Cd6 d6 0 5f
Cd5 d5 0 5f
Cd4 d4 0 5f
Cd3 d3 0 5f
Cd2 d2 0 5f
Cd1 d1 0 5f
Cd0 d0 0 5f
Cvalid valid 0 5f
Cchan chan 0 5f

.save v(half) v(xdut.ck) v(xdut.xch0.phi_s) v(xdut.xch1.phi_s) v(inp_source) v(inn_source)
+ v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(valid) v(chan)
+ i(vdd) i(vrefp) i(vrefn) i(vcm)

* The whole ADC runs about 1100 MOS devices for 695 ns. The default relative tolerance halves the
* CPU time against 1e-4 and keeps node errors near 0.25 mV, a tenth of an LSB. Without a 1 Tohm
* shunt on every node the operating point fails at slow_cold, even at a tolerance of 1e-4.
* ngspice drops trtol to 1 once XSPICE devices are present, which makes the truncation-error
* control seven times tighter than usual. A charge tolerance of 5e-13 with trapezoidal
* integration brings it back near the usual accuracy. Gear at 1e-13 moved the slow_cold sampling
* edge by 27 ps, trapezoidal by 4 ps. Going from 1e-13 to 5e-13 moved the typical sampling edges
* by 6 ps, changed no code and saved 14 % of the run. A 200 ps step limit saved 3 %, a relative
* tolerance of 2e-3 5 %, and KLU failed the operating point.
.option reltol=1e-3 rshunt=1e12 chgtol=5e-13 method=trap

.tran 50p 695n

.control
run
let vh = v(half)[0]
let vsupply = 2 * vh
set record = adc_edges.txt
echo "vdd $&vsupply" > $record

* CK falls, each channel's sampling instants with the source voltage there, and each word at VALID fall
let k = 1
while k <= 205
  meas tran tck when v(xdut.ck)=$&vh fall=$&k > /dev/null
  echo "ck_fall $&tck" >> $record
  let k = k + 1
end
let k = 1
while k <= 17
  meas tran ts0 when v(xdut.xch0.phi_s)=$&vh fall=$&k > /dev/null
  meas tran vp0 find v(inp_source) at=$&ts0 > /dev/null
  meas tran vn0 find v(inn_source) at=$&ts0 > /dev/null
  let vs0 = vp0 - vn0
  echo "sample 0 $&ts0 $&vs0" >> $record
  meas tran ts1 when v(xdut.xch1.phi_s)=$&vh fall=$&k > /dev/null
  meas tran vp1 find v(inp_source) at=$&ts1 > /dev/null
  meas tran vn1 find v(inn_source) at=$&ts1 > /dev/null
  let vs1 = vp1 - vn1
  echo "sample 1 $&ts1 $&vs1" >> $record
  let k = k + 1
end
let k = 1
while k <= 32
  meas tran tv when v(valid)=$&vh fall=$&k > /dev/null
  meas tran bchan find v(chan) at=$&tv > /dev/null
  meas tran b7 find v(d7) at=$&tv > /dev/null
  meas tran b6 find v(d6) at=$&tv > /dev/null
  meas tran b5 find v(d5) at=$&tv > /dev/null
  meas tran b4 find v(d4) at=$&tv > /dev/null
  meas tran b3 find v(d3) at=$&tv > /dev/null
  meas tran b2 find v(d2) at=$&tv > /dev/null
  meas tran b1 find v(d1) at=$&tv > /dev/null
  meas tran b0 find v(d0) at=$&tv > /dev/null
  echo "word $&tv $&bchan $&b7 $&b6 $&b5 $&b4 $&b3 $&b2 $&b1 $&b0" >> $record
  let k = k + 1
end

* power while converting, from the first word to the end
meas tran tfirst when v(valid)=$&vh rise=1 > /dev/null
meas tran isupply avg i(vdd) from=$&tfirst to=695n > /dev/null
meas tran irefp avg i(vrefp) from=$&tfirst to=695n > /dev/null
meas tran irefn avg i(vrefn) from=$&tfirst to=695n > /dev/null
meas tran icm avg i(vcm) from=$&tfirst to=695n > /dev/null
let power_mw = -1e3 * (vsupply * isupply + 0.375 * irefp + 0.125 * irefn + 0.25 * icm)
echo "power_mw = $&power_mw"
.endc
.end
