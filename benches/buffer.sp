* MEISA-BAND output buffer: gain, current and THD at 52 kHz into the ADC load

vdd vdd 0 {vdd}
vref ref_supply 0 {vdd}
iiref ref_supply iref 1u
vvcm vcm 0 0.9

* BIAS AND DAC AT THE NOMINAL CODES
vdac4 d4 0 0
vdac3 d3 0 {vdd}
vdac2 d2 0 {vdd}
vdac1 d1 0 {vdd}
vdac0 d0 0 0
xbias vdd 0 iref vcm i_vg i_vs vbn vbp vbuf iref_dac vg 0 0 bias
xdac vdd 0 d4 d3 d2 d1 d0 iref_dac vbn vbp ib1 ib2 ib3 ib4 i_vg i_vs 0 idac
vib1 ib1 0 0.5
vib2 ib2 0 0.5
vib3 ib3 0 0.5
vib4 ib4 0 0.5

* FOLLOWERS FROM V1 AT VCM INTO THE ADC LOAD
vinp inp 0 dc 0.9 ac 0.5 sin(0.9 0.05 52k)
vinn inn 0 dc 0.9 ac 0.5 sin(0.9 -0.05 52k)
xbuf vdd 0 inp inn outp outn vbuf buffer
cadcp outp 0 2p
cadcn outn 0 2p

.control
set num_threads=1
alter vinn acphase=180
op
let ibuf_ua = @m.xbuf.xfolp.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let ibuf_n_ua = @m.xbuf.xfoln.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
if ibuf_n_ua > ibuf_ua
  let ibuf_ua = ibuf_n_ua
end
let shift = v(inp) - v(outp)
echo "buffer_current_ua = $&ibuf_ua"
echo "buffer_level_shift_v = $&shift"
ac lin 1 52k 52k
let gain = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
let gain_db = db(gain)
echo "buffer_gain = $&gain"
echo "buffer_gain_db = $&gain_db"
let cin = imag(-i(vinp))/(pi*52e3)*1e15
echo "buffer_cin_ff = $&cin"

* THD AT 100 MV PEAK DIFFERENTIAL
* ngspice's fourier reads the last period only. With 50 ns steps its floor on an RC of the
* same load is -137 dBc, and at ss, -40 C it agreed with meisa.measure.thd_dbc over five
* periods within 0.01 dB at 100 and 600 mV peak.
tran 20n 57.7u 0 50n
let vout = v(outp) - v(outn)
fourier 52k vout
let thd_dbc = 20*log10(thd11/100)
echo "buffer_thd_dbc = $&thd_dbc"
.endc
.end
