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

Every row below comes from the schematic: hand-written transistor netlists with junction areas, the estimated wire loads and the drawn bridge's wiring resistance on the kit's metal and via models, and the sequencer synthesized onto the kit's cells and simulated from their layout with its capacitance. The worst value over the corner's runs is shown. rf and orthogonal come from `signoff sim signoff/olesift.toml BENCH -j 4` at the four corners on commit 145a396, whose circuits this commit keeps, and the other rows from the fresh-clone CI run of 511037e, whose bridge used the kit's flops. The bridge is drawn, but the whole circuit does not simulate its extraction yet (signoff/pending, bridge-layout), and the model is not built, so no row comes from an extracted layout or from the model.

| row | limit | tt | ss_cold | ss_hot | ff_hot | bench and run |
|---|---|---|---|---|---|---|
| cw_rejection | >= 10 dB | 13.2 | 13.2 | 11.3 | 13 | rf, hand run of the final circuit |
| insertion_loss | <= 4.5 dB | 2.03 | 1.93 | 1.79 | 2.07 | rf, hand run of the final circuit |
| orthogonal_rejection | >= 10 dB | 13 | 13.1 | 11.2 | 12.7 | orthogonal, hand run of the final circuit |
| wake_up | <= 400 ns | 96.5 | 115 | 115 | 96.5 | rf, hand run of the final circuit |
| power | <= 8 mW | 6.21 |  |  |  | orthogonal, hand run of the final circuit |
| powerdown_current | <= 5 uA |  |  |  | 0.639 | powerdown, CI run of 511037e (kit flops in the bridge) |
| test_reading | <= 15 mV | 4.88 | 4.61 | 4.76 | 5.54 | testmode (6 samples), CI run of 511037e (kit flops in the bridge) |
| buffer_stability | >= 50 deg | 69.5 | 73 | 73.8 | 65.1 | stability, CI run of 511037e |

The rows that stay open, with their reasons, are in signoff/pending: the model's agreement, the logic bench and reset test, the flow's slack and violations, and the drawn bridge in the whole circuit. The stretch CW rejection of 15 dB is not reached at any corner.

The drawn bridge alone (bridge_rf on its extraction with the kit flops, layout/bridge.toml, in the CI run of 511037e) read 11.67 dB of CW rejection at tt, 9.06 dB at ss_hot and 11.61 dB at ff_hot against 10 dB, with 2.77, 3.05 and 2.84 dB of loss. doc/design_notes.md gives the cause (the retime flop's drawn r line) and the crossed-corner runs.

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

Simulated time and CPU of each bench at tt, each from `/usr/bin/time signoff sim signoff/olesift.toml BENCH --corner tt` (or `signoff/bridge.toml` for bridge_rf) while other runs kept the 8-core machine loaded, and of the whole CI run (`bash .ci/run` in a fresh clone, `signoff run` on 8 workers).

| run | simulated time | CPU at tt |
|---|---|---|
| rf | 850 ns matched with two wakes, then 300 ns CW | 2,161 s (schematic bridge) |
| orthogonal | 400 ns code B, then 300 ns each of C and A | 2,032 s (drawn bridge's extraction) |
| testmode, one sample (the row runs 6 at each of 4 corners) | 2.925 µs at a 20 MHz clock | 200 to 230 s |
| powerdown | 430 ns and a DC point | about 450 s |
| stability | AC and DC points | 2 s |
| bridge_rf (layout/bridge.toml, by hand) | 500 ns matched, then 300 ns CW | 605 s (extraction) |
| whole CI run of 511037e (bridge.toml and olesift.toml) | every bench at its corners, 24 testmode samples | 25,166 s CPU, 65 min wall |

This machine ran a whole-circuit transient at about 1.9 core-seconds per simulated ns under full load, against 1.0 on the machine of the first CI run. At the first run's rates the benches of signoff/olesift.toml come to about 13,000 core-seconds (rf 4,600, orthogonal 4,000, testmode 2,900, powerdown 840, the rest about 700), which misses the 12,500 core-second aim by about 4%, because the 50 ps step limit that the plan counted on moved the figures by more than 0.05 dB and saved at most 5% (doc/design_notes.md). rf and orthogonal set `minutes` to 90 and 80, about twice their slowest runs here (42 and 35 minutes). The CI run here took 65 minutes, over the 30-minute aim and inside CI's 120 minutes.
