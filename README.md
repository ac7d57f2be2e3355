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

Every whole-circuit row below simulates the drawn bridge's extraction (capacitance, fingers merged) with its drawn wiring resistance on the kit's metal and via models, the other blocks as hand-written transistor netlists with junction areas and estimated wire loads, and the sequencer synthesized onto the kit's cells and simulated from their layout with its capacitance. The worst value over the corner's runs is shown. The rf, orthogonal and bridge_rf figures come from the fresh-clone CI runs of f31eed8 and f5b686f, whose circuits this commit keeps. The model's agreement comes from the rf runs of the CI run of f5b686f, the logic and flow rows from `signoff sim signoff/olesift.toml logic` and `flow` on this tree.

| row | limit | tt | ss_cold | ss_hot | ff_hot | bench, source and run |
|---|---|---|---|---|---|---|
| cw_rejection | >= 10 dB | see below | 12.44 | 10.92 | 12.68 | rf, extracted bridge, CI run of f31eed8 |
| insertion_loss | <= 4.5 dB | see below | 2.02 | 2.06 | 2.40 | rf, extracted bridge, CI run of f31eed8 |
| orthogonal_rejection | >= 10 dB | 12.69 | 12.53 | 10.97 | 12.50 | orthogonal, extracted bridge, CI run of f31eed8 |
| wake_up | <= 400 ns | see below | 115 | 115 | 87.3 | rf, extracted bridge, CI run of f31eed8 |
| power | <= 8 mW | 7.41 |  |  |  | orthogonal (code B), extracted bridge, CI run of f31eed8 |
| powerdown_current | <= 5 uA |  |  |  | 2.23 | powerdown, extracted bridge, hand run of b42cd9d |
| bridge cw_rejection | >= 10 dB | 12.53 |  | 10.46 | 12.49 | bridge_rf (signoff/bridge.toml), extracted bridge, CI run of f5b686f |
| model_agreement | <= 1.5 dB | see below | 0.82 | 0.14 | 0.86 | rf, the model (11.62, 11.06 and 13.54 dB) against the extracted bridge, CI run of f5b686f |
| logic_bench, logic_reset | 0 | 0, 0 |  |  |  | logic, RTL in Icarus |
| flow_setup_slack | >= 0 ns | -0.325 |  |  |  | flow, routed sequencer at ss_n40C_1v60, pending |
| flow_hold_slack, flow_violations | >= 0 ns, 0 | 0.227, 0 |  |  |  | flow, routed sequencer |

The typical corner's rf run, the test-mode row with its 24 samples and the buffer's stability on this circuit are in the CI run of f5b686f, which had not finished when this commit was made, so they are not shown here. A hand testmode run at ss_hot without mismatch read 2.92 mV at worst on the extraction, and in the CI run of f5b686f the rf run at ss_hot printed the model's agreement as 0.14 dB, as in the hand run. In the CI run of 511037e, before the bridge was drawn into the whole circuit, testmode read 5.54 mV at worst over its 24 samples against 15 mV, and testbuf's phase margin was 65.1 degrees at worst against 50. Power at tt rose from 6.21 mW on the schematic bridge to 7.41 mW on the extraction, mostly from the drawn wiring on the switch gates and phase lines, and power-down current at ff_hot from 0.64 to 2.23 uA, from the six flops of standard-threshold devices on the always-on supply.

The rows that stay open, with their reasons, are in signoff/pending: the flow's setup slack at its slow corner, and the parts of the model and the datasheet not built yet. The stretch CW rejection of 15 dB is not reached at any corner, and the stretch noise figure is estimated by the model only, at 1.29 dB at tt from `make model`.

## Use

Run the rf bench at the typical corner, which prints the insertion loss, CW rejection and wake time:

    make rf

Draw the bridge, write its wiring include and merge the fingers of its extraction (build/layout/), or draw the layout plot in doc/ (needs `$PYTHON_EXE` with the klayout module):

    make layout
    make layout-plot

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

Run the project's tests and then every sign-off configuration in signoff/, as CI does:

    make check

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, Yosys, Magic, Icarus Verilog, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, KLayout and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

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
| layout/ | bridge.py, which draws the bridge and writes its drawn wiring resistance, the finger merger of its extraction, and the layout plot |
| benches/ | the ngspice benches, the rf command bench and the RF measurement (rfmeasure.py), the logic and flow command benches |
| benches/blocks/ | block decks for clockgen and testbuf |
| benches/logic/ | the sequencer's self-checking Icarus testbench |
| sizing/ | device_tables.py and the gm/ID, switch and inverter tables it writes |
| signoff/ | the two sign-off configurations, their locked limits and the list of open items |
| doc/ | the datasheet, design notes, the design review table and the layout plot |
| tests/ | unit tests of the measurement and layout code, and the planted faults |

## CPU time

Simulated time and CPU of each bench at tt on the extracted bridge, from the fresh-clone CI runs of f31eed8 and f5b686f (`bash .ci/run`, `signoff run` on 8 workers, with other runs loading the machine), and of the command benches by hand.

| run | simulated time | CPU at tt |
|---|---|---|
| rf, with the model's block runs | 850 ns matched with two wakes, then 300 ns CW; the model about 60 s | over 3,000 s (over 63 minutes wall) |
| orthogonal | 400 ns code B, then 300 ns each of C and A | about 2,900 s (about 50 minutes wall) |
| testmode, one sample (the row runs 6 at each of 4 corners) | 2.925 µs at a 20 MHz clock | 331 s (hand run at ss_hot without mismatch) |
| powerdown | 430 ns and a DC point | not timed on the extraction (about 450 s on the schematic bridge) |
| stability | AC and DC points | 2 s |
| logic | 10.4 µs of RTL in Icarus | 2 s |
| flow | the stock flow and four timing views | 170 to 200 s on 2 cores |
| bridge_rf (signoff/bridge.toml, three corners) | 500 ns matched, then 300 ns CW | 693 s wall for the three |
| `make model` at tt | block runs and the state model | about 140 s |

The extraction made the whole-circuit runs about 1.5 times slower than on the schematic bridge (rf at tt 2,161 s before). The fresh-clone CI run of f31eed8 was stopped after 86 minutes, with bridge.toml passed and olesift.toml in its testmode samples, and the run of f5b686f had passed bridge.toml in 21 minutes and was in its rf and orthogonal runs when this commit was made. The whole CI run therefore takes about 100 minutes on this machine, well over the 30-minute aim and close to CI's 120 minutes; it misses the 12,500 core-second aim by about a factor of three. rf and orthogonal set `minutes` to 150 and 120, about twice their runs here. Cutting the run back means either a lighter extraction for the whole circuit (for example the couplings lumped to ground) or shorter RF runs, each of which must first be shown to move no figure by more than 0.05 dB.
