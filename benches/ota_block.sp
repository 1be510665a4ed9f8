* ota_hi and ota_lo (gin's and gf1's DAC branches) at the codes str2..str0, dac4..dac0 and
* gin's gain4..gain0: Gm, R1, T, excess phase, output resistance, capacitance and headroom
.include $ROOT/cells/ota_hi.spice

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
vgain4 g4 0 {vdd*gain4}
vgain3 g3 0 {vdd*gain3}
vgain2 g2 0 {vdd*gain2}
vgain1 g1 0 {vdd*gain1}
vgain0 g0 0 {vdd*gain0}

* BIAS AND DAC
* the bias current from the iref pin or from the tracking reference, as in the section
viref_sel iref_sel_drv 0 {vdd*iref_sel}
riref_sel iref_sel_drv iref_sel 1k
xref vdd 0 iref_sel iref iref_bias 0 track_ref
xbias vdd 0 iref_bias vcm i_vg i_vs vbn vbp vbuf iref_dac vg 0 0 bias
xdac vdd 0 d4 d3 d2 d1 d0 iref_dac vbn vbp ib_hi_meas ib_hi2 ib_lo_meas ib_lo2 i_vg i_vs 0 idac
vib_hi ib_hi_meas ib_hi 0
vib_lo ib_lo_meas ib_lo 0
xhi2 ib_hi2 ib_hi2 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OTAS WITH THEIR OUTPUTS HELD AT VCM
* each OTA has its own input sources, so that each input current is its own
vinp inp 0 dc 0.9 ac 0.5
vinn inn 0 dc 0.9 ac -0.5
vinp_lo inp_lo 0 dc 0.9 ac 0.5
vinn_lo inn_lo 0 dc 0.9 ac -0.5
vhip hip 0 0.9
vhin hin 0 0.9
vlop lop 0 0.9
vlon lon 0 0.9
xhi vdd 0 inp inn hip hin vcm vg vbn vbp ib_hi s2 s1 s0 ota_hi
xlo vdd 0 inp_lo inn_lo lop lon vcm vg vbn vbp ib_lo s2 s1 s0 g4 g3 g2 g1 g0 ota_lo

* gf1 on its own DAC branch, which differs from gin's, its gain segment held at code 16
vinp_f inp_f 0 dc 0.9 ac 0.5
vinn_f inn_f 0 dc 0.9 ac -0.5
vfp fp 0 0.9
vfn fn 0 0.9
xlof vdd 0 inp_f inn_f fp fn vcm vg vbn vbp ib_lo2 s2 s1 s0 vdd 0 0 0 0 ota_lo

* thermal voltage of the corner, for T
bthermal thermal_voltage 0 v=1.380649e-23*(temper+273.15)/1.602177e-19

.control
set num_threads=1
op
echo "supply_v = $&v(vdd)"
let overdrive = v(vg) - v(xbias.vs_rep) - @m.xbias.xstring1.msky130_fd_pr__nfet_01v8[vth]
echo "vg_v = $&v(vg)"
echo "vg_overdrive_v = $&overdrive"
let ut = v(thermal_voltage)
set ut = "$&ut"

