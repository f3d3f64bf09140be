* model_channel testbench: each channel's threshold near zero input, DAC weights, trim step and gain, for the model
.include $ROOT/spice/clock_driver.sp
.include $ROOT/spice/sampler_cdac.sp
.include $ROOT/spice/comparator.sp
.include $ROOT/spice/channel.sp

* one channel or both; the control block reads the count back through Vchannels
.param channels=2
Vchannels channels 0 {channels}
Rchannels channels 0 1meg

* timing: sample 1 at 0.1 ns, five decisions from first on, DN5, UP6, DN4 and DN3 at m5, m6, m4
* and m3, then every line clears at r0 and sample 2 is taken from the second input
* The first fixed move comes 1.8 ns after the CK edge that ends the last decision, because the
* comparator's reset pulls the top plates' common mode for up to 0.8 ns after CK rises and the
* differential follows it by 0.06 LSB in 150 ps at slow_hot.
.param per=3.333n lsb=1.953125m level=16
.param first=2.4n m5={first+4.5*per+1.8n} m6={m5+1.5n} m4={m6+1.5n} m3={m4+1.5n} r0={m3+1.5n}
.param tstop={r0+3.7n}

VDD vdd 0 {vdd}
Vhalf half 0 {vdd/2}

* references, 5 ohm each
Vrefp refp_source 0 0.375
Rrefp refp_source refp 5
Vrefn refn_source 0 0.125
Rrefn refn_source refn 5
Vcm cm_source 0 0.25
Rcm cm_source cm 5

* input, 50 ohm a side: zero for sample 1, level LSB for sample 2
Vinp inp_source 0 PWL(0 0.25 {r0+0.1n} 0.25 {r0+0.15n} {0.25+level*lsb/2})
Vinn inn_source 0 PWL(0 0.25 {r0+0.1n} 0.25 {r0+0.15n} {0.25-level*lsb/2})
Rinp0 inp_source vinp0 50
Rinn0 inn_source vinn0 50

* clocks, 50 ps edges through 100 ohm
* The run starts tracking with SEL high, so the CKD fall at 0.1 ns samples. CMPEN stays high, so
* the comparator fires on each of the five low CK phases, as in a conversion. At r0 a CKD cycle with
* SEL low starts tracking again and the next one, with SEL high, takes sample 2.
Vckd ckd_source 0 PWL(0 {vdd} 0.1n {vdd} 0.15n 0 {r0} 0 {r0+50p} {vdd} {r0+0.4n} {vdd} {r0+0.45n} 0
+ {r0+0.8n} 0 {r0+0.85n} {vdd} {r0+1.6n} {vdd} {r0+1.65n} 0)
Vck ck_source 0 pulse({vdd} 0 {first} 50p 50p {per/2-50p} {per} 5)
Vsel sel_source 0 PWL(0 {vdd} {r0} {vdd} {r0+50p} 0 {r0+0.6n} 0 {r0+0.65n} {vdd})
Vcmpen cmpen_source 0 {vdd}
Rckd0 ckd_source ckd0 100
Rck ck_source ck 100
Rsel0 sel_source sel0 100
Rcmpen0 cmpen_source cmpen0 100

* the channels come first, in offset_mc's order, so that a seed draws the same channels as there
Xch0 ckd0 ck sel0 cmpen0 vinp0 vinn0
+ up0_6 up0_5 up0_4 up0_3 up0_2 up0_1 up0_0 dn0_6 dn0_5 dn0_4 dn0_3 dn0_2 dn0_1 dn0_0
+ ofs0_4 ofs0_3 ofs0_2 ofs0_1 ofs0_0 refp refn cm cmp0 vdd 0 channel
.if (channels == 2)
Xch1 ckd1 ck sel1 cmpen1 vinp1 vinn1
+ up1_6 up1_5 up1_4 up1_3 up1_2 up1_1 up1_0 dn1_6 dn1_5 dn1_4 dn1_3 dn1_2 dn1_1 dn1_0
+ ofs1_4 ofs1_3 ofs1_2 ofs1_1 ofs1_0 refp refn cm cmp1 vdd 0 channel
.endif

