* comparator: decision time at 0.25 LSB and power over one 12-cycle frame
.include $ROOT/spice/comparator.sp

VDD vdd 0 {vdd}
Vhalf half 0 {vdd/2}

* comparator clock: high in the CK low phases of cycles 3 to 10, 60 ps edges through 200 ohm
Vclk clk_source 0 PULSE(0 {vdd} 11.6667n 60p 60p 1.6067n 3.33333n 8)
Rclk clk_source clk 200

* top-plate replicas: 0.5 pF each, fed through 1 kohm from 0.25 V plus or minus half the input
* The input is 0.25 LSB at the channel input times the top-plate gain of the sampler, 0.70.
* Its sign alternates at every rising CK edge, so each evaluation must overturn the last.
.param vin = 0.342m
Vinp inp_source 0 PWL(0 {0.25 - vin/2} 10.05n {0.25 - vin/2} 10.1n {0.25 + vin/2}
+ 13.38n {0.25 + vin/2} 13.43n {0.25 - vin/2} 16.72n {0.25 - vin/2} 16.77n {0.25 + vin/2}
+ 20.05n {0.25 + vin/2} 20.1n {0.25 - vin/2} 23.38n {0.25 - vin/2} 23.43n {0.25 + vin/2}
+ 26.72n {0.25 + vin/2} 26.77n {0.25 - vin/2} 30.05n {0.25 - vin/2} 30.1n {0.25 + vin/2}
+ 33.38n {0.25 + vin/2} 33.43n {0.25 - vin/2})
Vinn inn_source 0 PWL(0 {0.25 + vin/2} 10.05n {0.25 + vin/2} 10.1n {0.25 - vin/2}
+ 13.38n {0.25 - vin/2} 13.43n {0.25 + vin/2} 16.72n {0.25 + vin/2} 16.77n {0.25 - vin/2}
+ 20.05n {0.25 - vin/2} 20.1n {0.25 + vin/2} 23.38n {0.25 + vin/2} 23.43n {0.25 - vin/2}
+ 26.72n {0.25 - vin/2} 26.77n {0.25 + vin/2} 30.05n {0.25 + vin/2} 30.1n {0.25 - vin/2}
+ 33.38n {0.25 - vin/2} 33.43n {0.25 + vin/2})
Rinp inp_source inp 1k
Rinn inn_source inn 1k
Cinp inp 0 0.5p
Cinn inn 0 0.5p

XDUT inp inn clk outp outn vdd 0 comparator

* logic input on OUTP, one inverter and its wire
XMloadn outb outp 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMloadp outb outp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cwire outp 0 4f

* start with OUTP low, so the first evaluation must set it
.ic v(outp)=0

.save v(half) v(clk) v(outp) v(outn) v(inp) v(inn) i(vdd)
.tran 2p 40n

.control
run
let vh = v(half)[0]
let vsupply = 2 * vh

* every evaluation must flip OUTP to the sign of its input within 1.5 ns
let worst = 0
let wrong = 0
let k = 1
while k <= 8
  meas tran tclk when v(clk)=$&vh rise=$&k > /dev/null
  let tend = tclk + 1.5n
  meas tran vout find v(outp) at=$&tend > /dev/null
  let expected = k % 2
  let decided = vout gt vh
  let tout = 0
  meas tran tout when v(outp)=$&vh td=$&tclk cross=1 > /dev/null
  if (decided ne expected) or (tout le tclk) or (tout gt tend)
    let wrong = wrong + 1
  else
    let delay = tout - tclk
    if delay gt worst
      let worst = delay
    end
  end
  let k = k + 1
end
let decision_ps = worst * 1e12

* power over the whole frame, eight evaluations in twelve cycles
meas tran isupply avg i(vdd) from=0 to=40n > /dev/null
let power_mw = -1e3 * vsupply * isupply
echo "wrong_decisions = $&wrong"
if wrong = 0
  echo "decision_ps = $&decision_ps"
end
echo "power_mw = $&power_mw"
.endc
.end
