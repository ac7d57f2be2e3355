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

Every whole-circuit row below simulates the drawn bridge's extraction (capacitance, fingers merged) and the drawn capbank's extraction, each with its drawn wiring resistance on the kit's metal and via models, clockgen and the other analog blocks as hand-written transistor netlists with junction areas and estimated wire loads between the blocks, and the sequencer synthesized onto the kit's cells and simulated from their layout with its capacitance. clockgen is drawn too, but its drawing is judged only in its own configuration so far (see Open items). The worst value over the corner's runs is shown. Every figure comes from the fresh-clone CI run of e48846c (`bash .ci/run`, which ended SIGNOFF PASS on all four configurations), and the model figures are printed by the rf bench in the same run.

| row | limit | tt | ss_cold | ss_hot | ff_hot | bench and source |
|---|---|---|---|---|---|---|
| cw_rejection | >= 10 dB | 12.65 | 12.37 | 10.75 | 12.57 | rf, extracted bridge and capbank |
| insertion_loss | <= 4.5 dB | 2.26 | 2.03 | 2.02 | 2.40 | rf, extracted bridge and capbank |
| orthogonal_rejection | >= 10 dB | 12.59 | 12.43 | 10.77 | 12.40 | orthogonal, extracted bridge and capbank |
| wake_up | <= 400 ns | 97.6 | 116.1 | 116.1 | 88.4 | rf, extracted bridge and capbank |
| power | <= 8 mW | 7.49 |  |  |  | orthogonal (code B), extracted bridge and capbank |
| powerdown_current | <= 5 uA |  |  |  | 2.25 | powerdown, extracted bridge and capbank |
| test_reading, 6 samples | <= 15 mV | 3.68 | 3.40 | 3.60 | 4.39 | testmode, extracted bridge and capbank, mismatch |
| buffer_stability | >= 50 deg | 69.5 | 73.0 | 73.8 | 65.1 | stability, testbuf |
| bridge cw_rejection | >= 10 dB | 12.55 |  | 10.47 | 12.50 | bridge_rf (signoff/bridge.toml), extracted bridge, ideal phases, capbank schematic |
| capbank cw_rejection | >= 10 dB | 12.39 |  | 10.26 | 12.38 | capbank_rf (signoff/capbank.toml), extracted capbank and bridge, ideal phases |
| clockgen cw_rejection | >= 10 dB | 12.20 |  | 10.43 | 12.55 | clockgen_rf (signoff/clockgen.toml), extracted clockgen and bridge, capbank schematic |
| model_agreement | <= 1.5 dB | 0.69 | 0.83 | 0.13 | 0.86 | rf, the model (13.33, 11.55, 10.88 and 13.43 dB) against the transistors |
| logic_bench, logic_reset | 0 | 0, 0 |  |  |  | logic, RTL in Icarus |
| flow_setup_slack | >= 0 ns | 0.073 |  |  |  | flow, routed sequencer at ss_n40C_1v60 |
| flow_hold_slack, flow_violations | >= 0 ns, 0 | 0.209, 0 |  |  |  | flow, routed sequencer |
| noise_figure (stretch) | <= 6 dB | 1.27 | 0.99 | 1.08 | 1.38 | rf, model estimate |

The stretch CW rejection of 15 dB is not reached at any corner. The noise figure is a model estimate from AC noise runs of a conducting path and of rfbias, since ngspice has no periodic noise analysis.

### The drawn core against its budget

The whole-circuit figures come from the same CI run, with clockgen's schematic. The gap, overlap and skew are read at the bridge's RF switch gates over the orthogonal bench's last code period, and the wake make margin is each path's first plate make before its first RF switch turn-on after the rf bench's second wake. The model's overlap cost is the CW rejection that removing every overlap above 0.5 V from the measured gate conductance gains. clockgen_rf's figures are those of the drawn clockgen, which the whole circuit does not use yet.

| figure | budget (tt, worst) | tt | ss_cold | ss_hot | ff_hot | run and source |
|---|---|---|---|---|---|---|
| gap of adjacent RF gates at VDD/2 (ps) | >= 20, >= 15 | 28.9 | 42.3 | 28.6 | 21.5 | orthogonal, whole circuit |
| overlap of adjacent RF gates above 0.5 V (ps) | <= 10, or a cost under 0.1 dB | 16.8 | 4.8 | 24.3 | 25.0 | orthogonal, whole circuit |
| cost of the overlap (dB) | < 0.1 | 0.0005 | 0.0000 | 0.0002 | 0.0186 | rf, the model from its block runs |
| skew between paths at the RF gates (ps) | <= 5, <= 10 | 7.5 | 12.5 | 9.2 | 5.3 | orthogonal, whole circuit |
| first plate make after a wake, before the RF switch (ps) | >= 0 | 969 | 613 | 660 | 1080 | rf, second wake, whole circuit |
| plate make before the RF switch in steady state (ps) | >= 100 | 686 | 344 | 359 | 877 | orthogonal, whole circuit |
| CW rejection, whole circuit (dB) | >= 10.5 | 12.65 | 12.37 | 10.75 | 12.57 | rf, whole circuit |
| skew, drawn clockgen (ps) | <= 5, <= 10 | 12.1 |  | 11.1 | 8.7 | clockgen_rf |
| overlap above 0.5 V, drawn clockgen (ps) | <= 10 | -7.6 |  | 0.0 | 21.7 | clockgen_rf |
| first plate make after a wake, drawn clockgen (ps) | >= 0 | 279 |  | -291 | 665 | clockgen_rf, first wake |
| clockgen power, drawn clockgen (mW) | 0.8 | 2.14 |  | 1.91 | 2.45 | clockgen_rf |