* routed logic on CMP
* Each CMP carries what the routed logic puts on CMP1, the heavier port: the logic's input inverter
* as in spice/conversion_control.sp, then the rest of the load as capacitors.
XMl0n cmp0b cmp0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMl0p cmp0b cmp0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* pins of eight nand2 less the inverter's own gate, typical Liberty
Cpin0 cmp0 0 27.9f
* wire inside the logic, from its SPEF
Cwlogic0 cmp0 0 23.6f
* 30 um of Metal2 from the comparator to the logic's pin
Croute0 cmp0 0 5.1f
.if (channels == 2)
XMl1n cmp1b cmp1 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMl1p cmp1b cmp1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cpin1 cmp1 0 27.9f
Cwlogic1 cmp1 0 23.6f
Croute1 cmp1 0 5.1f
.endif

* DAC lines from logic output inverters, so each source sits at VDD while its line is low
* DN5, UP6, DN4 and DN3 rise at fixed times. The control block rewrites the other sources' PWL to
* fall in 30 ps once a decision says which line must rise. Every line and trim pin returns low at r0.
.subckt line_driver in out vdd
Rin in gate 100
XMn out gate 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp out gate vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends line_driver

* channel 0 DAC lines and offset trim pins, the trim static through 1 kohm
Vu0_6 su0_6 0 PWL(0 {vdd} {m6} {vdd} {m6+30p} 0 {r0} 0 {r0+30p} {vdd})
Vu0_5 su0_5 0 PWL(0 {vdd} 1 {vdd})
Vu0_4 su0_4 0 PWL(0 {vdd} 1 {vdd})
Vu0_3 su0_3 0 PWL(0 {vdd} 1 {vdd})
Vu0_2 su0_2 0 PWL(0 {vdd} 1 {vdd})
Vu0_1 su0_1 0 PWL(0 {vdd} 1 {vdd})
Vu0_0 su0_0 0 PWL(0 {vdd} 1 {vdd})
Vd0_6 sd0_6 0 PWL(0 {vdd} 1 {vdd})
Vd0_5 sd0_5 0 PWL(0 {vdd} {m5} {vdd} {m5+30p} 0 {r0} 0 {r0+30p} {vdd})
Vd0_4 sd0_4 0 PWL(0 {vdd} {m4} {vdd} {m4+30p} 0 {r0} 0 {r0+30p} {vdd})
Vd0_3 sd0_3 0 PWL(0 {vdd} {m3} {vdd} {m3+30p} 0 {r0} 0 {r0+30p} {vdd})
Vd0_2 sd0_2 0 PWL(0 {vdd} 1 {vdd})
Vd0_1 sd0_1 0 PWL(0 {vdd} 1 {vdd})
Vd0_0 sd0_0 0 PWL(0 {vdd} 1 {vdd})
Xu0_6 su0_6 up0_6 vdd line_driver
Xu0_5 su0_5 up0_5 vdd line_driver
Xu0_4 su0_4 up0_4 vdd line_driver
Xu0_3 su0_3 up0_3 vdd line_driver
Xu0_2 su0_2 up0_2 vdd line_driver
Xu0_1 su0_1 up0_1 vdd line_driver
Xu0_0 su0_0 up0_0 vdd line_driver
Xd0_6 sd0_6 dn0_6 vdd line_driver
Xd0_5 sd0_5 dn0_5 vdd line_driver
Xd0_4 sd0_4 dn0_4 vdd line_driver
Xd0_3 sd0_3 dn0_3 vdd line_driver
Xd0_2 sd0_2 dn0_2 vdd line_driver
Xd0_1 sd0_1 dn0_1 vdd line_driver
Xd0_0 sd0_0 dn0_0 vdd line_driver
Vo0_4 so0_4 0 PWL(0 0 1 0)
Vo0_3 so0_3 0 PWL(0 0 1 0)
Vo0_2 so0_2 0 PWL(0 0 1 0)
Vo0_1 so0_1 0 PWL(0 0 1 0)
Vo0_0 so0_0 0 PWL(0 0 1 0)
Ro0_4 so0_4 ofs0_4 1k
Ro0_3 so0_3 ofs0_3 1k
Ro0_2 so0_2 ofs0_2 1k
Ro0_1 so0_1 ofs0_1 1k
Ro0_0 so0_0 ofs0_0 1k

