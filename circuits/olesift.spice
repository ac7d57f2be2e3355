* olesift top level
.include clockgen.spice
.include bridge.spice
.include capbank.spice
.include rfbias.spice
.include testmux.spice
.include testbuf.spice
.include ../build/layout/bridge_wiring.spice
.include ../build/layout/capbank_wiring.spice
.include ../build/sequencer/sequencer.spice

.subckt olesift rf ckp ckn en code_sel0 code_sel1 test_en path_sel0 path_sel1 tout vdd vss
xclock ckp ckn en ph1 ph2 ph3 ph4 lo_clk run vdd_clock vss clockgen
xseq lo_clk_s run_s code_sel0 code_sel1 test_en path_sel0 path_sel1 code sel1 sel2 sel3 sel4 buf_en vdd_sequencer vss sequencer
xbridge rf_b ba1 ba2 ba3 ba4 bb1 bb2 bb3 bb4 ph1_b ph2_b ph3_b ph4_b code_b run_b vdd_bridge vss_b bridge
xcap pa1 pa2 pa3 pa4 pb1 pb2 pb3 pb4 run_c vdd_capbank vss capbank
xbias rf vss rfbias
xmux ca1 ca2 ca3 ca4 sel1 sel2 sel3 sel4 mux vdd_test vss testmux
xbuf mux tout buf_en vdd_test vss testbuf

* supply current of each block
vclock vdd vdd_clock 0
vsequencer vdd vdd_sequencer 0
vbridge vdd vdd_bridge 0
vcapbank vdd vdd_capbank 0
vtest vdd vdd_test 0

* rf trunk, ground return and plate wiring
xwire rf rf_b vss vss_b ba1 ba2 ba3 ba4 bb1 bb2 bb3 bb4 ca1 ca2 ca3 ca4 cb1 cb2 cb3 cb4 bridge_wiring

* capbank's drawn plates: entry vias, straps and spreading
xplates ca1 ca2 ca3 ca4 cb1 cb2 cb3 cb4 pa1 pa2 pa3 pa4 pb1 pb2 pb3 pb4 capbank_wiring

* phase lines, matched in length, 80 um of 0.5 um metal2
rph1 ph1 ph1_b sky130_fd_pr__res_generic_m2 w=0.5 l=80
rph2 ph2 ph2_b sky130_fd_pr__res_generic_m2 w=0.5 l=80
rph3 ph3 ph3_b sky130_fd_pr__res_generic_m2 w=0.5 l=80
rph4 ph4 ph4_b sky130_fd_pr__res_generic_m2 w=0.5 l=80
cph1 ph1_b vss 20f
cph2 ph2_b vss 20f
cph3 ph3_b vss 20f
cph4 ph4_b vss 20f

* logic wiring, 80 um of 0.5 um metal2
rlo lo_clk lo_clk_s sky130_fd_pr__res_generic_m2 w=0.5 l=80
clo lo_clk_s vss 10f
rcode code code_b sky130_fd_pr__res_generic_m2 w=0.5 l=80
ccode code_b vss 10f
rrun1 run run_b sky130_fd_pr__res_generic_m2 w=0.5 l=80
rrun2 run run_c sky130_fd_pr__res_generic_m2 w=0.5 l=80
rrun3 run run_s sky130_fd_pr__res_generic_m2 w=0.5 l=80
crun1 run_b vss 10f
crun2 run_c vss 10f
crun3 run_s vss 10f
.ends olesift
