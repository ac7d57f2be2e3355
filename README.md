# olesift

olesift is a shunt 4-path code-selective filter for the antenna port of a duty-cycled UHF direct-sequence receiver on SKY130. It carries a 108 Mchip/s Walsh-16 link on a 433.92 MHz carrier. A signal spread by the matched code passes, while a CW jammer at the carrier or a signal spread by an orthogonal code of the set is shorted to ground. It runs from 1.7 to 1.9 V over -40 to 85 °C with 1.8 V devices, covers fLO from 300 to 450 MHz with one chip lasting four LO cycles, and wakes from enable in about 100 ns.

Each of the four paths holds one floating 400 pF capacitor between plates a and b in a bridge of NMOS switches at 0 V DC. For each chip the code bit grounds one plate, and the path's 25% phase connects the RF node to the other plate, so the capacitor integrates the RF voltage multiplied by the code. A matched signal keeps charging it and raises the shunt impedance. CW or an orthogonal code leaves almost no charge over the 64-cycle code period, and the path then looks like its switch resistance.

```
            ckp ckn en                     code_sel test_en path_sel
               |   |                              |
          +----v---v----+  lo_clk, run   +--------v--------+
          |  clockgen   |--------------->|    sequencer    |----------+
          +------+------+                +--+-----------+--+          |
                 | ph1..ph4, run      code  |     sel1..4| buf_en     |
          +------v--------------------------v--+     +---v----+   +---v-----+
 rf ---+--|               bridge               |     |testmux |-->| testbuf |--> tout
       |  +--------+--------------------+------+     +---^----+   +---------+
    rfbias         | a1..a4, b1..b4     |                | a1..a4
                   +--------------------+----------------+
                              capbank (reset by run)
```

## Results

Every whole-circuit row below simulates the drawn bridge's extraction (capacitance, fingers merged) and the drawn capbank's extraction, each with its drawn wiring resistance on the kit's metal and via models, clockgen and the other analog blocks as hand-written transistor netlists with junction areas and estimated wire loads between the blocks, and the sequencer synthesized onto the kit's cells and simulated from their layout with its capacitance. clockgen is drawn too, but its drawing is judged only in its own configuration so far (see Open items). The worst value over the corner's runs is shown. Every figure comes from the fresh-clone CI run of 67ce847 (`bash .ci/run`, which ended SIGNOFF PASS on all four configurations), and the model figures are printed by the rf bench in the same run.

| row | limit | tt | ss_cold | ss_hot | ff_hot | bench and source |
|---|---|---|---|---|---|---|
| cw_rejection | >= 10 dB | 12.61 | 11.73 | 10.69 | 12.70 | rf, extracted bridge and capbank |
| insertion_loss | <= 4.5 dB | 2.24 | 1.80 | 1.98 | 2.50 | rf, extracted bridge and capbank |
| orthogonal_rejection | >= 10 dB | 12.54 | 11.75 | 10.75 | 12.47 | orthogonal, extracted bridge and capbank |
| code_timing | 0 cycles | 0 | 0 | 0 | 0 | orthogonal, extracted bridge and capbank |
| wake_up | <= 400 ns | 108.0 | 126.5 | 126.5 | 98.8 | rf, extracted bridge and capbank |
| power | <= 8 mW | 7.33 |  |  |  | orthogonal (code B), extracted bridge and capbank |
| powerdown_current | <= 5 uA |  |  |  | 2.43 | powerdown, extracted bridge and capbank |
| test_reading, 6 samples | <= 15 mV | 4.31 | 4.06 | 4.24 | 4.98 | testmode, extracted bridge and capbank, mismatch |
| buffer_stability | >= 50 deg | 69.5 | 73.0 | 73.8 | 65.1 | stability, testbuf |
| bridge cw_rejection | >= 10 dB | 12.55 |  | 10.48 | 12.51 | bridge_rf (signoff/bridge.toml), extracted bridge, ideal phases, capbank schematic |
| capbank cw_rejection | >= 10 dB | 12.39 |  | 10.27 | 12.39 | capbank_rf (signoff/capbank.toml), extracted capbank and bridge, ideal phases |
| clockgen cw_rejection | >= 10 dB | 12.88 |  | 10.37 | 12.99 | clockgen_rf (signoff/clockgen.toml), extracted clockgen and bridge, capbank schematic |
| model_agreement | <= 1.5 dB | 0.39 | 0.91 | 0.08 | 0.74 | rf, the model (13.00, 10.81, 10.60 and 13.44 dB) against the transistors |
| logic_bench, logic_reset | 0 | 0, 0 |  |  |  | logic, RTL in Icarus |
| flow_setup_slack | >= 0 ns | 0.073 |  |  |  | flow, routed sequencer at ss_n40C_1v60 |
| flow_hold_slack, flow_violations | >= 0 ns, 0 | 0.209, 0 |  |  |  | flow, routed sequencer |
| noise_figure (stretch) | <= 6 dB | 1.23 | 0.96 | 1.07 | 1.46 | rf, model estimate |

