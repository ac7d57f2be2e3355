* four-phase clock generator
.subckt clockgen ckp ckn en ph1 ph2 ph3 ph4 lo_clk run vdd vss

* enable inverter, drives the two synchronizer clears only
* three times minimum, so that the clears release ahead of the first rxp fall at ss_cold over their drawn line
xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* receivers for the synchronizer and wake latches
* they stop, with the clock-gate latches' own receivers, once enable_p is set (rx_stop), because every latch
* then holds or passes a settled value.
* ckp and ckn sit at the bottom of the stack, so a toggling pin moves no vdd charge in power-down.
* five times the first sizes: the drawn rxp and rxp_b lines carry 30 to 40 fF, and the first pulse
* after en, which the synchronizer must catch, lasts only a quarter ckp period. 5 um devices add 12 fF to each pin
xrxp_pa rxp_b ckp vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xrxp_pb rxp_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xrxp_pc rxp_b rx_stop vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xrxp_na rxp_b en rxp_s vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrxp_nb rxp_s rx_stop rxp_t vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrxp_nc rxp_t ckp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrxp_ip rxp rxp_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xrxp_in rxp rxp_b vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xrxn_pa rxn_b ckn vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xrxn_pb rxn_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xrxn_pc rxn_b rx_stop vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xrxn_na rxn_b en rxn_s vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrxn_nb rxn_s rx_stop rxn_t vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrxn_nc rxn_t ckn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrxn_ip rxn rxn_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xrxn_in rxn rxn_b vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98

* synchronizer stage 1
* the synchronizer, wake and clock-gate latches are three times their first sizes, so that each
* stage settles its drawn wiring (about 10 fF a node) within half a ckp period at ss_hot
* falling edge of rxp, d tied low, output high while cleared
* stage 1's master pmos stack (5 um) and its slave gate and output (2.52 um) are larger again, because
* the drawn stage took two tries to catch the first pulse at ss_cold
xs1_mtn vss rxp sync1_master vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs1_mtp vss rxp_b sync1_master vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs1_mop1 sync1_master_x sync1_master vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs1_mop2 sync1_master_out en_b sync1_master_x vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs1_mon1 sync1_master_out sync1_master vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs1_mon2 sync1_master_out en_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs1_mfp sync1_master_fb sync1_master_out vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs1_mfn sync1_master_fb sync1_master_out vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs1_mbn sync1_master_fb rxp_b sync1_master vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs1_mbp sync1_master_fb rxp sync1_master vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs1_stn sync1_master_out rxp_b sync1_slave vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xs1_stp sync1_master_out rxp sync1_slave vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xs1_sop1 sync1_out sync1_slave vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xs1_sop2 sync1_out en vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xs1_son1 sync1_out sync1_slave sync1_slave_x vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xs1_son2 sync1_slave_x en vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xs1_sfp sync1_slave_fb sync1_out vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs1_sfn sync1_slave_fb sync1_out vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs1_sbn sync1_slave_fb rxp sync1_slave vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs1_sbp sync1_slave_fb rxp_b sync1_slave vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* synchronizer stage 2, same cell with d from stage 1
xs2_mtn sync1_out rxp sync2_master vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs2_mtp sync1_out rxp_b sync2_master vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs2_mop1 sync2_master_x sync2_master vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xs2_mop2 sync2_master_out en_b sync2_master_x vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xs2_mon1 sync2_master_out sync2_master vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs2_mon2 sync2_master_out en_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs2_mfp sync2_master_fb sync2_master_out vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs2_mfn sync2_master_fb sync2_master_out vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs2_mbn sync2_master_fb rxp_b sync2_master vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs2_mbp sync2_master_fb rxp sync2_master vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs2_stn sync2_master_out rxp_b sync2_slave vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs2_stp sync2_master_out rxp sync2_slave vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs2_sop1 sync2_out sync2_slave vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xs2_sop2 sync2_out en vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xs2_son1 sync2_out sync2_slave sync2_slave_x vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xs2_son2 sync2_slave_x en vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xs2_sfp sync2_slave_fb sync2_out vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs2_sfn sync2_slave_fb sync2_out vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs2_sbn sync2_slave_fb rxp sync2_slave vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs2_sbp sync2_slave_fb rxp_b sync2_slave vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* run driver, its pmos four times and its nmos twice the first size for the drawn run_int line,
* which must reach the wake latch within half a ckp period at ss_cold
* the divider and clock gate take run_int, so their release timing never sees the load on the run pin
xrun_p run_int sync2_out vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrun_n run_int sync2_out vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* run pin buffer, 150 fF of sequencer resets, bridge, capbank and wiring
* three times its first size, so that run reaches the bridge's header well ahead of the first ph1
xrunb_p run_b run_int vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrunb_n run_b run_int vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xruno_p run run_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xruno_n run run_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wake delay, four latches that hold the clock gate two more ckp periods after run
* so that every path's driver rail and plate are made before its first rf switch turns on:
* at ss_hot a plate makes 2.5 ns after run reaches the bridge, and with one period the drawn
* clockgen's first rf switch turn-on came 0.3 ns ahead of it
xwa_tn run_int rxn_b wake_a_store vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwa_tp run_int rxn wake_a_store vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwa_ap wake_a_store_b wake_a_store vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwa_an wake_a_store_b wake_a_store vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwa_bp wake_a wake_a_store_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xwa_bn wake_a wake_a_store_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwa_fn wake_a rxn wake_a_store vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwa_fp wake_a rxn_b wake_a_store vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwb_tn wake_a rxp_b wake_b_store vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwb_tp wake_a rxp wake_b_store vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwb_ap wake_b_store_b wake_b_store vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwb_an wake_b_store_b wake_b_store vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwb_bp wake_b wake_b_store_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xwb_bn wake_b wake_b_store_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwb_fn wake_b rxp wake_b_store vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwb_fp wake_b rxp_b wake_b_store vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwc_tn wake_b rxn_b wake_c_store vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwc_tp wake_b rxn wake_c_store vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwc_ap wake_c_store_b wake_c_store vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwc_an wake_c_store_b wake_c_store vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwc_bp wake_c wake_c_store_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xwc_bn wake_c wake_c_store_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwc_fn wake_c rxn wake_c_store vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwc_fp wake_c rxn_b wake_c_store vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwd_tn wake_c rxp_b wake_d_store vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwd_tp wake_c rxp wake_d_store vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwd_ap wake_d_store_b wake_d_store vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwd_an wake_d_store_b wake_d_store vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwd_bp wake_d wake_d_store_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xwd_bn wake_d wake_d_store_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwd_fn wake_d rxp wake_d_store vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwd_fp wake_d rxp_b wake_d_store vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* clock-gate latches, each transparent while its own receiver's output is low and each latching the
* inverse of its data, so that one inverter sets its enable. An enable must be set in what is left of its
* clock's low half (0.58 ns) after the latch's delay: the shared receivers, which clock the synchronizer and
* the wake latches, switch 0.2 to 0.33 ns after their pin at ss_cold, and behind them the drawn latches with
* two inverters each set enable_n 0.1 ns after ckn rose and enable_p 0.24 ns after ckp rose

