* sampler_cdac: tracking time constant, 64 LSB DAC settling and the offset trim step
.include $ROOT/spice/sampler_cdac.sp
.include $ROOT/spice/comparator.sp

VDD vdd 0 {vdd}
Vhalf half 0 {vdd/2}

* references, 5 ohm each
Vrefp refp_source 0 0.375
Rrefp refp_source refp 5
Vrefn refn_source 0 0.125
Rrefn refn_source refn 5
Vcm cm_source 0 0.25
Rcm cm_source cm 5

* input: a 64 LSB differential step at 1 ns, 50 ohm a side, then held through sampling
.param lsb = 1.953125m
Vinp inp_source 0 PWL(0 0.25 1n 0.25 1.01n {0.25 + 32 * lsb})
Vinn inn_source 0 PWL(0 0.25 1n 0.25 1.01n {0.25 - 32 * lsb})
Rinp inp_source vinp 50
Rinn inn_source vinn 50

* switch phases: PHI_S falls at 3 ns, PHI_B 150 ps later, 40 ps edges through 200 ohm
Vphis phis_source 0 PWL(0 {vdd} 3n {vdd} 3.04n 0)
Vphib phib_source 0 PWL(0 {vdd} 3.15n {vdd} 3.19n 0)
Rphis phis_source phi_s 200
Rphib phib_source phi_b 200

* UP6 from the logic's output inverter, rising at 4.5 ns
* The inverter's input gets the 20 ps ramp of the d_cosim output bridge, and UP6 carries the
* Metal2 route from the logic's pin to the group 6 switch driver.
Vup6 up6_source 0 PWL(0 {vdd} 4.5n {vdd} 4.52n 0)
XMupn up6 up6_source 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMupp up6 up6_source vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cw_up6 up6 0 10.1f

* offset trim pins, static CMOS levels through 1 kohm, set per run below
Vofs4 ofs4_source 0 0
Vofs3 ofs3_source 0 0
Vofs2 ofs2_source 0 0
Vofs1 ofs1_source 0 0
Vofs0 ofs0_source 0 0
Rofs4 ofs4_source ofs4 1k
Rofs3 ofs3_source ofs3 1k
Rofs2 ofs2_source ofs2 1k
Rofs1 ofs1_source ofs1 1k
Rofs0 ofs0_source ofs0 1k

XDUT vinp vinn phi_s phi_b up6 0 0 0 0 0 0 0 0 0 0 0 0 0 ofs4 ofs3 ofs2 ofs1 ofs0
+ refp refn cm topp topn vdd 0 sampler_cdac

* comparator load, held in reset
Rclk clk 0 200
XCMP topn topp clk outp outn vdd 0 comparator
.ic v(outp)=0

.save v(half) v(topp) v(topn) v(xdut.bp6) v(xdut.bn6) v(up6) v(inp_source) v(inn_source)

.control
tran 10p 8n
let vh = v(half)[0]

* tracking: the 64 LSB step on the group 6 capacitors
let vcap = v(xdut.bp6) - v(topp) - v(xdut.bn6) + v(topn)
meas tran vcap0 find vcap at=0.9n
meas tran vcap1 find vcap at=2.9n
let v75 = vcap0 + 0.75 * (vcap1 - vcap0)
let v95 = vcap0 + 0.95 * (vcap1 - vcap0)
meas tran t75 when vcap=$&v75 rise=1
meas tran t95 when vcap=$&v95 rise=1
let track_tau_ps = (t95 - t75) / ln(5) * 1e12

* settling after UP6: last time the top-plate difference is more than step/256 from its end value
let vtop = v(topp) - v(topn)
meas tran tup when v(up6)=$&vh rise=1
meas tran vstart find vtop at=4.45n
meas tran vend find vtop at=7.9n
let step = vend - vstart
let band = abs(step) / 256
let above = abs(vtop - vend) - band
meas tran tsettle when above=0 cross=last
let settle_ps = (tsettle - tup) * 1e12
let step_mv = step * 1e3
let residual_lsb = 64 * vend / step

echo "track_tau_ps = $&track_tau_ps"
echo "settle_ps = $&settle_ps"
echo "step_mv = $&step_mv"
echo "residual_lsb = $&residual_lsb"

* trim step against the sampled input of the same run
* The 64 LSB input sits on the top plates before UP6 moves, so the trim is referred to the channel
* input through the same attenuation, parasitics included. Trim codes +15 and -15 (sign and four
* bits) each take a run of their own.
* destroy clears every vector, so the figures carried between runs are shell variables
let input_lsb = abs(vstart) / 64
let vsupply = 2 * vh
set input_lsb = "$&input_lsb"
set vsupply = "$&vsupply"
destroy all
alter vofs3 dc = $vsupply
alter vofs2 dc = $vsupply
alter vofs1 dc = $vsupply
alter vofs0 dc = $vsupply
tran 10p 8n
let vtop = v(topp) - v(topn)
meas tran vplus find vtop at=7.9n
set vplus = "$&vplus"
destroy all
alter vofs4 dc = $vsupply
tran 10p 8n
let vtop = v(topp) - v(topn)
meas tran vminus find vtop at=7.9n
let vplus = $vplus
let input_lsb = $input_lsb

* OFS4 = 0 pulls TOPP down, so code +15 must leave the top plates below code -15
if vplus lt vminus
  let trim_step_lsb = (vminus - vplus) / 30 / input_lsb
  echo "trim_step_lsb = $&trim_step_lsb"
else
  echo "sampler_cdac: the trim moved the top plates the wrong way"
end
.endc
.end