The stretch CW rejection of 15 dB is not reached at any corner. The noise figure is a model estimate from AC noise runs of a conducting path and of rfbias, since ngspice has no periodic noise analysis.

### The drawn core against its budget

The whole-circuit figures come from the same CI run, with clockgen's schematic. The gap, overlap and skew are read at the bridge's RF switch gates over the orthogonal bench's last code period, and the wake make margin is each path's first plate make before its first RF switch turn-on after the rf bench's second wake. The model's overlap cost is the CW rejection that removing every overlap above 0.5 V from the measured gate conductance gains. clockgen_rf's figures are those of the drawn clockgen, which the whole circuit does not use yet.

| figure | budget (tt, worst) | tt | ss_cold | ss_hot | ff_hot | run and source |
|---|---|---|---|---|---|---|
| gap of adjacent RF gates at VDD/2 (ps) | >= 20, >= 15 | 25.5 | 72.2 | 28.9 | 4.8 | orthogonal, whole circuit |
| overlap of adjacent RF gates above 0.5 V (ps) | <= 10, or a cost under 0.1 dB | 20.1 | -22.8 | 26.2 | 42.0 | orthogonal, whole circuit |
| cost of the overlap (dB) | < 0.1 | 0.0001 | 0.0000 | -0.0074 | 0.1014 | rf, the model from its block runs |
| skew between paths at the RF gates (ps) | <= 5, <= 10 | 9.9 | 14.5 | 9.7 | 6.4 | orthogonal, whole circuit |
| first plate make after a wake, before the RF switch (ps) | >= 0 | 2192 | 1817 | 1857 | 2319 | rf, second wake, whole circuit |
| plate make before the RF switch in steady state (ps) | >= 100 | 674 | 362 | 364 | 867 | orthogonal, whole circuit |
| CW rejection, whole circuit (dB) | >= 10.5 | 12.61 | 11.73 | 10.69 | 12.70 |
| rb's edge before path 3's ph4, and after the ph1 that path 4 keeps (ps) | above the path flop's 65 ps of setup (ss_cold, hand deck) | 951, 552 | 690, 740 | 723, 720 | 1113, 452 | orthogonal, whole circuit | rf, whole circuit |
| skew, drawn clockgen (ps) | <= 5, <= 10 | 4.2 |  | 6.0 | 2.9 | clockgen_rf |
| gap at VDD/2 and overlap above 0.5 V, drawn clockgen (ps) | >= 20 and <= 10, >= 15 and <= 10 | 42.4, 3.8 |  | 57.0, -2.9 | 9.8, 36.9 | clockgen_rf |
| first plate make after a wake, drawn clockgen (ps) | >= 0 | 1478 |  | 897 | 1891 | clockgen_rf, first wake |
| clockgen power, drawn clockgen (mW) | 0.8 | 1.84 |  | 1.62 | 2.10 | clockgen_rf |

