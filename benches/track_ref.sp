track_ref testbench

* SUPPLIES
vdd vdd 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
vcell_on vdd vdd_on 0
vcell_off vdd vdd_off 0

* SELECTED
* iref_sel high through the pin's 1 kOhm, the pin current from a source at vdd
rsel_on vdd sel_on 1k
iin_on vdd pin_on 1u
x1 vdd_on 0 sel_on pin_on out_on 0 track_ref
vload_on out_on load_on 0
xload_on1 load_on load_on 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_on2 load_on load_on 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DESELECTED
rsel_off 0 sel_off 1k
iin_off vdd pin_off 1u
x2 vdd_off 0 sel_off pin_off out_off 0 track_ref
vload_off out_off load_off 0
xload_off1 load_off load_off 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_off2 load_off load_off 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* START FROM ZERO CURRENT
* The supply ramps from 0 V, so every loop node starts at both rails.
.ic v(x1.pgate)=0 v(x1.ngate)=0 v(x1.diode_top)=0 v(x1.foot)=0 v(x1.sense)=0

.control
set num_threads=1
set failed = 0
save i(vload_on) i(vload_off) i(vcell_on) i(vcell_off) v(pin_off) v(out_off) v(x1.ngate)

* OPERATING POINT
* Every meas starts from -1, so one that fails leaves a value that is caught below.
op
let iout = i(vload_on) * 1e6
let pass = i(vload_off) * 1e6
let drop = (v(pin_off) - v(out_off)) * 1e3
set iout = "$&iout"
set pass = "$&pass"
set drop = "$&drop"

* START-UP AND STABILITY
* Steps of at most 50 ns, because a loop that oscillates at a few MHz shows only as noise in
* coarse steps. The loop's gate must be still over the last 100 us.
tran 0.1u 220u 0 50n uic
let i_start = -1
let idd_on = -1
let idd_off = -1
let gate_max = -1
let gate_min = -1
meas tran i_start find i(vload_on) at=210u
meas tran idd_on avg i(vcell_on) from=200u to=220u
meas tran idd_off avg i(vcell_off) from=200u to=220u
meas tran gate_max max v(x1.ngate) from=120u to=220u
meas tran gate_min min v(x1.ngate) from=120u to=220u
if i_start = -1 | idd_on = -1 | idd_off = -1 | gate_max = -1 | gate_min = -1
  set failed = 1
end
set i_start = "$&i_start"
set idd_on = "$&idd_on"
set idd_off = "$&idd_off"
let ripple = 1000 * (gate_max - gate_min)
set ripple = "$&ripple"

* SUPPLY
dc vdd 1.62 1.98 0.01
let i_low = -1
let i_high = -1
meas dc i_low find i(vload_on) at=1.62
meas dc i_high find i(vload_on) at=1.98
if i_low = -1 | i_high = -1
  set failed = 1
end
set i_low = "$&i_low"
set i_high = "$&i_high"

* TEMPERATURE LAW
* The current that holds f0 at fixed codes, measured on the section, 1 at 27 C.
dc temp -40 85 1
let i_m40 = -1
let i_0 = -1
let i_27 = -1
let i_60 = -1
let i_85 = -1
meas dc i_m40 find i(vload_on) at=-40
meas dc i_0 find i(vload_on) at=0
meas dc i_27 find i(vload_on) at=27
meas dc i_60 find i(vload_on) at=60
meas dc i_85 find i(vload_on) at=85
if i_m40 = -1 | i_0 = -1 | i_27 = -1 | i_60 = -1 | i_85 = -1
  set failed = 1
end
let e_m40 = abs(i_m40 / i_27 / 0.764 - 1)
let e_0 = abs(i_0 / i_27 / 0.902 - 1)
let e_60 = abs(i_60 / i_27 / 1.125 - 1)
let e_85 = abs(i_85 / i_27 / 1.224 - 1)
let law_error = 100 * max(max(e_m40, e_0), max(e_60, e_85))
set law_error = "$&law_error"

* NOISE OF RP
* Some poly resistor models of the kit are noiseless in ngspice, so Rp's share of the output
* noise, 10 Hz to 100 kHz, must be seen above zero.
delete all
noise v(load_on) vdd dec 5 10 100k 1
if length(onoise_total) = 0
  set failed = 1
end
let rp_noise = 0
foreach piece 1 2 3 4 5 6 7 8 9 10
  let rp_noise = rp_noise + onoise_total_r.x1.xrp{$piece}.rbody^2
end
let rp_noise_share = 100 * rp_noise / onoise_total^2

* FIGURES
if $failed = 1
  echo "track_ref: a measurement failed"
  quit 1
end
let startup_error = 100 * abs($i_start * 1e6 / $iout - 1)
let supply = 100 * abs($i_high - $i_low) * 1e6 / $iout
let idd_on_ua = $idd_on * 1e6
let idd_off_na = $idd_off * 1e9
echo "iout_ua = $iout"
echo "pass_ua = $pass"
echo "pass_drop_mv = $drop"
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_na = $&idd_off_na"
echo "supply_pct = $&supply"
echo "startup_error_pct = $&startup_error"
echo "loop_ripple_mv = $ripple"
echo "law_error_pct = $law_error"
echo "rp_noise_share_pct = $&rp_noise_share"
.endc
.end
