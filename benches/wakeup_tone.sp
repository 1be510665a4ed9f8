* MEISA-BAND 52 kHz phase before power-down and after wake-up, tone_peak differential
.include $ROOT/benches/section.sp

vdd vdd 0 {vdd}
vref ref_supply 0 {vdd}
iiref ref_supply iref 1u
vinp inp_drv 0 sin(0.9 {tone_peak/2} 52k)
vinn inn_drv 0 sin(0.9 {-tone_peak/2} 52k)

.control
set num_threads=1

* TIMELINE
* The tone starts with the section at rest and rings in over 2Q/w0, about 60 us. Over the last
* 4 periods before each window end the phase still moved by about 0.1 deg in 50 us at tt, a
* change of 0.01% in f0. The bias is back about 10 us after pd falls, and the ring-in after
* wake-up starts from the V1 and V2 that power-down held.
let before_end = 400u
let pd_rise = before_end
let pd_fall = 500u
let after_end = 950u
let supply = @vdd[dc]
let rise_end = pd_rise + 100n
let fall_end = pd_fall + 100n
alter @vpd[pwl] = [ 0 0 $&pd_rise 0 $&rise_end $&supply $&pd_fall $&supply $&fall_end 0 ]

* operating point as in the trim probe (benches/probe.sp): a transient from rest, 40 us
* long with the iref pin and 60 us with the tracking reference
if @viref_sel[dc] > 0
  optran 0 0 0 200n 60u 0
else
  optran 0 0 0 200n 40u 0
end
save v(inp) v(inn) v(outp) v(outn) v(pd) vdd#branch
tran 100n $&after_end 0 200n
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
let idd = -i(vdd)
meas tran idd_pd_end find idd at=$&pd_fall
let idd_pd_ua = idd_pd_end*1e6
echo "idd_pd_end_ua = $&idd_pd_ua"

* PD CHECK
* A pd source that never switched would give two equal phases, so the switching is checked.
let pd_middle = (pd_rise + pd_fall)/2
let after_start = after_end - 4/52k
meas tran pd_high find v(pd) at=$&pd_middle
meas tran pd_before max v(pd) from=0 to=$&before_end
meas tran pd_after max v(pd) from=$&after_start to=$&after_end
let switched = 0
if pd_high > 0.9*supply and pd_before < 0.1*supply and pd_after < 0.1*supply
let switched = 1
end
echo "pd_switched = $&switched"

echo "before_end_s = $&before_end"
echo "pd_rise_s = $&pd_rise"
echo "pd_fall_s = $&pd_fall"
echo "after_end_s = $&after_end"
linearize vin vout
wrdata wakeup_tone.txt vin vout
.endc
.end