capbank's drawn plates come to 0.088 Ω (a) and 0.112 Ω (b) at tt and 0.123 and 0.157 Ω at ss_hot (layout/capbank.py), against 0.15 and 0.2 Ω. Its reset loop's time constant is about 19 ns at tt and 28.5 ns at ss_hot with the drawn switch wiring, against 20 and 25 ns, so the datasheet gives the least sleep that resets a path within 1%. With clockgen's phase gates and output inverters at two thirds of their first sizes, the whole circuit's gap at VDD/2 is below its budget at ff_hot (4.8 ps), its skew is 9.9 ps at tt and 14.5 ps at ss_cold, and the model puts the overlap's cost at 0.101 dB at ff_hot, just over its 0.1 dB. The design notes give the cause of the skew, the unequal phase loads in the bridge (ph2 and ph3 clock the retime flop and the dummy load that stands for rb's former clock), which dummy loads on ph1 and ph4 would balance. rb's edges lead path 3's sample by at least 690 ps at 433.92 MHz and 628 ps at ss_cold and 450 MHz (a hand run), against about 65 ps of setup, since rb became a latch open during ph1 (design notes). The drawn clockgen meets its locked row, and its first wake and skew meet or come near their budgets in clockgen_rf, but its gap at ff_hot is 9.8 ps. Each of its clock-gate latches now has a receiver of its own, so its first LO cycle after a wake is regular at ss_cold too (block bench on its extraction, design notes). With the drawn clockgen in the whole circuit (hand runs of `signoff sim signoff/olesift.toml rf` and `orthogonal` on the tree of 8030409 with clockgen's layout key), CW and orthogonal rejection read 10.34 and 10.37 dB at ss_cold and miss at ss_hot, 9.77 and 9.79 dB against 10, with 56.2 ps of gap at the RF gates there and no code slip at either corner, and a run on the tree of 833aaca read 7.88 mW for the power row, so the whole circuit keeps clockgen's schematic (signoff/pending).

Power in place, by block, from the orthogonal bench (code B, last code period, a 0 V source in each block's supply):

| block | tt (mW) | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| clockgen (schematic) | 1.286 | 1.117 | 1.151 | 1.465 |
| sequencer | 0.222 | 0.194 | 0.198 | 0.257 |
| bridge | 5.817 | 4.940 | 5.128 | 6.920 |
| whole IP (the power row at tt) | 7.325 | 6.251 | 6.477 | 8.642 |

capbank, testmux and testbuf draw no measurable power while running. The figures at the other corners are bounded by no row.

## Use

Run the rf bench at the typical corner, which prints the insertion loss, CW rejection and wake time:

    make rf

Draw the bridge, capbank and clockgen, write the wiring includes of the bridge and capbank and merge the fingers of the bridge's extraction (build/layout/), or draw the layout plots in doc/ (need `$PYTHON_EXE` with the klayout module):

    make layout
    make layout-plot
    make capbank-plot
    make clockgen-plot

Run bridge_rf on the drawn bridge at tt with six fixed-seed mismatch samples, a run recorded in doc/design_notes.md rather than a CI row:

    make bridge-mismatch

Run the model at tt from its own block runs (it fails when a figure misses the specification's limit), the sequencer's Icarus testbench and reset test, or the stock OpenROAD flow for the sequencer:

    make model
    make logic
    make flow

Run the model's long records at tt (random data on code A, every pair of codes and the fLO sweep, in build/records/, failing past the specification's limits), draw its rejection against fLO into doc/ (needs matplotlib), or find the window of en against ckp at the four corners from short clockgen runs:

    make records
    make records-plot
    make wake-window

Draw the per-chip amplitude at rf through the two wakes and the CW run of the last `make rf`, or every test-mode reading of the last `make check` against its level (both need matplotlib):

    make rf-plot
    make testmode-plot

Run the project's tests and then every sign-off configuration in signoff/, as CI does. The whole circuit (signoff/olesift.toml) runs on six cores while the block configurations (bridge, capbank and clockgen) run one after another on three, and the whole circuit's report is printed last:

    make check

Run the capbank reset loop's block deck by hand at tt, which prints the time constant of one path through both reset switches and the time to reset it within 1%:

    cd benches/blocks && ngspice -b capbank_tb.sp

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, Yosys, Magic, Icarus Verilog, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, KLayout and the SKY130 PDK under `$PDK_ROOT`, and Python with numpy, pytest and gdstk, which `.ci/run` installs. The model needs numpy alone, so scipy and scikit-rf are not used, and the plot targets need matplotlib. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| rf | analog | antenna node, held at 0 V DC by rfbias |
| ckp, ckn | input | differential CMOS clock at 2fLO, from 20 MHz (test) to 900 MHz |
| en | input | high to run, low for power-down with every capacitor reset |
| code_sel[1:0] | input | 0 code A (row 2), 1 code B (row 5), 2 code C (row 7), 3 row 0 (plain 4-path filter) |
| test_en | input | holds the code at chip 0 (code bit 1) and turns on testmux and testbuf |
| path_sel[1:0] | input | path whose plate a is read in test mode |
| tout | analog output | test buffer output to a tester pin |

## Files

| folder | contents |
|---|---|
| circuits/ | one subcircuit per block, and olesift.spice, the top level with its estimated wire loads on the kit's metal resistor models |
| rtl/ | sequencer.sv, its Yosys script and the writer of its SPICE netlist |
| flow/ | the stock OpenROAD flow's design configuration, constraints and script for the sequencer |
| model/ | the state model of the four paths, its block runs and the code vectors |
| layout/ | draw.py, the drawing primitives that the layout scripts share; bridge.py, capbank.py and clockgen.py, which draw the blocks, the first two also writing their drawn wiring resistance; the finger merger of the bridge's extraction, and the layout plot |
| benches/ | the ngspice benches, the rf command bench and the RF measurement (rfmeasure.py), the logic and flow command benches |
| benches/blocks/ | block decks for clockgen, capbank's reset loop and testbuf |
| benches/logic/ | the sequencer's self-checking Icarus testbench |
| sizing/ | device_tables.py and the gm/ID, switch and inverter tables it writes |
| signoff/ | the sign-off configurations (the whole circuit, and the bridge, capbank and clockgen alone), their locked limits and the list of open items |
| doc/ | the datasheet, design notes, the design review table and the layout plot |
| tests/ | unit tests of the measurement and layout code, and the planted faults |

## CPU time

Simulated time and wall time of each bench in the fresh-clone CI run of 67ce847 on an 8-core machine, read from the spans of the run folders' files. `make signoff` runs the whole circuit with six runs at once beside the block configurations with three, one configuration after another, so that each run's wall time is close to its CPU time. No other simulation ran during it.

| run | simulated time | wall, each corner |
|---|---|---|
| rf, with the model's block runs | 850 ns matched with two wakes, then 300 ns CW | 968 to 1,036 s |
| orthogonal | 400 ns code B, then 300 ns each of C and A | 779 to 869 s |
| testmode, one sample (6 at each of 4 corners) | 2.925 µs at a 20 MHz clock | 55 to 129 s |
| powerdown, ff_hot only | 430 ns and a DC point | 302 s |
| stability | AC and DC points | 1 s |
| logic | 10.4 µs of RTL in Icarus | 1 s |
| flow | the stock flow and four timing views | 63 s on 2 cores |
| bridge_rf (signoff/bridge.toml) | 500 ns matched, then 300 ns CW | 216 to 244 s |
| capbank_rf (signoff/capbank.toml), and again in its fault | 500 ns matched, then 300 ns CW | 323 to 379 s, the fault 338 s in all |
| clockgen_rf (signoff/clockgen.toml) | 500 ns matched, then 300 ns CW | 480 to 524 s |
| signoff/olesift.toml, whole, on six cores | every row above and three faults | spec 1,743 s, faults 88 s |
| signoff/bridge.toml, on three cores | DRC, LVS, extraction, bridge_rf at three corners and its fault | checks 390 s |
| signoff/capbank.toml, on three cores | DRC, LVS, extraction of the bridge and capbank's 880 units, capbank_rf at three corners and its fault | checks 910 s |
| signoff/clockgen.toml, on three cores | DRC, LVS, extraction, clockgen_rf at three corners | checks 669 s |
| whole CI run | | 31.2 minutes, about 14,200 core-seconds (the sum of the run folders' spans and the DRC, LVS and extraction times) |

The fresh-clone CI run of 833aaca took 69.2 minutes and about 32,500 core-seconds, with each run about twice as long as in this one, that of 6de3b38 76.8 minutes, that of e48846c, whose first 20 to 25 minutes shared the machine with three hand runs, took 87.6 minutes and 36,540 core-seconds, and the run of 319d7f8, before the block configurations of capbank and clockgen, 68.4 minutes and 24,950 core-seconds. The block rows stay at 800 ns a corner with one extraction of each cell per configuration (design review R32), and no block run is longer than rf's. On 8 cores this run took 31 minutes of CI's 120, while the same work took 69 minutes in the run of 833aaca, so the speed of the machine varies by about two; at this run's rates the whole run is still over the architecture's 12,500 core-seconds. rf, orthogonal, bridge_rf, capbank_rf and clockgen_rf set `minutes` to at least twice their slowest runs in this CI run.