capbank's drawn plates come to 0.088 Ω (a) and 0.112 Ω (b) at tt and 0.123 and 0.157 Ω at ss_hot (layout/capbank.py), against 0.15 and 0.2 Ω. Its reset loop's time constant is about 19 ns at tt and 28.5 ns at ss_hot with the drawn switch wiring, against 20 and 25 ns, so the datasheet gives the least sleep that resets a path within 1%. The skew misses its budget at tt and ss_cold, and the design notes give what is known of its cause. The drawn clockgen meets its locked row, while its skew, its first wake and its power miss their budgets, and it stays out of the whole circuit until they are repaired.

Power in place, by block, from the orthogonal bench (code B, last code period, a 0 V source in each block's supply):

| block | tt (mW) | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| clockgen (schematic) | 1.469 | 1.282 | 1.324 | 1.680 |
| sequencer | 0.223 | 0.195 | 0.198 | 0.257 |
| bridge | 5.802 | 4.936 | 5.115 | 6.883 |
| whole IP (the power row at tt) | 7.494 | 6.413 | 6.638 | 8.820 |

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

Simulated time and wall time of each bench in the fresh-clone CI run of e48846c on an 8-core machine. `make signoff` runs the whole circuit with six runs at once beside the block configurations with three, one configuration after another, so that each run's wall time is close to its CPU time. Three hand runs of the rf bench at ss_cold, tt and ff_hot were still running during the first 20 to 25 minutes of that CI run, so its early runs (rf, orthogonal, bridge_rf) shared the machine with them, and no other simulation ran after that.

| run | simulated time | wall, each corner |
|---|---|---|
| rf, with the model's block runs | 850 ns matched with two wakes, then 300 ns CW | 2,527 to 2,807 s |
| orthogonal | 400 ns code B, then 300 ns each of C and A | 2,089 to 2,442 s |
| testmode, one sample (6 at each of 4 corners) | 2.925 µs at a 20 MHz clock | 261 to 309 s |
| powerdown, ff_hot only | 430 ns and a DC point | 766 s |
| stability | AC and DC points | 1 to 2 s |
| logic | 10.4 µs of RTL in Icarus | 1 s |
| flow | the stock flow and four timing views | 189 s on 2 cores |
| bridge_rf (signoff/bridge.toml) | 500 ns matched, then 300 ns CW | 810 to 875 s |
| capbank_rf (signoff/capbank.toml), and again in its fault | 500 ns matched, then 300 ns CW | 994 to 1,105 s, 953 to 1,075 s in the fault |
| clockgen_rf (signoff/clockgen.toml) | 500 ns matched, then 300 ns CW | 1,325 to 1,439 s |
| signoff/olesift.toml, whole, on six cores | every row above and three faults | 87 minutes (spec 4,902 s, faults 267 s) |
| signoff/bridge.toml, on three cores | DRC, LVS, extraction, bridge_rf at three corners and its fault | checks 1,206 s |
| signoff/capbank.toml, on three cores | DRC, LVS, extraction of the bridge and capbank's 880 units, capbank_rf at three corners and its fault | checks 2,675 s |
| signoff/clockgen.toml, on three cores | DRC, LVS, extraction, clockgen_rf at three corners | checks 1,764 s |
| whole CI run | | 87.6 minutes, 36,540 core-seconds |

The fresh-clone CI run of 319d7f8, before the block configurations of capbank and clockgen, took 68.4 minutes and 24,950 core-seconds. The run grew by about 11,600 core-seconds. The checks of capbank's and clockgen's configurations take about 4,400 s, and the whole-circuit runs are about 20% slower per run than in that CI run, partly from the shared start and partly from capbank's extraction. The block rows stay at 800 ns a corner with one extraction of each cell per configuration (design review R32), and no block run is longer than rf's. On 8 cores the run fits CI's 120 minutes with about 30 minutes to spare, but a 2-core machine of this speed would not finish. At the first CI run's rates (this machine is about twice as slow, see doc/design_notes.md) the whole run comes to about 17,400 core-seconds, over the architecture's 12,500. rf, orthogonal, bridge_rf, capbank_rf and clockgen_rf set `minutes` to at least twice their slowest runs in this CI run (capbank_rf and clockgen_rf were raised to 40 and 50 minutes after it).
