olesift bridge_rf bench: bridge with capbank from ideal phases, matched code A then CW
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bridge.spice
.include ../circuits/capbank.spice
.include ../build/layout/bridge_wiring.spice

.param vdd=1.8
.param flo=433.92e6 tlo={1/flo} tchip={4*tlo}
.param vemf=63.25m
.param cw=0

* phases as the schematic clockgen gave them at tt before its phase gates were resized: 6.5 ps apart
* at vdd/2 (clockgen_tb), and the first ph1 1.89 ns after run reaches the bridge with three wake
* periods, plus the fourth period's 1.15 ns (3.04 ns, by that sum and not measured)
.param tedge=50p tgap=6.5p
.param trun=2n tph1={trun+3.04n} tph3={tph1+tlo/2}
* sequencer clock to code after lo_clk, and ph3 to the rf switch gates once the driver rail is up
* (235 ps in this bench on the schematic at tt)
.param tcq=0.4n ddrive=0.235n

* chip 0 starts with path 3's switch at the first ph3, and chip n's code leaves the sequencer
* two lo cycles ahead, on the ph3 of cycle 4n-2
.param tgrid={tph3+ddrive}
.param tlaunch={tph3+6*tlo+tcq}

* supply, run and phases from 50 ohm
vsupply vdd 0 {vdd}
vrun run_s 0 pwl(0 0 {trun-tedge/2} 0 {trun+tedge/2} {vdd})
rrun run_s run 50
vph1 ph1_s 0 pulse(0 {vdd} {tph1-tedge/2} {tedge} {tedge} {tlo/4-tgap-tedge} {tlo})
vph2 ph2_s 0 pulse(0 {vdd} {tph1+tlo/4-tedge/2} {tedge} {tedge} {tlo/4-tgap-tedge} {tlo})
vph3 ph3_s 0 pulse(0 {vdd} {tph1+tlo/2-tedge/2} {tedge} {tedge} {tlo/4-tgap-tedge} {tlo})
vph4 ph4_s 0 pulse(0 {vdd} {tph1+3*tlo/4-tedge/2} {tedge} {tedge} {tlo/4-tgap-tedge} {tlo})
rph1 ph1_s ph1 50
rph2 ph2_s ph2 50
rph3 ph3_s ph3 50
rph4 ph4_s ph4 50

* code a at the pin, 1 1 0 0 by chip, so chips 2 and 3 of every four are low
vcode code_s 0 pulse({vdd} 0 {tlaunch-tedge/2} {tedge} {tedge} {2*tchip-tedge} {4*tchip})
rcode code_s code 50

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

xbridge rf_b ba1 ba2 ba3 ba4 bb1 bb2 bb3 bb4 ph1 ph2 ph3 ph4 code run vdd vss_b bridge
xwire rf rf_b 0 vss_b ba1 ba2 ba3 ba4 bb1 bb2 bb3 bb4 ca1 ca2 ca3 ca4 cb1 cb2 cb3 cb4 bridge_wiring
xcap ca1 ca2 ca3 ca4 cb1 cb2 cb3 cb4 run vdd 0 capbank

* metal3 bottom plates of the mim arrays over substrate
cbot1 cb1 0 2.5p
cbot2 cb2 0 2.5p
cbot3 cb3 0 2.5p
cbot4 cb4 0 2.5p

.options klu
.meas tran p_flo param='flo'
.meas tran p_vdd param='vdd'
.meas tran p_trun param='trun'
.meas tran p_tgrid param='tgrid'

.control
set num_threads=1
save v(rf) v(rft) v(ph3) v(xbridge.xp3_ga) v(xbridge.xp3_gb)
+ v(xbridge.xp1_ga) v(xbridge.xp1_gb) v(xbridge.xp1_gpa) v(xbridge.xp1_gpb)
+ v(xbridge.xp2_ga) v(xbridge.xp2_gb) v(xbridge.xp2_gpa) v(xbridge.xp2_gpb)
+ v(xbridge.xp3_gpa) v(xbridge.xp3_gpb)
+ v(xbridge.xp4_ga) v(xbridge.xp4_gb) v(xbridge.xp4_gpa) v(xbridge.xp4_gpb)
tran 5p 500n 0 25p
wrdata bridge_rf_matched.txt v(rf) v(rft) v(ph3)
wrdata bridge_rf_gates.txt v(xbridge.xp1_ga) v(xbridge.xp1_gb) v(xbridge.xp1_gpa) v(xbridge.xp1_gpb)
+ v(xbridge.xp2_ga) v(xbridge.xp2_gb) v(xbridge.xp2_gpa) v(xbridge.xp2_gpb)
+ v(xbridge.xp3_ga) v(xbridge.xp3_gb) v(xbridge.xp3_gpa) v(xbridge.xp3_gpb)
+ v(xbridge.xp4_ga) v(xbridge.xp4_gb) v(xbridge.xp4_gpa) v(xbridge.xp4_gpb)
alterparam cw=1
reset
save v(rf) v(rft)
tran 5p 300n 0 25p
wrdata bridge_rf_cw.txt v(rf) v(rft)
.endc
.end
