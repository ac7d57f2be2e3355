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

Every figure below comes from the schematic (hand-written transistor netlists with junction areas and estimated wire loads, the sequencer synthesized onto the kit's cells and simulated from their layout with its capacitance), run by `signoff sim signoff/olesift.toml BENCH --corner tt`. The whole-corner figures and the rows still open are printed by `signoff run signoff/olesift.toml` and listed in signoff/pending. The bridge is not drawn yet, so no figure comes from an extracted layout, and the model is not built yet, so none comes from the model.

RESULTS_TABLE

## Use

Run the rf bench at the typical corner, which prints the insertion loss, CW rejection and wake time:

    make rf

Run the project's tests and then every sign-off configuration in signoff/, as CI does:

    make check

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, Yosys, Magic and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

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
| circuits/ | one subcircuit per block, and olesift.spice, the top level with its estimated wire loads |
| rtl/ | sequencer.sv, its Yosys script and the writer of its SPICE netlist |
| benches/ | the ngspice benches, the rf command bench and the RF measurement (rfmeasure.py) |
| benches/blocks/ | hand-run block decks for clockgen and testbuf |
| sizing/ | device_tables.py and the gm/ID, switch and inverter tables it writes |
| signoff/ | the sign-off configuration, its locked limits and the list of open items |
| doc/ | design notes and the design review table |
| tests/ | unit tests of the measurement code and of the configuration |

## CPU time

CPU_TABLE
