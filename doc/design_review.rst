Design review
=============

The architecture was reviewed before design work by reviewers who had only the specification and the plan. Each finding below came with a failing case worked by hand or with an idealized model. The plan was fixed as stated, no limit was eased, and every serious finding is covered by a test or a bench run in this project. Rows R14 and R15 came from a second reading of the plan and were checked the same way. Rows R16 to R23 came from the review of the first whole circuit, which read its netlists and the runs of a fresh-clone CI. Rows R25 to R37 came from the review of the specification built, whose findings were checked against runs of the landed project or worked with the kit's figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The code pin was parity(row AND chip), which is 0 at chip 0, so in test mode every plate a was grounded and read 0 mV against 200 mV.
     - serious
     - The code pin is 1 for a +1 chip in the RTL, the bridge and the model's vectors.
     - testmode bench (read_error_mv at every corner and sample); the logic bench checks that test_en gives code 1 for every code_sel, and the planted fault test_en_keeps_sign_b breaks it.
   * - R2
     - An en synchronizer on the raw clock draws about 45 uA at ff_hot, and one behind the en gate never sees en fall, so nothing is reset before the next wake.
     - serious
     - The receiver is gated by en, the synchronizer runs on the gated clock and is cleared asynchronously while en is low.
     - powerdown bench (runs first, then drops en with the clock running); rf bench, which wakes twice and measures the second wake.
   * - R3
     - Reset flop, xor and mux in the code path took 1.0 to 1.8 ns at the slow corner against 1.11 ns, so every chip started one LO cycle late.
     - serious
     - One code flip-flop, followed by one inverter, drives the code pin and the bridge retimes it one LO cycle later on ph3.
     - rf and orthogonal benches at ss_cold and ss_hot; flow_setup_slack with an output delay on code (rb's ph2 sample since R24), met with 0.073 ns at the flow's slow corner once the code flop became a reset flop.
   * - R4
     - Path 1's latch was transparent during the ph3 that clocked the retime flop, and the plate swaps had 0.5 ns at ss.
     - serious
     - One code flip-flop per path on the rise of ph(i+1), fed from the retime flop, so each swap has three quarters of a cycle.
     - orthogonal bench prints make_margin_ps and break_margin_ps (least time by which a plate make precedes the next rf switch turn-on and a break follows the last turn-off) at every corner.
   * - R5
     - The divider's reset release raced the ckp half period, so the LO grid moved by one ckp period between corners.
     - serious
     - The divider leaves reset while its clock is stopped, and a glitch-free latch gate starts the clock a full period later.
     - rf bench, which fails when the first ph1 after the wake is more than 50 ps off the stimulus grid.
   * - R6
     - The settled reference of the wake time was the last code period of a short run, so a slow circuit set its own reference.
     - serious
     - The matched run is long enough to settle, and it fails unless its last two code periods agree within 0.1 dB.
     - tests/test_rfmeasure.py, test_wake_fails_on_an_envelope_that_settles_too_slowly.
   * - R7
     - A raw band-power ratio counted the share of the BPSK spectrum outside the band, 0.5 to 0.7 dB.
     - serious for the figure
     - Each loss is taken against its own thru and a rejection is a difference of losses.
     - tests/test_rfmeasure.py (known CW and BPSK attenuations, worst picked in both orders).
   * - R8
     - The plan's own CPU count already reached 28 minutes before faults, powerdown and extraction.
     - serious
     - The model shares the rf run, CW and orthogonal runs are short, the bridge is extracted with merged fingers, faults aim at short benches.
     - README table of CPU time per bench and of the whole CI run.
   * - R9
     - With 0.3 ohm on each plate wire the worst corner reached 10.2 dB against the 10.5 dB budget.
     - budget
     - The whole series path is budgeted, 5.0 ohm at tt and 6.3 ohm at the worst corner.
     - rf bench at ss_hot with the plate wiring as estimated loads in circuits/olesift.spice.
   * - R10
     - The plate-switch power line contradicted the split, and crowbar current was missing.
     - budget
     - The power table was redone with a crowbar line.
     - power row at tt (orthogonal bench).
   * - R11
     - A long-channel pfet_01v8 input pair reaches a VT of about 1.18 V at -40 C and leaves the tail in triode at 0.2 V.
     - serious
     - A pfet_01v8_lvt pair with its well on the common source.
     - stability bench prints headroom_out_mv and headroom_tail_mv at every corner; test_reading with its mismatch samples.
   * - R12
     - The slow corners carry the high MIM value, which hides about 0.2 dB of rejection.
     - minor
     - The model records rejection at ss_hot with the low MIM value.
     - model_cw_rejection_low_mim_db from the rf bench at every corner and from make model (10.85 dB at ss_hot in the CI run of 85674ac).
   * - R13
     - With one level on rf every plate reads the same, so a swapped or stuck select passes.
     - serious
     - The bench also steps the rf level with the phases so each plate settles at its own level.
     - testmode bench (step levels 40 mV apart, read_error_mv takes both parts).
   * - R14
     - The bridge's own rf trunk, finger straps and ground return had no resistance in the budget, and a drawn bridge extracted for capacitance only counts them as 0 ohm. About 0.5 ohm costs 0.5 dB at ss_hot.
     - serious
     - circuits/olesift.spice carries the rf trunk and the bridge's ground return as resistors (0.1 ohm each) beside the plate wiring, inside the 6.3 ohm budget. When the bridge is drawn, these resistors are recomputed from the drawn metal and stay in the top netlist, since the extraction is for capacitance only.
     - rf bench at every corner; the extracted cw_rejection row once the bridge is drawn.
   * - R15
     - Power-down current read 200 to 300 ns after en falls still includes the charge held on the switched driver rail, so the header sees little voltage and its leakage reads low.
     - serious
     - The powerdown bench also takes a DC operating point with en low and the clocks static, and reports the larger of the two.
     - powerdown bench (idd_tran_ua, idd_dc_ua, idd_ua).
   * - R16
     - testbuf crossed over near 0.5 MHz and needed about 1.1 us per 50 mV at ss_hot, against read windows of 0.9 to 1.25 us, so the worst of the 24 test-mode readings was 14.2 mV against 15 mV.
     - serious
     - testbuf crosses over at 5 MHz or more into the tester pin with at least 60 degrees of phase margin, so that an 80 mV step settles within 1 mV in 250 ns at every corner.
     - stability bench at every corner (phase_margin_deg, crossover of each load); test_reading with its 24 runs; the planted testbuf fault.
   * - R17
     - testmode drove rf with no receiver model. With the receiver's 100 pF behind 50 ohm, each 25 ns phase starts from the previous phase's level, and levels 40 mV apart left errors of up to 13 mV.
     - serious
     - The receiver model sits on rf in testmode, the stepped levels are a few mV apart, each reading is judged against its own level, and the paths are told apart by the differences between readings.
     - testmode bench.
   * - R18
     - The first CI run took 29 to 35 minutes at about 1.0 core-second per ns of whole-circuit transient, and on a slower machine of the same kind every rf and orthogonal run passed the 30-minute run time-out.
     - serious
     - The budget is set in simulated time per bench, testmode is cut to 3 us, and every long bench sets signoff's minutes to at least twice its slowest run.
     - the README's CPU table, renewed at every landing.
   * - R19
     - With capacitance-only extraction and the metal resistors in the top netlist only, the bridge-alone row could not see the drawn resistance, and no wiring resistor followed the res corner or temperature.
     - serious
     - Every wiring resistor uses the kit's metal and via models. The layout script writes one include of the drawn trunk, straps, vias, ground return and plate wiring, used by both the top netlist and bridge_rf.
     - bridge_rf and rf at ss_hot; tests/test_layout.py checks the script's figure for a known strap.
   * - R20
     - The resistance budget left nothing for the drawn metal, since 4.4 ohm of switches and 0.6 ohm of plate wiring filled the 5.0 ohm path at tt.
     - minor
     - The budget lists the built switches, the plate wiring and a line of its own for the drawn trunk, straps, vias and ground return.
     - rf and bridge_rf at ss_hot.
   * - R21
     - The phase gap budget asked for at most 15 ps of gap and never an overlap, while the built RF gates leave 33 to 38 ps at VDD/2 and overlap by 3 to 6 ps above 0.5 V.
     - minor
     - The budget states the gap at VDD/2 and the overlap above the conduction threshold.
     - orthogonal bench (phase_gap_ps, phase_overlap_ps at every corner); the recorded mismatch run of bridge_rf.
   * - R22
     - The offset line used 8.3 mV um for the input pair, while the kit's lvt PMOS measures about 12.8 mV um.
     - minor
     - The budget cites the measured figure, and the pair stays at 43 um^2 per device.
     - test_reading with its 24 runs.
   * - R23
     - Each plate swap kicks both plates of a path by about 80 mV, and the unequal parasitics of the two plates turn part of it into a differential error.
     - minor
     - The model carries the injected charge per swap and its split between the plates.
     - the model's agreement at every corner (rf bench). The model's bridge run swaps every path's plates twice each way and measures the step in the path's voltage (0.68 to 0.85 mV, about 0.31 pC across the capacitor) and the plates' dip (-107 to -118 mV), and the model steps each path's voltage by it at every sign change. In hand runs of the model at the four corners the steps moved its CW rejection by less than 0.001 dB. Its insertion loss still reads about 0.6 to 1.0 dB below the transistors', since it does not carry the plates' parasitic capacitance.
   * - R24
     - The retime flop on ph3 left a quarter LO cycle to path 3's sample on ph4. The schematic's minimum flop needed 640 ps at ss_hot, and the kit's set flops rise 0.9 to 1.7 ns after their clock at ss_cold, so path 3 took the code a cycle late at the slow corners.
     - serious
     - Two retime flops: ra on ph3 for paths 1 and 2, rb on ph2 for paths 3 and 4, which gives path 3 half a cycle and the sequencer three quarters. Every flop is a drawn six-NAND set flop whose q and qb come from inverters sized for the r line.
     - bridge_rf on the extraction at tt, ss_hot and ff_hot (make and break margins), and rf and orthogonal at ss_cold and ss_hot with the bridge extracted.
   * - R25
     - In a whole-circuit run at tt with code A carrying data, every symbol after a data flip lost 5.36 to 5.44 dB and every repeated bit 2.30 to 2.41 dB, because each flip swings every capacitor from one polarity to the other with a time constant of about 48 ns in a 147 ns symbol. The datasheet's data figures came from the model alone.
     - serious
     - Data records on transistors at tt for length 16 and 64, beside the model's, and the 64-chip code as a mode.
     - not built yet: the modes and the transistor records come after the drawn core (signoff/pending lists them).
   * - R26
     - In an ideal study a dump of every capacitor in the first LO cycle of each symbol raised the loss from 1.60 to 3.84 dB and cut CW rejection from 16.2 to 11.4 dB at length 16, and lowered the rejection of an orthogonal code with its own data.
     - serious for the plan
     - The model runs every case with and without the dump, and the dump is built only where it gains.
     - not built yet: the model's dump study comes with the modes.
   * - R27
     - After a wake the first plate make came 217 to 309 ps after the path's first RF switch turn-on, since ph1 followed run by 0.74 ns while the driver rail and plate gates needed 1.1 to 1.5 ns.
     - serious
     - Four latches in clockgen hold the clock gate two more ckp periods after run, so the first ph1 follows run by about 3 ns (one period was not enough for the drawn clockgen at ss_hot).
     - rf (wake_make_margin_ps in the second wake at every corner) and bridge_rf. clockgen_rf prints the same figure for the drawn clockgen in its first wake.
   * - R28
     - Adjacent RF gates overlapped above 0.5 V by 19.5 to 26.6 ps in the whole circuit, against the plan's 10 ps, and no document said so.
     - budget
     - The README and the datasheet state the gap at VDD/2 and the overlap at every corner. The model removes the overlap from the measured gate conductance and prints what that gains.
     - orthogonal (phase_gap_ps, phase_overlap_ps) and rf (model_overlap_cost_db) at every corner.
   * - R29
     - The rf and ground routes from the core's edge to the bridge's centre add 0.125 to 0.176 ohm at tt even on full-width metal5, and about 8.9 dB of CW rejection is lost on a 14 um trunk at ss_hot.
     - serious
     - The IP's rf and vss pins sit on top metal over the bridge's centre, and the remaining routes are drawn into the core's wiring include.
     - not built yet: the core assembly (signoff/pending lists it).
   * - R30
     - Capacitance-only extraction passes a capbank drawn with 4 via3 cuts at a plate entry (0.85 ohm at tt, about 2 dB of CW rejection at ss_hot), and even a correct drawing has 0.07 to 0.12 ohm of spreading in the metal3 plate.
     - serious
     - layout/capbank.py computes each plate's resistance on the kit's models into an include that capbank_rf, the whole circuit and the model use, with a test against a hand figure.
     - capbank_rf at tt, ss_hot and ff_hot, its test, and the planted fault capbank_plate_vias.
   * - R31
     - The bridge's phase lines run ph2, ph1, ph3, ph4 from the top, so a core script that brings clockgen's outputs in phase order crosses ph1 and ph2 while every block's LVS passes.
     - serious
     - The assembled core gets its own DRC, LVS and extraction, with a planted fault that crosses two drawn phase lines.
     - not built yet: the core assembly.
   * - R32
     - The new rows, a length-64 run, and capbank's extraction in two configurations came to about 16,500 core-seconds against the 12,500 line.
     - serious
     - Length-64 runs, data records and two-port checks on transistors are make targets. Each block-level row simulates at most 800 ns a corner, with one extraction of each cell per configuration.
     - the README's CPU table.
   * - R33
     - A six-bit row parity does not fit one LO cycle at 450 MHz at the flow's slow corner (about 2.3 ns against 2.22 ns).
     - budget
     - The next chip's sign is built in registered stages over the chip's four LO cycles.
     - not built yet: the index pins come with the modes.
   * - R34
     - The capbank reset loop, both reset switches in series with 400 pF, gave 24 ns at tt and 33 ns at ss_hot, so a 100 ns sleep left 4.8% of the voltage at ss_hot.
     - minor
     - The reset switches are 40 um each. With signoff's corner models the loop gives 16.5 ns at tt and 25.0 ns at ss_hot on the schematic and 18.0 and 27.0 ns on capbank's extraction, about 19 and 28.5 ns with the drawn switch wiring, and the datasheet gives the least sleep that resets a path within 1% (88 ns at tt, 131 ns at ss_hot).
     - benches/blocks/capbank_tb.sp (tau_ns, reset_1pct_ns), hand runs on the extraction, and the rf bench's two wakes.
   * - R35
     - A one-port Touchstone file holds only at its own terminations: taken at 25 ohm it predicts 3.0 dB of in-band loss where the filter gives 1.7 dB.
     - minor
     - A two-port between the stated source and the receiver model, with its terminations named.
     - not built yet: the two-port comes with the modes.
   * - R36
     - A CW at fLO plus or minus 27.12 MHz carries code A's own spectral line and is barely rejected, and an orthogonal code 3 chips late is rejected by about 11 dB instead of 15.
     - minor
     - The datasheet gives CW rejection against offset and orthogonal rejection against chip offset from the model.
     - not built yet: the curves come with the modes.
   * - R37
     - In place in the whole circuit at tt clockgen draws 1.38 mW, the sequencer 0.22 mW and the bridge 5.80 mW, while the datasheet's split came from block runs (0.77 and 0.10 mW).
     - budget
     - The orthogonal bench measures each block's power in place through a 0 V source in its supply, and the datasheet's split uses it. The 0.8 mW line cannot be met by clockgen's sizing, since about 0.6 mW of it charges the bridge's phase inputs and wiring, and the drawn clockgen draws more (signoff/pending).
     - orthogonal (power_clockgen_mw, power_sequencer_mw, power_bridge_mw, power_capbank_mw, power_test_mw at every corner).
   * - R38
     - Path 3 sampled rb half an LO cycle after rb's ph2 edge; rb rose 185 ps before ph4 at ss_cold.
     - minor
     - rb is a latch open during ph1.
     - orthogonal (code_timing, code_setup_ps).
