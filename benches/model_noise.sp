* model_noise testbench: each channel's kT/C, comparator first-stage noise and tracking time constant for the model
.include $ROOT/spice/sampler_cdac.sp
.include $ROOT/spice/comparator.sp

* ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
* here is an estimate from .noise at a fixed operating point:
* - kT/C: one sampler tracking, the integrated noise of the voltage across the group 6 capacitors,
*   differential. The voltage across the array is what the opening top-plate switches freeze, and
*   group 6 stands for the whole array, which slightly overstates the switches' own share.
* - comparator: the first stage in evaluation with DI1 and DI2 held at 0.2 V, its input-referred
*   density, later multiplied by the noise bandwidth 1/(2 T) of an integration that lasts T.
* The tracking time constant comes from the AC response of the same sampler (single pole).
* Each channel has its own sampler and comparators, so a mismatch seed draws the two apart.

* one channel or both; the control block reads the count back through Vchannels
.param channels=2
Vchannels channels 0 {channels}
Rchannels channels 0 1meg

VDD vdd 0 {vdd}
Vhalf hv 0 {vdd/2}

* references and input, shared by both channels
Vrefp refp_source 0 0.375
Rrefp refp_source refp 5
Vrefn refn_source 0 0.125
Rrefn refn_source refn 5
Vcm cm_source 0 0.25
Rcm cm_source cm 5
Vinp inp_source 0 dc 0.25 ac 0.5
Vinn inn_source 0 dc 0.25 ac 0.5 180
Vphis phis_source 0 {vdd}
Vphib phib_source 0 {vdd}
Vclkon clkon 0 {vdd}
Vdi di 0 0.2

* one channel: sampler tracking, 50 ohm a side, with a comparator in reset on its top plates, a
* probe across its group 6 capacitors (a sensing element only), and a second comparator whose
* first stage evaluates with its DI nodes held through ammeters
.subckt noise_channel inp_source inn_source phis_source phib_source refp refn cm clkon di capdiff
+ cinp didiff vdd
Rinp inp_source vinp 50
Rinn inn_source vinn 50
Rphis phis_source phi_s 200
Rphib phib_source phi_b 200
Xdac vinp vinn phi_s phi_b 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ refp refn cm topp topn vdd 0 sampler_cdac
Rclkoff clkoff 0 200
Xload topn topp clkoff loadp loadn vdd 0 comparator
Eside sidep 0 xdac.bp6 topp 1
Ecap capdiff sidep topn xdac.bn6 1
Vcinn cinn 0 0.25
Xfirst cinp cinn clkon firstp firstn vdd 0 comparator
Vdi1 xfirst.di1 di 0
Vdi2 xfirst.di2 di 0
Hdi didiff 0 poly(2) vdi1 vdi2 0 1 -1
.ends noise_channel

Vcinp0 cinp0 0 dc 0.25 ac 1
Xch0 inp_source inn_source phis_source phib_source refp refn cm clkon di capdiff0 cinp0 didiff0 vdd
+ noise_channel
.if (channels == 2)
Vcinp1 cinp1 0 dc 0.25 ac 1
Xch1 inp_source inn_source phis_source phib_source refp refn cm clkon di capdiff1 cinp1 didiff1 vdd
+ noise_channel
.endif

.control
option noopiter
let count = @vchannels[dc]
if count = 2
  set channels = ( 0 1 )
else
  set channels = ( 0 )
end

* tracking: single-pole time constant from the phase at 100 MHz, both channels in one sweep
ac lin 1 100meg 100meg
set tracking = $curplot
foreach ch $channels
  setplot $tracking
  let phase = -ph(v(capdiff{$ch}))
  let tau = tan(phase) / (2 * pi * 100e6)
  echo "tau{$ch}_s = $&tau"
end

* kT/C, then the comparator first stage: input-referred density at 1 GHz, where it is flat
foreach ch $channels
  noise v(capdiff{$ch}) vinp dec 10 1e6 1e12
  let sampled = onoise_total
  echo "ktc{$ch}_v = $&sampled"
  noise v(didiff{$ch}) vcinp{$ch} dec 10 1e8 1e10
  setplot previous
  let density = inoise_spectrum[10] * inoise_spectrum[10]
  let at = frequency[10]
  echo "comparator{$ch}_density_v2hz = $&density"
  echo "comparator{$ch}_density_hz = $&at"
end
.endc
.end
