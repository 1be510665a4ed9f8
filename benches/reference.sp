* MEISA-BAND against its ideal-Gm section
.include $ROOT/benches/section.sp

vdd vdd 0 {vdd}
vref ref_supply 0 {vdd}
iiref ref_supply iref 1u
vinp inp_drv 0 dc 0.9 ac 0.5
vinn inn_drv 0 dc 0.9 ac -0.5

* IDEAL-GM SECTION
* the same FLF section with ideal transconductors, 10 pF and no parasitics, driven by the pin voltages
gin 0 r1 inp inn 0.327u
gf1 r1 0 r1 0 0.327u
gf2 r1 0 r2 0 3.27u
g2 0 r2 r1 0 3.27u
cr1 r1 0 10p
cr2 r2 0 10p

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
ac dec 400 35k 70k
let vin = v(inp)-v(inn)
let gain = mag((v(outp)-v(outn))/vin)
let ideal = mag(v(r1)/vin)
wrdata reference.txt gain ideal
.endc
.end