.if (channels == 2)
* channel 1, sharing the input sources and clocks
Rinp1 inp_source vinp1 50
Rinn1 inn_source vinn1 50
Rckd1 ckd_source ckd1 100
Rsel1 sel_source sel1 100
Rcmpen1 cmpen_source cmpen1 100
Vu1_6 su1_6 0 PWL(0 {vdd} {m6} {vdd} {m6+30p} 0 {r0} 0 {r0+30p} {vdd})
Vu1_5 su1_5 0 PWL(0 {vdd} 1 {vdd})
Vu1_4 su1_4 0 PWL(0 {vdd} 1 {vdd})
Vu1_3 su1_3 0 PWL(0 {vdd} 1 {vdd})
Vu1_2 su1_2 0 PWL(0 {vdd} 1 {vdd})
Vu1_1 su1_1 0 PWL(0 {vdd} 1 {vdd})
Vu1_0 su1_0 0 PWL(0 {vdd} 1 {vdd})
Vd1_6 sd1_6 0 PWL(0 {vdd} 1 {vdd})
Vd1_5 sd1_5 0 PWL(0 {vdd} {m5} {vdd} {m5+30p} 0 {r0} 0 {r0+30p} {vdd})
Vd1_4 sd1_4 0 PWL(0 {vdd} {m4} {vdd} {m4+30p} 0 {r0} 0 {r0+30p} {vdd})
Vd1_3 sd1_3 0 PWL(0 {vdd} {m3} {vdd} {m3+30p} 0 {r0} 0 {r0+30p} {vdd})
Vd1_2 sd1_2 0 PWL(0 {vdd} 1 {vdd})
Vd1_1 sd1_1 0 PWL(0 {vdd} 1 {vdd})
Vd1_0 sd1_0 0 PWL(0 {vdd} 1 {vdd})
Xu1_6 su1_6 up1_6 vdd line_driver
Xu1_5 su1_5 up1_5 vdd line_driver
Xu1_4 su1_4 up1_4 vdd line_driver
Xu1_3 su1_3 up1_3 vdd line_driver
Xu1_2 su1_2 up1_2 vdd line_driver
Xu1_1 su1_1 up1_1 vdd line_driver
Xu1_0 su1_0 up1_0 vdd line_driver
Xd1_6 sd1_6 dn1_6 vdd line_driver
Xd1_5 sd1_5 dn1_5 vdd line_driver
Xd1_4 sd1_4 dn1_4 vdd line_driver
Xd1_3 sd1_3 dn1_3 vdd line_driver
Xd1_2 sd1_2 dn1_2 vdd line_driver
Xd1_1 sd1_1 dn1_1 vdd line_driver
Xd1_0 sd1_0 dn1_0 vdd line_driver
Vo1_4 so1_4 0 PWL(0 0 1 0)
Vo1_3 so1_3 0 PWL(0 0 1 0)
Vo1_2 so1_2 0 PWL(0 0 1 0)
Vo1_1 so1_1 0 PWL(0 0 1 0)
Vo1_0 so1_0 0 PWL(0 0 1 0)
Ro1_4 so1_4 ofs1_4 1k
Ro1_3 so1_3 ofs1_3 1k
Ro1_2 so1_2 ofs1_2 1k
Ro1_1 so1_1 ofs1_1 1k
Ro1_0 so1_0 ofs1_0 1k
.endif

* comparator output latches start low
.ic v(cmp0)=0
.if (channels == 2)
.ic v(cmp1)=0
.endif

* operating point guesses: samplers tracking
.nodeset v(xch0.phi_s)={vdd} v(xch0.phi_b)={vdd} v(xch0.xdriver.s1)=0 v(xch0.xdriver.s2)={vdd}
.if (channels == 2)
.nodeset v(xch1.phi_s)={vdd} v(xch1.phi_b)={vdd} v(xch1.xdriver.s1)=0 v(xch1.xdriver.s2)={vdd}
.endif

