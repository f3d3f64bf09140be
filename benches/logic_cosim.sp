* logic_cosim: conversion_control in d_cosim, the first four words after reset

.include $ROOT/spice/conversion_control.sp

.param period={1/300e6}

* supplies
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vhalf hv 0 {vdd/2}

* 300 MHz clock, 50 ps edges
Vck ck_source 0 PULSE(0 {vdd} 1n 50p 50p {period/2-50p} {period})
Rck ck_source ck 50

* reset released between the third and fourth clock edges
Vrst rst_source 0 PWL(0 0 9n 0 9.1n {vdd})
Rrst rst_source rst_n 1k

* comparator stand-ins
* Each level holds from the falling clock edge before the rising edge that takes it. Channel 0
* answers 0xA5 then 0x5A, channel 1 answers 0x3C then 0xC3, MSB first.
Vcmp0 cmp0_source 0 PWL(0 0 26.2n 0 26.25n {vdd} 29.533n {vdd} 29.583n 0 32.867n 0 32.917n {vdd}
+ 36.2n {vdd} 36.25n 0 42.867n 0 42.917n {vdd} 46.2n {vdd} 46.25n 0 49.533n 0 49.583n {vdd}
+ 66.2n {vdd} 66.25n 0 69.533n 0 69.583n {vdd} 72.867n {vdd} 72.917n 0 76.2n 0 76.25n {vdd}
+ 82.867n {vdd} 82.917n 0 86.2n 0 86.25n {vdd} 89.533n {vdd} 89.583n 0)
Rcmp0 cmp0_source cmp0 1k
Vcmp1 cmp1_source 0 PWL(0 0 52.867n 0 52.917n {vdd} 66.2n {vdd} 66.25n 0 86.2n 0 86.25n {vdd}
+ 92.867n {vdd} 92.917n 0 106.2n 0 106.25n {vdd} 112.867n {vdd} 112.917n 0)
Rcmp1 cmp1_source cmp1 1k

* logic under test
Xlogic ck rst_n cmp0 cmp1 sel0 sel1 cmpen0 cmpen1
+ up0_6 up0_5 up0_4 up0_3 up0_2 up0_1 up0_0 dn0_6 dn0_5 dn0_4 dn0_3 dn0_2 dn0_1 dn0_0
+ up1_6 up1_5 up1_4 up1_3 up1_2 up1_1 up1_0 dn1_6 dn1_5 dn1_4 dn1_3 dn1_2 dn1_1 dn1_0
+ d7 d6 d5 d4 d3 d2 d1 d0 valid chan vdd 0 conversion_control

* output loads
* One gate of the table inverter and 5 fF of wire on every output stands in for the clock
* driver, DAC switch and output pad inputs that the outputs drive in the ADC.
.subckt gate_load in supply
Xn out in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xp out in supply supply sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cwire in 0 5f
Cout out 0 1f
.ends gate_load

Xl_sel0 sel0 vload gate_load
Xl_sel1 sel1 vload gate_load
Xl_cmpen0 cmpen0 vload gate_load
Xl_cmpen1 cmpen1 vload gate_load
Xl_up0_6 up0_6 vload gate_load
Xl_up0_5 up0_5 vload gate_load
Xl_up0_4 up0_4 vload gate_load
Xl_up0_3 up0_3 vload gate_load
Xl_up0_2 up0_2 vload gate_load
Xl_up0_1 up0_1 vload gate_load
Xl_up0_0 up0_0 vload gate_load
Xl_dn0_6 dn0_6 vload gate_load
Xl_dn0_5 dn0_5 vload gate_load
Xl_dn0_4 dn0_4 vload gate_load
Xl_dn0_3 dn0_3 vload gate_load
Xl_dn0_2 dn0_2 vload gate_load
Xl_dn0_1 dn0_1 vload gate_load
Xl_dn0_0 dn0_0 vload gate_load
Xl_up1_6 up1_6 vload gate_load
Xl_up1_5 up1_5 vload gate_load
Xl_up1_4 up1_4 vload gate_load
Xl_up1_3 up1_3 vload gate_load
Xl_up1_2 up1_2 vload gate_load
Xl_up1_1 up1_1 vload gate_load
Xl_up1_0 up1_0 vload gate_load
Xl_dn1_6 dn1_6 vload gate_load
Xl_dn1_5 dn1_5 vload gate_load
Xl_dn1_4 dn1_4 vload gate_load
Xl_dn1_3 dn1_3 vload gate_load
Xl_dn1_2 dn1_2 vload gate_load
Xl_dn1_1 dn1_1 vload gate_load
Xl_dn1_0 dn1_0 vload gate_load
Xl_d7 d7 vload gate_load
Xl_d6 d6 vload gate_load
Xl_d5 d5 vload gate_load
Xl_d4 d4 vload gate_load
Xl_d3 d3 vload gate_load
Xl_d2 d2 vload gate_load
Xl_d1 d1 vload gate_load
Xl_d0 d0 vload gate_load
Xl_valid valid vload gate_load
Xl_chan chan vload gate_load

