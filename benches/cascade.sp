* MEISA-BAND section fixture with the next section's gin on v1p and v1n
.include $ROOT/benches/section.sp

* NEXT SECTION CODE PINS
* its own code sources, so that it trims apart from the section before it
vnext_str2 next_str2_drv 0 {vdd*next_str2}
vnext_str1 next_str1_drv 0 {vdd*next_str1}
vnext_str0 next_str0_drv 0 {vdd*next_str0}
vnext_dac4 next_dac4_drv 0 {vdd*next_dac4}
vnext_dac3 next_dac3_drv 0 {vdd*next_dac3}
vnext_dac2 next_dac2_drv 0 {vdd*next_dac2}
vnext_dac1 next_dac1_drv 0 {vdd*next_dac1}
vnext_dac0 next_dac0_drv 0 {vdd*next_dac0}
rnext_str2 next_str2_drv next_str2 1k
rnext_str1 next_str1_drv next_str1 1k
rnext_str0 next_str0_drv next_str0 1k
rnext_dac4 next_dac4_drv next_dac4 1k
rnext_dac3 next_dac3_drv next_dac3 1k
rnext_dac2 next_dac2_drv next_dac2 1k
rnext_dac1 next_dac1_drv next_dac1 1k
rnext_dac0 next_dac0_drv next_dac0 1k
vnext_gain4 next_gain4_drv 0 {vdd*next_gain4}
vnext_gain3 next_gain3_drv 0 {vdd*next_gain3}
vnext_gain2 next_gain2_drv 0 {vdd*next_gain2}
vnext_gain1 next_gain1_drv 0 {vdd*next_gain1}
vnext_gain0 next_gain0_drv 0 {vdd*next_gain0}
rnext_gain4 next_gain4_drv next_gain4 1k
rnext_gain3 next_gain3_drv next_gain3 1k
rnext_gain2 next_gain2_drv next_gain2 1k
rnext_gain1 next_gain1_drv next_gain1 1k
rnext_gain0 next_gain0_drv next_gain0 1k

* NEXT SECTION
* same vcm, mode pins and supply, its own reference current, its outputs on their ADC load
iiref_next ref_supply iref_next 1u
xnext vdd 0 v1p v1n next_outp next_outn next_v1p next_v1n vcm iref_next next_str2 next_str1
+ next_str0 next_dac4 next_dac3 next_dac2 next_dac1 next_dac0 next_gain4 next_gain3 next_gain2
+ next_gain1 next_gain0 iref_sel pd buf_off meisa_band
cnextp next_outp 0 2p
cnextn next_outn 0 2p
