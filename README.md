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

Every whole-circuit row below simulates the drawn bridge's extraction (capacitance, fingers merged) with its drawn wiring resistance on the kit's metal and via models, the other blocks as hand-written transistor netlists with junction areas and estimated wire loads, and the sequencer synthesized onto the kit's cells and simulated from their layout with its capacitance. The worst value over the corner's runs is shown. Every figure comes from the fresh-clone CI run of 319d7f8 (`bash .ci/run`, which ended SIGNOFF PASS on both configurations), and the model figures are printed by the rf bench in the same run.

| row | limit | tt | ss_cold | ss_hot | ff_hot | bench and source |
|---|---|---|---|---|---|---|
| cw_rejection | >= 10 dB | 12.74 | 12.45 | 10.92 | 12.68 | rf, extracted bridge |
| insertion_loss | <= 4.5 dB | 2.30 | 2.01 | 2.06 | 2.41 | rf, extracted bridge |
| orthogonal_rejection | >= 10 dB | 12.69 | 12.53 | 10.97 | 12.50 | orthogonal, extracted bridge |
| wake_up | <= 400 ns | 96.5 | 114.9 | 114.9 | 87.3 | rf, extracted bridge |
| power | <= 8 mW | 7.41 |  |  |  | orthogonal (code B), extracted bridge |
| powerdown_current | <= 5 uA |  |  |  | 2.23 | powerdown, extracted bridge |
| test_reading, 6 samples | <= 15 mV | 4.23 | 3.90 | 4.08 | 4.98 | testmode, extracted bridge, mismatch |
| buffer_stability | >= 50 deg | 69.5 | 73.0 | 73.8 | 65.1 | stability, testbuf |
| bridge cw_rejection | >= 10 dB | 12.53 |  | 10.46 | 12.49 | bridge_rf (signoff/bridge.toml), extracted bridge |
| model_agreement | <= 1.5 dB | 0.83 | 0.74 | 0.18 | 0.86 | rf, the model (13.57, 11.71, 11.10 and 13.54 dB) against the extracted bridge |
| logic_bench, logic_reset | 0 | 0, 0 |  |  |  | logic, RTL in Icarus |
| flow_setup_slack | >= 0 ns | 0.074 |  |  |  | flow, routed sequencer at ss_n40C_1v60 |
| flow_hold_slack, flow_violations | >= 0 ns, 0 | 0.209, 0 |  |  |  | flow, routed sequencer |
| noise_figure (stretch) | <= 6 dB | 1.30 | 1.00 | 1.10 | 1.42 | rf, model estimate |

The stretch CW rejection of 15 dB is not reached at any corner. The noise figure is a model estimate from AC noise runs of a conducting path and of rfbias, since ngspice has no periodic noise analysis. signoff/pending is empty: the model carries the charge that a plate switch injects at each swap (design review R23).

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

Simulated time and wall time of each bench in the fresh-clone CI run of 319d7f8 on an 8-core machine, where `signoff run` keeps 8 runs going at once, so that each run's wall time is close to its CPU time. The rf and orthogonal benches and testmode include about 3 minutes of kit-cell extraction that signoff makes once for each configuration.

| run | simulated time | wall at tt (range over corners) |
|---|---|---|
| rf, with the model's block runs (51 to 64 s) | 850 ns matched with two wakes, then 300 ns CW | 2,244 s (2,088 to 2,413) |
| orthogonal | 400 ns code B, then 300 ns each of C and A | 1,917 s (1,732 to 2,032) |
| testmode, one sample (6 at each of 4 corners) | 2.925 µs at a 20 MHz clock | 217 to 231 s (188 to 246) |
| powerdown, ff_hot only | 430 ns and a DC point | 577 s |
| stability | AC and DC points | 1 to 2 s |
| logic | 10.4 µs of RTL in Icarus | 1 s |
| flow | the stock flow and four timing views | 145 s on 2 cores |
| bridge_rf (signoff/bridge.toml) | 500 ns matched, then 300 ns CW | 642 s (582 to 673) |
| `make model` at tt, by hand | the block runs, which read the kit through its .lib section, and the state model | 137 s |
| signoff/bridge.toml, whole | DRC, LVS, extraction, bridge_rf at three corners and its fault | about 12 minutes |
| signoff/olesift.toml, whole | every row above and three faults | 53.8 minutes |
| whole CI run | | 68.4 minutes, 24,950 core-seconds |

The fresh-clone CI run of 079f0a0 took 57.0 minutes and 21,220 core-seconds for the same benches. The machine was slower on the day of the run of 319d7f8: bridge_rf and powerdown, whose decks did not change, ran about 30% and 17% longer.

The architecture's table counts core-seconds at the rates of the first CI run, and this machine runs the same decks about twice as slowly. The first circuit's rf deck (commit 921ae49) took 2,368 s here at tt, against 1,147 s in its own CI run, while the present rf deck took 2,013 s beside it under the same load. At the first run's rates the present circuit therefore costs about 975 core-seconds per rf corner (table 980), 791 per orthogonal corner (table 800) and 120 per testmode sample (table 120). Counted that way, with the rest of the run scaled by the rf ratio, the whole run of 079f0a0 comes to about 11,200 core-seconds and 28 minutes on 8 cores, inside the table's 12,500 core-seconds and 30 minutes, and the model's block runs to under 32 core-seconds of each rf run (limit 60). On this machine the run takes 57 to 68 minutes, so a 2-core machine of this speed would not finish inside CI's 120 minutes. doc/design_notes.md gives the pairs of runs and the solver settings that were tried and not taken, because they moved a figure by more than 0.05 dB. rf and orthogonal set `minutes` to 150 and 140, more than twice their slowest runs (67 and 69 minutes in hand runs with 10 to 20 others sharing the machine), and the other benches stay under signoff's 30 minutes by a factor of three or more.
