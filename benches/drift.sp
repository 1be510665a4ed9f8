* MEISA-BAND drift point: operating point and whole-decade magnitude sweep at one temperature
* and supply, run again for each point in the same process
.include $ROOT/benches/section.sp

vdd vdd 0 {vdd}
vref ref_supply 0 {vdd}
iiref ref_supply iref 1u
vinp inp_drv 0 dc 0.9 ac 0.5
vinn inn_drv 0 dc 0.9 ac -0.5

.control
set num_threads=1
* operating point as in the trim probe (benches/probe.sp): a transient from rest, 40 us
* long with the iref pin and 60 us with the tracking reference
option klu
if @viref_sel[dc] > 0
  optran 0 0 0 200n 60u 0
else
  optran 0 0 0 200n 40u 0
end
op

* DEVICES READ
* Every device path of the bench is here. The reference, bias and DAC cells are still
* changing, and a path that no longer exists stops the point with an ngspice error.
let reference = abs(@m.xsection.xref.xmirror_out_cas.msky130_fd_pr__pfet_01v8_lvt[id])
let replica_vg = abs(@m.xsection.xdac.xvg_src.msky130_fd_pr__pfet_01v8_lvt[id])
let replica_vs = abs(@m.xsection.xdac.xvs_cas.msky130_fd_pr__pfet_01v8_lvt[id])
let string_vth = @m.xsection.xbias.xstring1.msky130_fd_pr__nfet_01v8[vth]
let string_source = v(xsection.xbias.vs_rep)
let gate = v(xsection.vg)

* OPERATING FIGURES
let supply = v(vdd)
let level = (v(outp)+v(outn))/2
let overdrive = gate - string_source - string_vth
let idd = -1e6*i(vdd)
let reference_ua = 1e6*reference
let replica_vg_ua = 1e6*replica_vg
let replica_vs_ua = 1e6*replica_vs
echo "supply_v = $&supply"
echo "output_cm_v = $&level"
echo "string_gate_v = $&gate"
echo "string_overdrive_v = $&overdrive"
echo "idd_ua = $&idd"
echo "reference_ua = $&reference_ua"
echo "replica_vg_ua = $&replica_vg_ua"
echo "replica_vs_ua = $&replica_vs_ua"

* WHOLE-DECADE SWEEP
* the ac analysis finds its operating point again through optran, as in benches/sweep.sp
ac dec 400 15k 150k
let gain = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
wrdata sweep.txt gain
.endc
.end