.control
save v(hv) v(ck) v(sel0) v(sel1) v(cmpen0) v(up0_6) v(valid) v(chan)
+ v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
option noinit
* The deck times digital edges to a few ps, which the default relative tolerance keeps.
option reltol=1e-3
tran 50p 126n

let vh = v(hv)[0]
let missing = 0

* sequence timing
* A measure that finds no event keeps its sentinel of -1, which is counted as missing.
let sel0_delay_s = -1
meas tran sel0_delay_s trig v(ck) val=$&vh rise=7 targ v(sel0) val=$&vh rise=1
let sel0_high_s = -1
meas tran sel0_high_s trig v(sel0) val=$&vh rise=1 targ v(sel0) val=$&vh fall=1
let cmpen0_lag_s = -1
meas tran cmpen0_lag_s trig v(sel0) val=$&vh rise=1 targ v(cmpen0) val=$&vh rise=1
let sel1_lag_s = -1
meas tran sel1_lag_s trig v(sel0) val=$&vh rise=1 targ v(sel1) val=$&vh rise=1
let up0_6_lag_s = -1
meas tran up0_6_lag_s trig v(sel0) val=$&vh rise=1 targ v(up0_6) val=$&vh rise=1
foreach name sel0_delay_s sel0_high_s cmpen0_lag_s sel1_lag_s up0_6_lag_s
  if $name < 0
    let missing = missing + 1
  end
end

* VALID pulses and the samples just after their falling edges
let valid_level = v(valid)
let points = length(valid_level)
let pulses = 0
let falls = 0
let fall_0 = -1
let fall_1 = -1
let fall_2 = -1
let fall_3 = -1
let was_high = 0
let step = 0
while step < points
  let is_high = 0
  if valid_level[step] > vh
    let is_high = 1
  end
  if is_high > was_high
    let pulses = pulses + 1
  end
  if is_high < was_high
    if falls < 4
      let fall_$&falls = step
    end
    let falls = falls + 1
  end
  let was_high = is_high
  let step = step + 1
end

* words read on the falling edges of VALID
* The stand-in patterns give 0xA5 and 0x5A on channel 0 and 0x3C and 0xC3 on channel 1.
compose expected_code values 165 60 90 195
compose expected_chan values 0 1 0 1
let code_errors = 0
let first_chan = -1
let word = 0
while word < 4
  let sample = fall_$&word
  if sample < 0
    let missing = missing + 1
  else
    let code = 0
    let weight = 128
    foreach bit 7 6 5 4 3 2 1 0
      let level = v(d$bit)
      if level[sample] > vh
        let code = code + weight
      end
      let weight = weight / 2
    end
    let level = v(chan)
    let word_chan = 0
    if level[sample] > vh
      let word_chan = 1
    end
    if word = 0
      let first_chan = word_chan
    end
    if code <> expected_code[word]
      let code_errors = code_errors + 1
    end
    if word_chan <> expected_chan[word]
      let code_errors = code_errors + 1
    end
    echo word $&word: code $&code on channel $&word_chan
  end
  let word = word + 1
end

* figures
let sel0_delay_ns = sel0_delay_s * 1e9
let sel0_high_ns = sel0_high_s * 1e9
let cmpen0_after_sel0_ns = cmpen0_lag_s * 1e9
let sel1_after_sel0_ns = sel1_lag_s * 1e9
let up0_6_after_sel0_ns = up0_6_lag_s * 1e9
echo sel0_delay_ns = $&sel0_delay_ns
echo sel0_high_ns = $&sel0_high_ns
echo cmpen0_after_sel0_ns = $&cmpen0_after_sel0_ns
echo sel1_after_sel0_ns = $&sel1_after_sel0_ns
echo up0_6_after_sel0_ns = $&up0_6_after_sel0_ns
echo valid_pulses = $&pulses
echo first_chan = $&first_chan
echo code_errors = $&code_errors
echo missing_measures = $&missing
.endc

.end