* clock-gate latch for ckn, transparent while rgn is low; hold margin is the latch delay against ckp-ckn skew
* the nmos passes wake's falling wake_d_store_b as soon as rgn_b rises
xgn_tn wake_d_store_b rgn_b gate_n_store vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xgn_tp wake_d_store_b rgn gate_n_store vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* enable_n drives the ckn gate and its crossing line, pmos at l 0.18 because it is off in power-down
xgn_bp enable_n gate_n_store vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgn_bn enable_n gate_n_store vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* keeper through an inverter that also drives the ckp gate latch's data, which must be a driven node:
* with gate_n_store there, opening the ckp gate latch shared its charge and held both nodes near 0.6 V.
* the keeper's pass gate is minimum size, so that the opening pass gate wins at once
xgn_ap gate_n_fb enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgn_an gate_n_fb enable_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgn_fn gate_n_fb rgn gate_n_store vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn_fp gate_n_fb rgn_b gate_n_store vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clock-gate latch for ckp, transparent while rgp is low, so ph2 follows ph1
* the nmos passes enable's falling gate_n_fb as soon as rgp_b rises
xgp_tn gate_n_fb rgp_b gate_p_store vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xgp_tp gate_n_fb rgp gate_p_store vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xgp_bp enable_p gate_p_store vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgp_bn enable_p gate_p_store vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* keeper, minimum size throughout: it drives nothing else, and the opening pass gate must win at once
xgp_ap gate_p_fb enable_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp_an gate_p_fb enable_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp_fn gate_p_fb rgp gate_p_store vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp_fp gate_p_fb rgp_b gate_p_store vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the stop of all four receivers, low once enable_p is set; off the timing path, so minimum size
xgp_sp rx_stop enable_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgp_sn rx_stop enable_p vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* receivers of the two clock-gate latches alone, for 6 um of gates each: the shared receivers' cell with the
* nmos stack and output at a third of their size, the pmos on the pin at its full 4.2 um because its rise
* opens the latch, the pin at the bottom of the stack, and an hvt output pmos, off in power-down
xrgn_pa rgn_b ckn vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xrgn_pb rgn_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrgn_pc rgn_b rx_stop vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrgn_na rgn_b en rgn_s vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xrgn_nb rgn_s rx_stop rgn_t vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xrgn_nc rgn_t ckn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xrgn_ip rgn rgn_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xrgn_in rgn rgn_b vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xrgp_pa rgp_b ckp vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xrgp_pb rgp_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrgp_pc rgp_b rx_stop vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrgp_na rgp_b en rgp_s vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xrgp_nb rgp_s rx_stop rgp_t vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xrgp_nc rgp_t ckp vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xrgp_ip rgp rgp_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xrgp_in rgp rgp_b vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38

