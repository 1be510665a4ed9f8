* MEISA-BAND operating point at a drift condition: supply, output common mode and string gate
.include $ROOT/benches/section.sp

vdd vdd 0 {vdd}
vref ref_supply 0 {vdd}
iiref ref_supply iref 1u
vinp inp_drv 0 0.9
vinn inn_drv 0 0.9

.control
set num_threads=1
* operating point as in the trim probe (Design failures, Section operating point)
optran 0 0 0 200n 40u 0
op
let supply = v(vdd)
let level = (v(outp)+v(outn))/2
let gate = v(xsection.vg)
let idd = -1e6*i(vdd)
echo "supply_v = $&supply"
echo "output_cm_v = $&level"
echo "string_gate_v = $&gate"
echo "idd_ua = $&idd"
.endc
.end
