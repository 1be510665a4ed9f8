* MEISA-BAND tone from power-up at 52 kHz, tone_peak differential
.include $ROOT/benches/section.sp

* SUPPLY AND REFERENCE RAMP
vdd vdd 0 pwl(0 0 10u {vdd})
vref ref_supply 0 pwl(0 0 10u {vdd})
iiref ref_supply iref pwl(0 0 10u 1u)

* TONE
vinp inp_drv 0 sin(0.9 {tone_peak/2} 52k)
vinn inn_drv 0 sin(0.9 {-tone_peak/2} 52k)

.control
set num_threads=1
* steps of at most 200 ns, 96 a period: at tt the gain moved 0.011 dB and THD 0.09 dB from
* 100 ns steps in half the time. The figures are read over the last 10 periods, after 0.635 ms
* or ten ring-down times 2Q/w0; over the last 20 of a 1.02 ms run they were the same within
* 0.002 dB (Design failures, Trim cost).
tran 100n 0.828m 0 200n uic
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
linearize vin vout
wrdata tone.txt vin vout
.endc
.end
