* MEISA-BAND section fixture with the next section's gin on v1p and v1n
.include $ROOT/benches/section.sp

* FOLLOWING SECTION
* same codes and vcm, its own reference current, its outputs on their ADC load
iiref_next ref_supply iref_next 1u
xnext vdd 0 v1p v1n next_outp next_outn next_v1p next_v1n vcm iref_next str2 str1 str0 dac4 dac3 dac2
+ dac1 dac0 iref_sel pd buf_off meisa_band
cnextp next_outp 0 2p
cnextn next_outn 0 2p
