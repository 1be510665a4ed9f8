* MEISA-BAND supply current in power-down at the highest DAC code, iref_sel low, then high
.param str2=1 str1=0 str0=0 dac4=1 dac3=1 dac2=1 dac1=1 dac0=1
+ gain4=1 gain3=0 gain2=0 gain1=0 gain0=0 iref_sel=0 pd=1 buf_off=0
.include $ROOT/benches/section.sp

vdd vdd 0 {vdd}
vref ref_supply 0 {vdd}
iiref ref_supply iref 1u
vinp inp_drv 0 0.9
vinn inn_drv 0 0.9

.control
set num_threads=1

* IREF PIN
* The 1 GOhm nodes take milliseconds to settle on leakage alone, and 10 pF drifting at 1 V/ms
* would draw 10 nA. Each transient therefore starts from the DC operating point, where every
* node has settled, and its average shows that the point holds.
save vdd#branch
tran 1u 100u
let idd = -i(vdd)
meas tran idd_pin avg idd from=50u to=100u
meas tran idd_pin_start find idd at=0
let idd_ua = idd_pin*1e6
let drift_pin = 100*abs(idd_pin/idd_pin_start - 1)
let supply = @vdd[dc]
* the next transient opens a new plot, so the figures are carried as variables
set idd_ua = "$&idd_ua"
set drift_pin = "$&drift_pin"

* TRACKING REFERENCE
* The iref pin current is still applied, and flows to vss inside the macro.
alter @viref_sel[dc] = $&supply
tran 1u 100u
let idd = -i(vdd)
meas tran idd_tracking avg idd from=50u to=100u
meas tran idd_tracking_start find idd at=0
let idd_tracking_ua = idd_tracking*1e6
let drift_tracking = 100*abs(idd_tracking/idd_tracking_start - 1)
echo "idd_ua = $idd_ua"
echo "idd_tracking_ua = $&idd_tracking_ua"
echo "idd_drift_pct = $drift_pin"
echo "idd_tracking_drift_pct = $&drift_tracking"
.endc
.end
