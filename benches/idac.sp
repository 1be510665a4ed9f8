idac testbench

* SUPPLIES
vdd vdd 0 {vdd}
vdac vdd_dac 0 {vdd}
vcm_src vcm_in 0 0.9
rcm vcm_in vcm 1k
iref vdd iref 1u

* CODE BITS
vbit4 d4_in 0 0
vbit3 d3_in 0 0
vbit2 d2_in 0 0
vbit1 d1_in 0 0
vbit0 d0_in 0 0
rbit4 d4_in d4 1k
rbit3 d3_in d3 1k
rbit2 d2_in d2 1k
rbit1 d1_in d1 1k
rbit0 d0_in d0 1k

* BIAS AND DAC
xbias vdd 0 iref vcm i_vg i_vs vbn vbp vbuf iref_dac vg 0 0 bias
xdac vdd_dac 0 d4 d3 d2 d1 d0 iref_dac vbn vbp hi1_out hi2_out lo1_out lo2_out vg_out vs_out 0 idac

* LOADS
vmeter_hi1 hi1_out hi1 0
vmeter_hi2 hi2_out hi2 0
vmeter_lo1 lo1_out lo1 0
vmeter_lo2 lo2_out lo2 0
vmeter_vs vs_out i_vs 0
vmeter_vg vg_out i_vg 0
xload_hi1 hi1 hi1 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_hi2 hi2 hi2 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_lo1 lo1 lo1 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xload_lo2 lo2 lo2 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18

* One code step is about 1% of an output, which the default reltol would blur.
.options reltol=1e-6 abstol=1e-15

.control
set num_threads=1
op

* Results live in the constant plot, so that every op of the sweep can reach them.
setplot const
let supply = op1.v(vdd)
let swept_hi1 = vector(32)
let swept_hi2 = vector(32)
let swept_lo1 = vector(32)
let swept_lo2 = vector(32)
let swept_vs = vector(32)
let swept_vg = vector(32)
let swept_gate = vector(32)
let swept_idd = vector(32)
let vds_sink_n_min = supply
let vds_sink_p_min = supply

* CODE SWEEP
let code = 0
while code < 32
  let level = supply * (code - 2 * floor(code / 2))
  alter vbit0 dc = $&level
  let level = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter vbit1 dc = $&level
  let level = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter vbit2 dc = $&level
  let level = supply * (floor(code / 8) - 2 * floor(code / 16))
  alter vbit3 dc = $&level
  let level = supply * floor(code / 16)
  alter vbit4 dc = $&level
  op
  let swept_hi1[code] = i(vmeter_hi1)
  let swept_hi2[code] = i(vmeter_hi2)
  let swept_lo1[code] = i(vmeter_lo1)
  let swept_lo2[code] = i(vmeter_lo2)
  let swept_vs[code] = i(vmeter_vs)
  let swept_vg[code] = i(vmeter_vg)
  let swept_gate[code] = v(vg)
  let swept_idd[code] = -i(vdac)
  foreach node ref_mid base_mid bit4_mid bit3_mid bit2_mid bit1_mid bit0_mid
    if v(xdac.$node) < vds_sink_n_min
      let vds_sink_n_min = v(xdac.$node)
    end
  end
  foreach node sum_mid hi1_mid hi2_mid vs_mid lo1_mid lo2_mid
    if supply - v(xdac.$node) < vds_sink_p_min
      let vds_sink_p_min = supply - v(xdac.$node)
    end
  end
  let code = code + 1
end

* LINEARITY OVER EVERY OUTPUT
let dnl_max = 0
let step_min = 1
foreach output swept_hi1 swept_hi2 swept_lo1 swept_lo2 swept_vs swept_vg
  let current = $output
  let step = current[1,31] - current[0,30]
  let relative = step / mean(step)
  let dnl = vecmax(abs(relative - 1))
  if dnl > dnl_max
    let dnl_max = dnl
  end
  if vecmin(relative) < step_min
    let step_min = vecmin(relative)
  end
end
let monotonic = 0
if step_min > 0
  let monotonic = 1
end

* FIGURES
let ib_hi_min_ua = swept_hi1[0] * 1e6
let ib_hi_max_ua = swept_hi1[31] * 1e6
let ib_hi1_ua = swept_hi1[16] * 1e6
let ib_hi2_ua = swept_hi2[16] * 1e6
let ib_lo1_ua = swept_lo1[16] * 1e6
let ib_lo2_ua = swept_lo2[16] * 1e6
let i_vs_ua = swept_vs[16] * 1e6
let i_vg_ua = swept_vg[16] * 1e6
let lo_hi_ratio = swept_lo1[16] / swept_hi1[16]
let idd_ua = swept_idd[31] * 1e6
let vg_min = vecmin(swept_gate)
let vg_max = vecmax(swept_gate)
echo "ib_hi_min_ua = $&ib_hi_min_ua"
echo "ib_hi_max_ua = $&ib_hi_max_ua"
echo "ib_hi1_ua = $&ib_hi1_ua"
echo "ib_hi2_ua = $&ib_hi2_ua"
echo "ib_lo1_ua = $&ib_lo1_ua"
echo "ib_lo2_ua = $&ib_lo2_ua"
echo "i_vs_ua = $&i_vs_ua"
echo "i_vg_ua = $&i_vg_ua"
echo "lo_hi_ratio = $&lo_hi_ratio"
echo "dnl_max = $&dnl_max"
echo "step_min = $&step_min"
echo "monotonic = $&monotonic"
echo "idd_ua = $&idd_ua"
echo "vg_min = $&vg_min"
echo "vg_max = $&vg_max"
echo "vds_sink_n_min = $&vds_sink_n_min"
echo "vds_sink_p_min = $&vds_sink_p_min"
.endc
.end
