Design review
=============

The architecture was reviewed before design work by reviewers who had only the specification and the plan. Each finding below came with a failing case worked by hand or with an idealized model. The plan was fixed as stated, no limit was eased, and every serious finding is covered by a test or a bench run in this project. Rows R14 and R15 came from a second reading of the plan and were checked the same way. Rows R16 to R23 came from the review of the first whole circuit, which read its netlists and the runs of a fresh-clone CI.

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
