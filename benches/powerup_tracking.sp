* MEISA-BAND output common mode and reference current after a 10 us supply ramp, iref_sel high
.param str2=1 str1=0 str0=0 dac4=1 dac3=0 dac2=0 dac1=0 dac0=0
+ gain4=1 gain3=0 gain2=0 gain1=0 gain0=0 iref_sel=1 pd=0 buf_off=0
.include $ROOT/benches/section.sp

vdd vdd 0 pwl(0 0 10u {vdd})
vref ref_supply 0 pwl(0 0 10u {vdd})
iiref ref_supply iref pwl(0 0 10u 1u)
vinp inp_drv 0 0.9
vinn inn_drv 0 0.9

* ZERO-CURRENT STATE
* The reference's loop starts with every node at the rails, so only its start-up path can
* start it.
.ic v(xsection.xref.pgate)=0 v(xsection.xref.ngate)=0 v(xsection.xref.diode_top)=0
+ v(xsection.xref.foot)=0 v(xsection.xref.sense)=0

.control
set num_threads=1
save v(v1p) v(v1n) v(xsection.v2p) v(xsection.v2n) v(vcm)
+ @m.xsection.xref.xmirror_out_cas.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.2u 300u 0 1u uic
let iout = abs(@m.xsection.xref.xmirror_out_cas.msky130_fd_pr__pfet_01v8_lvt[id])
let cm1 = (v(v1p)+v(v1n))/2
let cm2 = (v(xsection.v2p)+v(xsection.v2n))/2
meas tran v1cm find cm1 at=210u
meas tran v2cm find cm2 at=210u
meas tran vcm_pin find v(vcm) at=210u
meas tran iout_210u find iout at=210u
meas tran iout_final avg iout from=290u to=300u
let e1 = abs(v1cm-vcm_pin)*1000
let e2 = abs(v2cm-vcm_pin)*1000
echo "cm_error_v1_mv = $&e1"
echo "cm_error_v2_mv = $&e2"
let e = e1
if e2 > e1
let e = e2
end
echo "cm_error_mv = $&e"

* A reference that never started settles at no current, which is no pass.
let reference_ua = iout_final*1e6
echo "reference_final_ua = $&reference_ua"
let settle = 100
if iout_final > 10n
let settle = 100*abs(iout_210u/iout_final - 1)
end
echo "reference_settle_pct = $&settle"
.endc
.end