* gated clocks
* these edges alone time the phases. the wide enable and tie-high devices put one stack in the path
* of each edge. 0.73 of the first sizes, since the phase gates they drive are two thirds of theirs
* inverter pmos at l 0.18 because it is off in power-down (45 nA/um at l 0.15, 2.3 nA/um at l 0.18, ff_hot)
xckn_pa clk_n_b ckn vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xckn_pb clk_n_b enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xckn_na clk_n_b ckn clk_n_s vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xckn_nb clk_n_s enable_n vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
xckn_ip clk_n clk_n_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.18 ad=0.957 as=0.957 pd=7.18 ps=7.18
xckn_in clk_n clk_n_b clk_n_t vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xckn_it clk_n_t vdd vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
xckp_pa clk_p_b ckp vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xckp_pb clk_p_b enable_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xckp_na clk_p_b ckp clk_p_s vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xckp_nb clk_p_s enable_p vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
xckp_ip clk_p clk_p_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.18 ad=0.957 as=0.957 pd=7.18 ps=7.18
xckp_in clk_p clk_p_b clk_p_t vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xckp_it clk_p_t vdd vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38

* divider latch i, transparent while clk_n is high, set while run is low
* 2.2 um nand settles the 4 um phase-gate input within a quarter period, hvt pmos where off in power-down
* 0.73 of the sizes that first drove the drawn lines, with the lighter phase gates
xli_tn q_b clk_n i_store vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xli_tp q_b clk_n_b i_store vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xli_pa i i_store vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xli_pb i run_int vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xli_na i i_store i_x vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xli_nb i_x run_int vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xli_ip i_b i vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xli_in i_b i vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
xli_fn i_b clk_n_b i_store vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xli_fp i_b clk_n i_store vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* divider latch q, transparent while clk_p is high, set while run is low
xlq_tn i clk_p q_store vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xlq_tp i clk_p_b q_store vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xlq_pa q q_store vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xlq_pb q run_int vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xlq_na q q_store q_x vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xlq_nb q_x run_int vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xlq_ip q_b q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xlq_in q_b q vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
xlq_fn q_b clk_p_b q_store vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xlq_fp q_b clk_p q_store vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* phase gates
* ph1 = clk_n.q, ph2 = clk_p.i, ph3 = clk_n.q_b, ph4 = clk_p.i_b
* two thirds of the first sizes (nand pmos 4.5 um, output pmos 12 um), which cuts about 0.15 mW of the
* drawn clockgen's power at tt, with the same ratios, so the block bench's dead gap stays near its old
* value (9.7 against 8.3 ps at tt); in place the gap at the rf gates fell (doc/design_notes.md)
* output nmos 2.7 um with its tie-high device at 8 um in 4 um fingers (2.7 um fingers meet a kit model
* bin whose mobility turns negative at ff and 85 C)
* data device 4 um, so that the clock device alone times each edge
xp1_pa ph1_b clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1_pb ph1_b q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_na ph1_b clk_n ph1_s vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xp1_nb ph1_s q vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1_ip ph1 ph1_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp1_in ph1 ph1_b ph1_t vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xp1_it ph1_t vdd vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp2_pa ph2_b clk_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2_pb ph2_b i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_na ph2_b clk_p ph2_s vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xp2_nb ph2_s i vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2_ip ph2 ph2_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp2_in ph2 ph2_b ph2_t vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xp2_it ph2_t vdd vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp3_pa ph3_b clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3_pb ph3_b q_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3_na ph3_b clk_n ph3_s vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xp3_nb ph3_s q_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3_ip ph3 ph3_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp3_in ph3 ph3_b ph3_t vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xp3_it ph3_t vdd vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp4_pa ph4_b clk_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp4_pb ph4_b i_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4_na ph4_b clk_p ph4_s vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xp4_nb ph4_s i_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4_ip ph4 ph4_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp4_in ph4 ph4_b ph4_t vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xp4_it ph4_t vdd vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* lo_clk
* set by ph3_b and cleared by ph1_b, so its rise copies the ph3 output stage
* 3 um pmos (l 0.18) and 1.35 um nmos, two thirds of the first sizes like the phase gates
* 1.5 um hold pmos and 3 um nmos bring the duty to 52%
* lh_pa at l 0.18, so that ph1_b carries exactly the gate load of the other phase nodes
xlo_pa lo_clk ph3_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlo_pb lo_clk lo_hold vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlo_na lo_clk ph3_b lo_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xlo_nb lo_x lo_hold vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlh_pa lo_hold ph1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlh_pb lo_hold lo_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlh_pc lo_hold run_int vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlh_na lo_hold ph1_b lo_hold_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlh_nb lo_hold_x lo_clk lo_hold_y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlh_nc lo_hold_y run_int vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phase-node dummies
* gate area equal to the lo_clk inputs on ph3_b (ph1_b's dummy adds to lo_hold's inputs)
xdm1_p vdd ph1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdm1_n vss ph1_b vss vss sky130_fd_pr__nfet_01v8 w=0.51 l=0.15 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
xdm2_p vdd ph2_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdm2_n vss ph2_b vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xdm4_p vdd ph4_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdm4_n vss ph4_b vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28

.ends clockgen
