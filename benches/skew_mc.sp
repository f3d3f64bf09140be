* skew_mc testbench: clock-path skew of one mismatch draw and the reach of line 1 in the wide range
.include $ROOT/spice/clock_receiver.sp
.include $ROOT/spice/delay_line.sp
.include $ROOT/spice/clock_driver.sp
.include $ROOT/spice/delay_pair.sp

.param per=3.333n start=0.2n edge=100p
.param frame={12*per}
.param change={start+9*per+0.3n}
.param tstop={start+32.5*per+1.6n}

Vdd vdd 0 {vdd}
Vhalf hv 0 {vdd/2}

* bench clock, 0.8 Vpp differential into the termination, AC-coupled
Vclkp sp 0 pulse(-0.4 0.4 {start} {edge} {edge} {per/2-edge} {per})
Vclkn sn 0 pulse(0.4 -0.4 {start} {edge} {edge} {per/2-edge} {per})
Rsp sp spc 50
Rsn sn snc 50
Ccp spc clkp 100p
Ccn snc clkn 100p

Xrx clkp clkn ck vdd 0 clock_receiver

* logic input on CK
XMln lg ck 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlp lg ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Clg lg 0 2f

* line 0 at wide code 32 throughout
Vc0 c0hi 0 {vdd}
Rc05 c0hi c05 1k
Rc0lo c0lo 0 1k
Vrg rg 0 {vdd}
Rrg rg range 1k

* line 1 at wide code 32 in frame 0, code 0 in frame 1 and code 63 in frame 2
* Codes change after the rising edge that follows PHI_S1 falling, so the circuit is never reloaded.
Vc15 c15s 0 pwl(0 {vdd} {change} {vdd} {change+edge} 0 {change+frame} 0 {change+frame+edge} {vdd})
Vc1x c1xs 0 pwl(0 0 {change+frame} 0 {change+frame+edge} {vdd})
Rc15 c15s c15 1k
Rc1x c1xs c1x 1k

Xpair ck out0 out1 c05 c0lo c0lo c0lo c0lo c0lo c15 c1x c1x c1x c1x c1x range vdd 0 delay_pair

* frame-rate SEL, channel 1 six cycles after channel 0
Vsel0 ss0 0 pulse(0 {vdd} {start+2*per+logic_delay} 50p 50p {9*per-50p} {frame})
Vsel1 ss1 0 pulse(0 {vdd} {start+8*per+logic_delay} 50p 50p {9*per-50p} {frame})
Rsel0 ss0 sel0 1k
Rsel1 ss1 sel1 1k
Ven en 0 0

Xcd0 out0 ck sel0 en phis0 phib0 cmpck0 vdd 0 clock_driver
Xcd1 out1 ck sel1 en phis1 phib1 cmpck1 vdd 0 clock_driver

* sampler and comparator replicas on each clock driver
* Both top-plate switches are one 8 um device and both input switches one 16 um device.
.subckt loads phis phib cmpck vdd
XMs cm phis top 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMb vin phib bot 0 sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XMdn dx phib 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMdp dx phib vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMcn cx cmpck 0 0 sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMcp cx cmpck vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Vcm cm 0 0.25
Vin vin 0 0.25
Ctop top 0 400f
Cbot bot 0 400f
.ends loads
Xld0 phis0 phib0 cmpck0 vdd loads
Xld1 phis1 phib1 cmpck1 vdd loads

.save v(ck) v(phis0) v(phis1) v(hv)
.tran 20p {tstop}

.control
run
let vh = v(hv)[0]

* A failed measure keeps the zero set here, which the pairing check below rejects.
let ck0a = 0
let ck1a = 0
let ck0b = 0
let ck1b = 0
let ck0c = 0
let ck1c = 0
let ph0a = 0
let ph1a = 0
let ph0b = 0
let ph1b = 0
let ph0c = 0
let ph1c = 0

* CK falling edges in the middle of cycles 2 and 8 of frames 0, 1 and 2
meas tran ck0a when v(ck)=$&vh fall=3 > /dev/null
meas tran ck1a when v(ck)=$&vh fall=9 > /dev/null
meas tran ck0b when v(ck)=$&vh fall=15 > /dev/null
meas tran ck1b when v(ck)=$&vh fall=21 > /dev/null
meas tran ck0c when v(ck)=$&vh fall=27 > /dev/null
meas tran ck1c when v(ck)=$&vh fall=33 > /dev/null
meas tran ph0a when v(phis0)=$&vh fall=1 > /dev/null
meas tran ph1a when v(phis1)=$&vh fall=1 > /dev/null
meas tran ph0b when v(phis0)=$&vh fall=2 > /dev/null
meas tran ph1b when v(phis1)=$&vh fall=2 > /dev/null
meas tran ph0c when v(phis0)=$&vh fall=3 > /dev/null
meas tran ph1c when v(phis1)=$&vh fall=3 > /dev/null

let d0a = ph0a - ck0a
let d1a = ph1a - ck1a
let d0b = ph0b - ck0b
let d1b = ph1b - ck1b
let d0c = ph0c - ck0c
let d1c = ph1c - ck1c
let period = 3.333e-9
let bad = (d0a <= 0) | (d1a <= 0) | (d0b <= 0) | (d1b <= 0) | (d0c <= 0) | (d1c <= 0)
let bad = bad | (d0a >= period) | (d1a >= period) | (d0b >= period) | (d1b >= period) | (d0c >= period) | (d1c >= period)
if bad
  echo "skew_mc: a PHI_S edge is not paired with its CK edge"
  quit 1
end

let skew = (d1a - d0a) * 1e12
let low = (d1b - d0b) * 1e12
let high = (d1c - d0c) * 1e12
let reach = high - low
let nulled = (low <= 0) & (high >= 0)
echo "skew_ps = $&skew"
echo "reach_ps = $&reach"
echo "nulled = $&nulled"
.endc

.end
