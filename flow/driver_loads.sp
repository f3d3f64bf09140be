* driver_loads: gate capacitance of the switch-driver and clock-driver inputs that the logic drives
.include $ROOT/spice/sampler_cdac.sp
.include $ROOT/spice/clock_driver.sp

VDD vdd 0 {vdd}
Vrefp refp 0 0.375
Vrefn refn 0 0.125
Vcm cm 0 0.25
Vinp vinp 0 0.25
Vinn vinn 0 0.25

* conversion phase with the top plates held at CM
Vphis phi_s 0 {vdd}
Vphib phi_b 0 0

* every UP line swings at 1 ns and 2 ns, every DN line at 3 ns and 4 ns, with 20 ps edges
.param edge = 20p
Vup6 up6 0 PWL(0 0 1n 0 {1n+edge} {vdd} 2n {vdd} {2n+edge} 0)
Vup5 up5 0 PWL(0 0 1n 0 {1n+edge} {vdd} 2n {vdd} {2n+edge} 0)
Vup4 up4 0 PWL(0 0 1n 0 {1n+edge} {vdd} 2n {vdd} {2n+edge} 0)
Vup3 up3 0 PWL(0 0 1n 0 {1n+edge} {vdd} 2n {vdd} {2n+edge} 0)
Vup2 up2 0 PWL(0 0 1n 0 {1n+edge} {vdd} 2n {vdd} {2n+edge} 0)
Vup1 up1 0 PWL(0 0 1n 0 {1n+edge} {vdd} 2n {vdd} {2n+edge} 0)
Vup0 up0 0 PWL(0 0 1n 0 {1n+edge} {vdd} 2n {vdd} {2n+edge} 0)
Vdn6 dn6 0 PWL(0 0 3n 0 {3n+edge} {vdd} 4n {vdd} {4n+edge} 0)
Vdn5 dn5 0 PWL(0 0 3n 0 {3n+edge} {vdd} 4n {vdd} {4n+edge} 0)
Vdn4 dn4 0 PWL(0 0 3n 0 {3n+edge} {vdd} 4n {vdd} {4n+edge} 0)
Vdn3 dn3 0 PWL(0 0 3n 0 {3n+edge} {vdd} 4n {vdd} {4n+edge} 0)
Vdn2 dn2 0 PWL(0 0 3n 0 {3n+edge} {vdd} 4n {vdd} {4n+edge} 0)
Vdn1 dn1 0 PWL(0 0 3n 0 {3n+edge} {vdd} 4n {vdd} {4n+edge} 0)
Vdn0 dn0 0 PWL(0 0 3n 0 {3n+edge} {vdd} 4n {vdd} {4n+edge} 0)

XDUT vinp vinn phi_s phi_b up6 up5 up4 up3 up2 up1 up0 dn6 dn5 dn4 dn3 dn2 dn1 dn0 0 0 0 0 0
+ refp refn cm topp topn vdd 0 sampler_cdac

* clock driver with CKD and CK low, SEL and CMPEN swinging like UP
Vsel sel 0 PWL(0 0 1n 0 {1n+edge} {vdd} 2n {vdd} {2n+edge} 0)
Vcmpen cmpen 0 PWL(0 0 1n 0 {1n+edge} {vdd} 2n {vdd} {2n+edge} 0)
XCD 0 0 sel cmpen phi_s_cd phi_b_cd cmpck vdd 0 clock_driver

.save v(vdd) i(vup6) i(vup5) i(vup4) i(vup3) i(vup2) i(vup1) i(vup0) i(vdn6) i(vdn5) i(vdn4)
+ i(vdn3) i(vdn2) i(vdn1) i(vdn0) i(vsel) i(vcmpen)

.control
tran 5p 5n
let vs = v(vdd)[0]

* charge of each swing over VDD, the larger of rise and fall, Miller charge of the stage included
foreach line up6 up5 up4 up3 up2 up1 up0 sel cmpen
  meas tran q_rise integ i(v$line) from=0.99n to=1.95n
  meas tran q_fall integ i(v$line) from=1.99n to=2.95n
  let c_ff = max(abs(q_rise), abs(q_fall)) / vs * 1e15
  echo "input_{$line}_ff = $&c_ff"
end
foreach line dn6 dn5 dn4 dn3 dn2 dn1 dn0
  meas tran q_rise integ i(v$line) from=2.99n to=3.95n
  meas tran q_fall integ i(v$line) from=3.99n to=4.95n
  let c_ff = max(abs(q_rise), abs(q_fall)) / vs * 1e15
  echo "input_{$line}_ff = $&c_ff"
end
.endc
.end
