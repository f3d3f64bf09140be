* offset bisection stub: behavioural comparators with known thresholds in LSB
.param lsb = {0.5 / 256}
.param threshold0 = THRESHOLD0
.param threshold1 = THRESHOLD1

Vhalf half 0 0.6
Vinp0 inp0_source 0 0.25
Vinn0 inn0_source 0 0.25
Vinp1 inp1_source 0 0.25
Vinn1 inn1_source 0 0.25
Rinp0 inp0_source vinp0 50
Rinn0 inn0_source vinn0 50
Rinp1 inp1_source vinp1 50
Rinn1 inn1_source vinn1 50
Rloadp0 vinp0 0 1e9
Rloadn0 vinn0 0 1e9
Rloadp1 vinp1 0 1e9
Rloadn1 vinn1 0 1e9

* decide 1 when the differential input is above the threshold
Bcmp0 cmp0 0 V = (v(vinp0) - v(vinn0)) > threshold0 * lsb ? 1.2 : 0
Bcmp1 cmp1 0 V = (v(vinp1) - v(vinn1)) > threshold1 * lsb ? 1.2 : 0
Rcmp0 cmp0 0 1k
Rcmp1 cmp1 0 1k