* headroom: Vds above Vdsat of the source sinks, branch sinks and folding sources
let ib_hi_ua = i(vib_hi)*1e6
let vs_hi = v(xhi.sp)
let sink_hi = v(xhi.sp) - @m.xhi.xsinkp1.msky130_fd_pr__nfet_01v8[vdsat]
let branch_hi = v(xhi.tailp) - @m.xhi.xnsinkp1.msky130_fd_pr__nfet_01v8[vdsat]
let top_hi = v(vdd) - v(xhi.foldp) - abs(@m.xhi.xtopp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tail_hi = i(vib_hi)*4/3
echo "ibias_hi_ua = $&ib_hi_ua"
echo "vs_hi_v = $&vs_hi"
echo "sink_margin_hi_v = $&sink_hi"
echo "branch_margin_hi_v = $&branch_hi"
echo "top_margin_hi_v = $&top_hi"
* the output cascodes' margin with each output 50 mV toward them
let cas_p_hi = v(xhi.foldp) - 0.95 - abs(@m.xhi.xcasp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cas_n_hi = 0.85 - v(xhi.tailp) - @m.xhi.xncasp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "cascode_margin_p_hi_v = $&cas_p_hi"
echo "cascode_margin_n_hi_v = $&cas_n_hi"
set tail_hi = "$&tail_hi"
let ib_lo_ua = i(vib_lo)*1e6
let vs_lo = v(xlo.sp)
let sink_lo = v(xlo.sp) - @m.xlo.xsinkp1.msky130_fd_pr__nfet_01v8[vdsat]
let branch_lo = v(xlo.tailp) - @m.xlo.xnsinkp1.msky130_fd_pr__nfet_01v8[vdsat]
let top_lo = v(vdd) - v(xlo.foldp) - abs(@m.xlo.xtopp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tail_lo = i(vib_lo)*4/3
echo "ibias_lo_ua = $&ib_lo_ua"
echo "vs_lo_v = $&vs_lo"
echo "sink_margin_lo_v = $&sink_lo"
echo "branch_margin_lo_v = $&branch_lo"
echo "top_margin_lo_v = $&top_lo"
set tail_lo = "$&tail_lo"

* output common mode of each CMFB: the CM current of the held outputs at vcm and 5 mV above
* gives the CM conductance and the level where the current is zero
let icm_hi = (i(vhip)+i(vhin))/2
let icm_lo = (i(vlop)+i(vlon))/2
set icm_hi = "$&icm_hi"
set icm_lo = "$&icm_lo"
alter vhip dc=0.905
alter vhin dc=0.905
alter vlop dc=0.905
alter vlon dc=0.905
op
let gcm_hi = ($icm_hi - (i(vhip)+i(vhin))/2)/0.005
let gcm_lo = ($icm_lo - (i(vlop)+i(vlon))/2)/0.005
let cm_offset_hi = $icm_hi/gcm_hi*1000
let cm_offset_lo = $icm_lo/gcm_lo*1000
let gcm_hi_uas = gcm_hi*1e6
let gcm_lo_uas = gcm_lo*1e6
echo "gcm_hi_uas = $&gcm_hi_uas"
echo "gcm_lo_uas = $&gcm_lo_uas"
echo "cm_offset_hi_mv = $&cm_offset_hi"
echo "cm_offset_lo_mv = $&cm_offset_lo"
alter vhip dc=0.9
alter vhin dc=0.9
alter vlop dc=0.9
alter vlon dc=0.9

ac lin 1 52k 52k
let gm_hi = i(vhip)
let gm_lo = i(vlop)
let gm_hi_uav = mag(gm_hi)*1e6
let gm_lo_nav = mag(gm_lo)*1e9
let gm_gf1_nav = mag(i(vfp))*1e9
let excess_hi = 180/pi*ph(gm_hi)
let excess_lo = 180/pi*ph(gm_lo)
let r1_hi = mag((v(xhi.sp)-v(xhi.sn))/gm_hi)
let r1_lo = mag((v(xlo.sp)-v(xlo.sn))/gm_lo)
let t_hi = $tail_hi*r1_hi/(2*$ut)
let t_lo = $tail_lo*r1_lo/(2*$ut)
let r1_hi_kohm = r1_hi/1000
let r1_lo_kohm = r1_lo/1000
let ratio = mag(gm_hi/gm_lo)
echo "gm_hi_uav = $&gm_hi_uav"
echo "gm_lo_nav = $&gm_lo_nav"
echo "gm_gf1_nav = $&gm_gf1_nav"
set gm_hi = "$&gm_hi_uav"
set gm_lo = "$&gm_lo_nav"
echo "gm_ratio_hi_lo = $&ratio"
echo "excess_phase_hi_deg = $&excess_hi"
echo "excess_phase_lo_deg = $&excess_lo"
echo "r1_hi_kohm = $&r1_hi_kohm"
echo "r1_lo_kohm = $&r1_lo_kohm"
echo "degeneration_t_hi = $&t_hi"
echo "degeneration_t_lo = $&t_lo"

* input capacitance of each input to ground that draws the same differential current
let cin_hi = imag(-i(vinp))/(pi*52e3)*1e15
let cin_lo = imag(-i(vinp_lo))/(pi*52e3)*1e15
echo "cin_hi_ff = $&cin_hi"
echo "cin_lo_ff = $&cin_lo"

* differential output resistance: inputs quiet, 1 V across the held outputs, below the
* output poles
alter vinp acmag=0
alter vinn acmag=0
alter vinp_lo acmag=0
alter vinn_lo acmag=0
alter vhip acmag=0.5
alter vhin acmag=0.5
alter vhin acphase=180
alter vlop acmag=0.5
alter vlon acmag=0.5
alter vlon acphase=180
ac lin 1 10 10
let rout_hi = -1/real((i(vhip)-i(vhin))/2)
let rout_lo = -1/real((i(vlop)-i(vlon))/2)
let rout_hi_gohm = rout_hi/1e9
let rout_lo_gohm = rout_lo/1e9
echo "rout_diff_hi_gohm = $&rout_hi_gohm"
echo "rout_diff_lo_gohm = $&rout_lo_gohm"

* output capacitance of each output to ground, at 52 kHz
ac lin 1 52k 52k
let cout_hi = imag(-(i(vhip)-i(vhin))/2)/(pi*52e3)*1e15
let cout_lo = imag(-(i(vlop)-i(vlon))/2)/(pi*52e3)*1e15
echo "cout_hi_ff = $&cout_hi"
echo "cout_lo_ff = $&cout_lo"

* Gm against input common mode, 5 mV below vcm: the string's gate drive follows the sources
alter vhip acmag=0
alter vhin acmag=0
alter vlop acmag=0
alter vlon acmag=0
alter vinp acmag=0.5
alter vinn acmag=0.5
alter vinn acphase=180
alter vinp_lo acmag=0.5
alter vinn_lo acmag=0.5
alter vinn_lo acphase=180
alter vinp dc=0.895
alter vinn dc=0.895
alter vinp_lo dc=0.895
alter vinn_lo dc=0.895
ac lin 1 52k 52k
let gm_cm_hi = (mag(i(vhip))*1e6/$gm_hi - 1)*100/(-5)
let gm_cm_lo = (mag(i(vlop))*1e9/$gm_lo - 1)*100/(-5)
echo "gm_cm_hi_pct_mv = $&gm_cm_hi"
echo "gm_cm_lo_pct_mv = $&gm_cm_lo"
.endc
