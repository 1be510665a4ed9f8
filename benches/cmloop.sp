* MEISA-BAND common-mode loop gain of the V1 and V2 pairs
.param str2=1 str1=0 str0=0 dac4=1 dac3=0 dac2=0 dac1=0 dac0=0
+ gain4=1 gain3=0 gain2=0 gain1=0 gain0=0 iref_sel=0 pd=0 buf_off=0
.include $ROOT/benches/section.sp

vdd vdd 0 {vdd}
vref ref_supply 0 {vdd}
iiref ref_supply iref 1u
vinp inp_drv 0 0.9
vinn inn_drv 0 0.9

.control
set num_threads=1
* operating point as in the trim probe with the iref pin, which this deck holds (iref_sel=0):
* a transient from rest of 40 us (benches/probe.sp)
option klu
optran 0 0 0 200n 40u 0
alter vvcm acmag=1
ac dec 40 10k 200meg

* Every CMFB compares its outputs with vcm on matched pairs, so the response H of a pair's CM
* to vcm is T/(1+T). T = H/(1-H) is exact near crossover but not where T is large.
let h1 = (v(v1p)+v(v1n))/2/v(vcm)
let h2 = (v(xsection.v2p)+v(xsection.v2n))/2/v(vcm)
let t1 = h1/(1-h1)
let t2 = h2/(1-h2)
let m1 = mag(t1)
let m2 = mag(t2)
let p1 = 180/pi*cph(t1)
let p2 = 180/pi*cph(t2)
meas ac f1 when m1=1 fall=last
meas ac f2 when m2=1 fall=last
meas ac ph1 find p1 at=f1
meas ac ph2 find p2 at=f2
let pm1 = 180+ph1
let pm2 = 180+ph2
echo "pm_v1 = $&pm1"
echo "pm_v2 = $&pm2"
echo "fc_v1_hz = $&f1"
echo "fc_v2_hz = $&f2"

* An unsettled operating point gives a loop gain that is small or inverted at 10 kHz, where
* every CM loop must be strong. No margin is printed then, so the row fails.
meas ac low1 find m1 at=10k
meas ac low2 find m2 at=10k
echo "loop_gain_v1_10khz = $&low1"
echo "loop_gain_v2_10khz = $&low2"
let pm = pm1
if pm2 < pm1
let pm = pm2
end
if low1 > 10
if low2 > 10
echo "phase_margin_deg = $&pm"
end
end
.endc
.end
