olesift clockgen_rf bench: drawn clockgen driving the bridge with capbank, matched code A then CW
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/clockgen.spice
.include ../circuits/bridge.spice
.include ../circuits/capbank.spice
.include ../build/layout/bridge_wiring.spice

.param vdd=1.8
.param flo=433.92e6 tlo={1/flo} tck={tlo/2} tchip={4*tlo}
.param vemf=63.25m
.param cw=0

* en changes midway between ckp edges and is sampled on the next falling ckp edge; the first ph1
* follows that edge by 4 ckp periods (first_ph1_periods of benches/blocks/clockgen_tb.sp) and the
* clock-to-phase delay, 0.41 ns at tt in this bench
.param tedge=50p
.param wake_periods=4 dph1=0.41n
.param ten={4*tck+0.25*tck} tsample={ten+0.25*tck}
.param tph1={tsample+wake_periods*tck+dph1} tph3={tph1+tlo/2}

* sequencer clock to code after lo_clk, and ph3 to the rf switch gates (0.31 ns at tt in this bench)
.param tcq=0.4n ddrive=0.31n

* chip 0 starts with path 3's switch at the first ph3, and chip n's code leaves the sequencer
* two lo cycles ahead, on the ph3 of cycle 4n-2
.param tgrid={tph3+ddrive}
.param tlaunch={tph3+6*tlo+tcq}

* supply, with a 0 V source in clockgen's own
vsupply vdd 0 {vdd}
vclock vdd vdd_clock 0

* clock at 2flo, en and code from 50 ohm
vckp ckp_s 0 pulse(0 {vdd} 0 {tedge} {tedge} {tck/2-tedge} {tck})
vckn ckn_s 0 pulse({vdd} 0 0 {tedge} {tedge} {tck/2-tedge} {tck})
rckp ckp_s ckp 50
rckn ckn_s ckn 50
ven en_s 0 pwl(0 0 {ten-tedge/2} 0 {ten+tedge/2} {vdd})
ren en_s en 50

* code a at the pin, 1 1 0 0 by chip, so chips 2 and 3 of every four are low
vcode code_s 0 pulse({vdd} 0 {tlaunch-tedge/2} {tedge} {tedge} {2*tchip-tedge} {4*tchip})
rcode_s code_s code 50

* matched bpsk, the same pattern with 200 ps edges centred on the chip boundaries
vmod mod 0 pulse(1 -1 {tgrid+2*tchip-100p} 200p 200p {2*tchip-200p} {4*tchip})

* -20 dBm available from 50 ohm
bemf emf 0 v={vemf}*(v(mod)*(1-cw)+cw)*sin(2*pi*flo*(time-tgrid))
rsource emf rf 50
rsourcet emf rft 50

* receiver input model, on the filter and on the thru copy
crx rf 0 1p
crxs rf rxs 100p
rrx rxs 0 50
crxt rft 0 1p
crxst rft rxst 100p
rrxt rxst 0 50

xclock ckp ckn en ph1 ph2 ph3 ph4 lo_clk run vdd_clock 0 clockgen
xbridge rf_b ba1 ba2 ba3 ba4 bb1 bb2 bb3 bb4 ph1_b ph2_b ph3_b ph4_b code_b run_b vdd vss_b bridge
xwire rf rf_b 0 vss_b ba1 ba2 ba3 ba4 bb1 bb2 bb3 bb4 ca1 ca2 ca3 ca4 cb1 cb2 cb3 cb4 bridge_wiring
xcap ca1 ca2 ca3 ca4 cb1 cb2 cb3 cb4 run_c vdd 0 capbank

* estimated wiring between the blocks, as in circuits/olesift.spice
rph1 ph1 ph1_b sky130_fd_pr__res_generic_m2 w=0.5 l=80
rph2 ph2 ph2_b sky130_fd_pr__res_generic_m2 w=0.5 l=80
rph3 ph3 ph3_b sky130_fd_pr__res_generic_m2 w=0.5 l=80
rph4 ph4 ph4_b sky130_fd_pr__res_generic_m2 w=0.5 l=80
cph1 ph1_b 0 20f
cph2 ph2_b 0 20f
cph3 ph3_b 0 20f
cph4 ph4_b 0 20f
rlo lo_clk lo_clk_s sky130_fd_pr__res_generic_m2 w=0.5 l=80
clo lo_clk_s 0 10f
rcode code code_b sky130_fd_pr__res_generic_m2 w=0.5 l=80
ccode code_b 0 10f
rrun1 run run_b sky130_fd_pr__res_generic_m2 w=0.5 l=80
rrun2 run run_c sky130_fd_pr__res_generic_m2 w=0.5 l=80
rrun3 run run_s sky130_fd_pr__res_generic_m2 w=0.5 l=80
crun1 run_b 0 10f
crun2 run_c 0 10f
crun3 run_s 0 10f

* metal3 bottom plates of the mim arrays over substrate
cbot1 cb1 0 2.5p
cbot2 cb2 0 2.5p
cbot3 cb3 0 2.5p
cbot4 cb4 0 2.5p

* clockgen's supply charge, integrated by the simulator's own method
fclock 0 clock_charge vclock 1
cclock clock_charge 0 1n
rclock clock_charge 0 1e15

* the same pivot threshold as the whole-circuit benches: with klu's default the operating point at ff_hot
* needs source stepping, and one run stopped on a time step too small at 47.8 ns
.options klu pivrel=0.1
.ic v(clock_charge)=0
.meas tran p_flo param='flo'
.meas tran p_vdd param='vdd'
.meas tran p_ten param='ten'
.meas tran p_tgrid param='tgrid'
.meas tran p_wake_periods param='wake_periods'

.control
set num_threads=1
save v(rf) v(rft) v(ph1) v(ph2) v(ph3) v(ph4) v(run_b) v(clock_charge)
+ v(xbridge.xp1_ga) v(xbridge.xp1_gb) v(xbridge.xp1_gpa) v(xbridge.xp1_gpb)
+ v(xbridge.xp2_ga) v(xbridge.xp2_gb) v(xbridge.xp2_gpa) v(xbridge.xp2_gpb)
+ v(xbridge.xp3_ga) v(xbridge.xp3_gb) v(xbridge.xp3_gpa) v(xbridge.xp3_gpb)
+ v(xbridge.xp4_ga) v(xbridge.xp4_gb) v(xbridge.xp4_gpa) v(xbridge.xp4_gpb)
tran 5p 500n 0 25p
wrdata clockgen_rf_matched.txt v(rf) v(rft) v(ph1) v(ph2) v(ph3) v(ph4) v(run_b) v(clock_charge)
wrdata clockgen_rf_gates.txt v(xbridge.xp1_ga) v(xbridge.xp1_gb) v(xbridge.xp1_gpa) v(xbridge.xp1_gpb)
+ v(xbridge.xp2_ga) v(xbridge.xp2_gb) v(xbridge.xp2_gpa) v(xbridge.xp2_gpb)
+ v(xbridge.xp3_ga) v(xbridge.xp3_gb) v(xbridge.xp3_gpa) v(xbridge.xp3_gpb)
+ v(xbridge.xp4_ga) v(xbridge.xp4_gb) v(xbridge.xp4_gpa) v(xbridge.xp4_gpb)
alterparam cw=1
reset
save v(rf) v(rft)
tran 5p 300n 0 25p
wrdata clockgen_rf_cw.txt v(rf) v(rft)
.endc
.end
