* delay_pair testbench: the pair alone, CK falling to each OUT falling at wide codes 0 and 63
.include $ROOT/spice/delay_line.sp
.include $ROOT/spice/delay_pair.sp

.param per=3.333n start=0.2n edge=100p
.param change={start+3*per+0.3n}
.param tstop={start+5.5*per+2n}

Vdd vdd 0 {vdd}
Vhalf hv 0 {vdd/2}

* 100 ps clock source through 500 ohm into an inverter sized like the receiver's output stage
Vclk sc 0 pulse({vdd} 0 {start} {edge} {edge} {per/2-edge} {per})
Rclk sc ckin 500
XMdn ck ckin 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdp ck ckin vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* both lines at wide code 0, then at wide code 63 from just after the rising edge of cycle 3
Vcode cs 0 pwl(0 0 {change} 0 {change+edge} {vdd})
Rcode cs code 1k
Vrg rg 0 {vdd}
Rrg rg range 1k

Xpair ck out0 out1 code code code code code code code code code code code code range vdd 0 delay_pair

* clock-driver input replicas, each behind the pair's 25 um route to its clock driver
.subckt driver_input in vdd
Cw in 0 4.6f
XMn cb in 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMp cb in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
Ccb cb 0 1f
.ends driver_input
Xld0 out0 vdd driver_input
Xld1 out1 vdd driver_input

.save v(ck) v(out0) v(out1) v(hv)

* The extracted pair has about 1500 fingers, and the default relative tolerance keeps its spans
* within 1 ps of 1e-4 for about half the CPU time.
.option reltol=1e-3
.tran 20p {tstop}

.control
run
let period = 3.333e-9
let vh = v(hv)[0]
if time[length(time) - 1] < 0.2e-9 + 5.5 * period + 1.9e-9
  echo "delay_pair: the transient ended early"
  quit 1
end

* A failed measure keeps the zero set here, which the pairing check below rejects.
let ck0 = 0
let ck63 = 0
let line0at0 = 0
let line1at0 = 0
let line0at63 = 0
let line1at63 = 0

* CK falling in the middle of cycle 2 (code 0) and of cycle 5 (code 63)
let from0 = 0.2e-9 + 2.25 * period
let from63 = 0.2e-9 + 5.25 * period
meas tran ck0 when v(ck)=$&vh fall=1 td=$&from0 > /dev/null
meas tran ck63 when v(ck)=$&vh fall=1 td=$&from63 > /dev/null
meas tran line0at0 when v(out0)=$&vh fall=1 td=$&ck0 > /dev/null
meas tran line1at0 when v(out1)=$&vh fall=1 td=$&ck0 > /dev/null
meas tran line0at63 when v(out0)=$&vh fall=1 td=$&ck63 > /dev/null
meas tran line1at63 when v(out1)=$&vh fall=1 td=$&ck63 > /dev/null

let delays = vector(4)
let delays[0] = line0at0 - ck0
let delays[1] = line1at0 - ck0
let delays[2] = line0at63 - ck63
let delays[3] = line1at63 - ck63
if (ck0 <= from0) | (ck63 <= from63) | (vecmin(delays) <= 0) | (vecmax(delays) >= period / 2)
  echo "delay_pair: an OUT edge is not paired with its CK edge"
  quit 1
end

let span0 = (delays[2] - delays[0]) * 1e12
let span1 = (delays[3] - delays[1]) * 1e12
let early = delays[0]
if delays[1] < early
  let early = delays[1]
end
let late = delays[2]
if delays[3] > late
  let late = delays[3]
end
let insertion0 = early * 1e12
let insertion63 = late * 1e12
let span = span0
if span1 < span0
  let span = span1
end
echo "span0_ps = $&span0"
echo "span1_ps = $&span1"
echo "insertion_code0_ps = $&insertion0"
echo "insertion_code63_ps = $&insertion63"
echo "wide_span_ps = $&span"
.endc

.end
