* offset bisection stub: behavioural channels with known thresholds in LSB
.param lsb = {0.5 / 256}

Vhalf half 0 0.6
VDD vdd 0 1.2
Rleak vdd 0 1meg
Rdrift vdd vinp0 DRIFT
Vinp0 inp0_source 0 0.25
Vinn0 inn0_source 0 0.25
Vinp1 inp1_source 0 0.25
Vinn1 inn1_source 0 0.25
Rinp0 inp0_source vinp0 50
Rinn0 inn0_source vinn0 50
Rinp1 inp1_source vinp1 50
Rinn1 inn1_source vinn1 50

* sampler state, comparator clock, and once the clock is high a decision of 1 above the threshold
* RST of the comparator rises for a decision of 0, as the SR latch's reset input does.
.subckt stub_comparator CMP CLOCK
Brst rst 0 V = (v(CLOCK) > 1.1) && (v(CMP) < 0.6) ? 1.2 : 0
Rrst rst 0 1k
.ends stub_comparator

.subckt stub_channel VINP VINN CMP threshold=0
Vphi phi_s 0 TRACK
Vclock cmpck 0 PWL(0 0 2.1n 0 2.15n FIRE)
Bcmp CMP 0 V = (v(cmpck) > 1.1) && ((v(VINP) - v(VINN)) > threshold * lsb) ? HIGH : 0
Rcmp CMP 0 1k
Xcomparator CMP cmpck stub_comparator
.ends stub_channel

Xch0 vinp0 vinn0 cmp0 stub_channel threshold=THRESHOLD0
Xch1 vinp1 vinn1 cmp1 stub_channel threshold=THRESHOLD1
