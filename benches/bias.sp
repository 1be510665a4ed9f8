bias testbench

* SUPPLIES
vdd vdd 0 {vdd}
vcell vdd_cell 0 {vdd}
vcm_src vcm_in 0 0.9
rcm vcm_in vcm 1k

* REFERENCE AND IDAC STAND-INS
iref vdd iref 1u
ivs vdd i_vs 0.9u
ivg vdd i_vg 0.9u

* DEVICE UNDER TEST
x1 vdd_cell 0 iref vcm i_vg i_vs vbn vbp vbuf iref_dac vg 0 0 bias

* DAC REFERENCE LOAD
vdac iref_dac 0 0.5

* NMOS CASCODE LOAD
inload vdd ngate 1u
xndiode ngate ngate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink nsink ngate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncas vdd vbn nsink 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS CASCODE LOAD
ipload pgate 0 1u
xpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsource psource pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcas 0 vbp psource vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
op

* FIGURES
let idd_ua = -i(vcell) * 1e6
let vds_sink_n = v(nsink)
let vds_sink_p = v(vdd) - v(psource)
let vds_sink_n_dense = v(x1.vbn_foot)
let vds_sink_p_dense = v(vdd) - v(x1.vbp_head)
let ibuf_ua = @m.x1.xbuf_diode.msky130_fd_pr__nfet_01v8[id] * 1e6
let iref_dac_ua = i(vdac) * 1e6
let vs_rep = v(x1.vs_rep)
let vth_string = @m.x1.xstring1.msky130_fd_pr__nfet_01v8[vth]
let vg_overdrive = v(vg) - vs_rep - vth_string
echo "idd_ua = $&idd_ua"
echo "vbn = $&v(vbn)"
echo "vbp = $&v(vbp)"
echo "vds_sink_n = $&vds_sink_n"
echo "vds_sink_p = $&vds_sink_p"
echo "vds_sink_n_dense = $&vds_sink_n_dense"
echo "vds_sink_p_dense = $&vds_sink_p_dense"
echo "vbuf = $&v(vbuf)"
echo "ibuf_ua = $&ibuf_ua"
echo "iref_dac_ua = $&iref_dac_ua"
echo "vg = $&v(vg)"
echo "vs_rep = $&vs_rep"
echo "vth_string = $&vth_string"
echo "vg_overdrive = $&vg_overdrive"
.endc
.end