.save v(half) v(ck) v(cmp0) v(xch0.topp) v(xch0.topn) v(xch0.phi_s) v(xch0.phi_b) v(xch0.cmpck)
+ v(xch0.xcomparator.di1) v(xch0.xcomparator.di2) v(xch0.xcomparator.set) v(xch0.xcomparator.rst)
.if (channels == 2)
.save v(cmp1) v(xch1.topp) v(xch1.topn) v(xch1.phi_s) v(xch1.phi_b) v(xch1.cmpck)
+ v(xch1.xcomparator.di1) v(xch1.xcomparator.di2) v(xch1.xcomparator.set) v(xch1.xcomparator.rst)
.endif
.tran 20p {tstop} 0 200p

.control
* The bench acts as the logic on a sampled zero input: the run stops just after each rising CK edge,
* reads CMP and moves bit 2, 1 and 0 of the DAC, then the trim by one code (0.5 LSB), and after the
* fifth decision takes the trim on to 15 codes, so the trim step is read over 15 codes.
* A failed plain Newton solve leaves gmin stepping stranded at slow_cold, so the operating point
* goes straight to gmin stepping.
option noopiter
let period = 3.333e-9
let first = 2.4e-9
let clear = first + 4.5 * period + 7.8e-9
let cleared = clear + 30e-12
let count = @vchannels[dc]
if count = 2
  set channels = ( 0 1 )
else
  set channels = ( 0 )
end
let finish = clear + 3.7e-9
let k = 0
while k < 5
  let read = first + (k + 0.5) * period + 60e-12
  stop when time > $&read
  if k = 0
    run
  else
    resume
  end
  delete all
  if time[length(time) - 1] < read
    echo "model_channel: the transient ended before decision $&k"
    quit 1
  end
  let vh = v(half)[0]
  let high = 2 * vh
  let now = time[length(time) - 1]
  let ramp = now + 30e-12
  let bit = 2 - k
  set bit = "$&bit"
  foreach ch $channels
    let decided = v(cmp{$ch})[length(v(cmp{$ch})) - 1] gt vh
    if k < 3
      if decided
        alter @vu{$ch}_{$bit}[pwl] = [ 0 $&high $&now $&high $&ramp 0 $&clear 0 $&cleared $&high ]
      else
        alter @vd{$ch}_{$bit}[pwl] = [ 0 $&high $&now $&high $&ramp 0 $&clear 0 $&cleared $&high ]
      end
    end
    if k = 3
      if decided
        alter @vo{$ch}_4[pwl] = [ 0 0 $&now 0 $&ramp $&high $&clear $&high $&cleared 0 ]
      end
      alter @vo{$ch}_0[pwl] = [ 0 0 $&now 0 $&ramp $&high $&clear $&high $&cleared 0 ]
    end
    if k = 4
      alter @vo{$ch}_3[pwl] = [ 0 0 $&now 0 $&ramp $&high $&clear $&high $&cleared 0 ]
      alter @vo{$ch}_2[pwl] = [ 0 0 $&now 0 $&ramp $&high $&clear $&high $&cleared 0 ]
      alter @vo{$ch}_1[pwl] = [ 0 0 $&now 0 $&ramp $&high $&clear $&high $&cleared 0 ]
    end
  end
  let k = k + 1
end
resume
if time[length(time) - 1] < finish - 1e-12
  echo "model_channel: the transient ended early"
  quit 1
end
foreach ch $channels
  wrdata model_channel{$ch}.txt v(half) v(ck) v(cmp{$ch}) v(xch{$ch}.topp) v(xch{$ch}.topn)
  + v(xch{$ch}.phi_s) v(xch{$ch}.phi_b) v(xch{$ch}.cmpck) v(xch{$ch}.xcomparator.di1) v(xch{$ch}.xcomparator.di2)
  + v(xch{$ch}.xcomparator.set) v(xch{$ch}.xcomparator.rst)
end
.endc
.end
