* ota_lo block bench: Gm, R1, T and excess phase at the nominal codes
.param str2=1 str1=0 str0=0 dac4=0 dac3=1 dac2=1 dac1=1 dac0=0

vdd vdd 0 {vdd}
vref ref_supply 0 {vdd}
iiref ref_supply iref 1u
vvcm vcm 0 0.9
vstr2 s2 0 {vdd*str2}
vstr1 s1 0 {vdd*str1}
vstr0 s0 0 {vdd*str0}
vdac4 d4 0 {vdd*dac4}
vdac3 d3 0 {vdd*dac3}
vdac2 d2 0 {vdd*dac2}
vdac1 d1 0 {vdd*dac1}
vdac0 d0 0 {vdd*dac0}

* BIAS AND DAC
xbias vdd 0 iref vcm i_vg i_vs vbn vbp vbuf iref_dac vg bias
xdac vdd 0 d4 d3 d2 d1 d0 iref_dac vbn vbp ib_hi1 ib_hi2 ib_meas ib_lo2 i_vg i_vs idac
vib ib_meas ib 0
xhi1 ib_hi1 ib_hi1 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhi2 ib_hi2 ib_hi2 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlo2 ib_lo2 ib_lo2 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OTA WITH ITS OUTPUTS HELD AT VCM
vinp inp 0 dc 0.9 ac 0.5
vinn inn 0 dc 0.9 ac -0.5
voutp outp 0 0.9
voutn outn 0 0.9
xdut vdd 0 inp inn outp outn vcm vg vbn vbp ib s2 s1 s0 ota_lo

* thermal voltage of the corner, for T
bthermal thermal_voltage 0 v=1.380649e-23*(temper+273.15)/1.602177e-19

.control
set num_threads=1
op
let ib_ua = i(vib)*1e6
let vs = v(xdut.sp)
let overdrive = v(vg) - v(xbias.vs_rep) - @m.xbias.xstring1.msky130_fd_pr__nfet_01v8[vth]
echo "ibias_ua = $&ib_ua"
echo "vs_v = $&vs"
echo "vg_v = $&v(vg)"
echo "vg_overdrive_v = $&overdrive"
let sink_margin = v(xdut.sp) - @m.xdut.xsinkp1.msky130_fd_pr__nfet_01v8[vdsat]
let branch_margin = v(xdut.tailp) - @m.xdut.xnsinkp1.msky130_fd_pr__nfet_01v8[vdsat]
let top_margin = v(vdd) - v(xdut.foldp) - abs(@m.xdut.xtopp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "sink_margin_v = $&sink_margin"
echo "branch_margin_v = $&branch_margin"
echo "top_margin_v = $&top_margin"
let ib_tail = i(vib)*4/3
let ut = v(thermal_voltage)
set ib_tail = "$&ib_tail"
set ut = "$&ut"
ac lin 1 52k 52k
let gm = i(voutp)
let gm_uav = mag(gm)*1e6
let gm_nav = gm_uav*1000
let excess_deg = 180/pi*ph(gm)
let r1 = mag((v(xdut.sp)-v(xdut.sn))/gm)
let r1_kohm = r1/1000
let degeneration = $ib_tail*r1/(2*$ut)
echo "gm_nav = $&gm_nav"
echo "excess_phase_deg = $&excess_deg"
echo "r1_kohm = $&r1_kohm"
echo "degeneration_t = $&degeneration"
.endc
.end
