# olesift datasheet

olesift is a shunt 4-path code-selective filter for the antenna port of a duty-cycled UHF direct-sequence receiver on SKY130. It passes a BPSK signal spread by the selected Walsh-16 code at the carrier and shorts a CW jammer, or a signal spread by another code of the set, to ground. It runs from 1.7 to 1.9 V over -40 to 85 °C with 1.8 V devices and covers fLO from 300 to 450 MHz, with one chip lasting four LO cycles (108 Mchip/s at 433.92 MHz).

## Function

Each of the four paths holds one floating capacitor of about 400 pF between plates a and b, in a bridge of NMOS switches at 0 V DC. For each chip the code bit grounds one plate, and the path's 25% phase connects rf to the other plate. A code bit of 1 grounds plate b and connects rf to plate a, so the capacitor's polarity follows the code. A matched signal keeps charging every capacitor and raises the shunt impedance at fLO. CW or an orthogonal code integrates to almost nothing over the 64-cycle code period, and the paths then load rf with their switch resistance.

Near fLO an ideal shunt 4-path presents Zin = RSW + Rsh with Rsh = 8R / (π² − 8), where R is the parallel source and load resistance (Direct-Sequence Spread-Spectrum Techniques at the Antenna with CMOS SOI, Chapter 2.2 and Appendix A). With R = 25 Ω and the bridge's 2.7 Ω this gives 121 Ω and 1.6 dB of loss, and model/paths.py reproduces it within 0.05 dB (tests/test_model_paths.py).

| code_sel | code | Hadamard row | sign changes per period |
|---|---|---|---|
| 0 | A | 2 | 7 |
| 1 | B | 5 | 12 |
| 2 | C | 7 | 11 |
| 3 | none (plain 4-path filter) | 0 | 0 |

Row k at chip n is (-1)^popcount(k AND n), and the code pin is 1 for a +1 chip, so chip 0 reads 1 for every row.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| rf | analog | antenna node, held at 0 V DC by rfbias |
| ckp, ckn | input | differential CMOS clock at 2fLO, from 20 MHz (test) to 900 MHz |
| en | input | high to run, low for power-down with every capacitor reset |
| code_sel[1:0] | input | code, as in the table above |
| test_en | input | holds the code at chip 0 and turns on testmux and testbuf |
| path_sel[1:0] | input | path whose plate a is read at tout while test_en is high |
| tout | analog output | test buffer output to a tester pin |

## Operating conditions

| parameter | range |
|---|---|
| supply | 1.7 to 1.9 V |
| temperature | -40 to 85 °C |
| fLO | 300 to 450 MHz (ckp and ckn at 2fLO) |
| source and load at rf | 50 Ω each, the load with the receiver input model (1 pF, and 50 Ω behind 100 pF) |
| tester pin at tout | 2 pF of pad, then 30 pF in parallel with 1 MΩ |

## Performance

Rows at 433.92 MHz from 50 Ω with the receiver input model, on the extracted bridge (drawn wiring resistance on the kit's metal and via models) with every other block as transistors. Each figure is the worst of its corner's runs. Runs: rf and orthogonal from the fresh-clone CI run of f31eed8, bridge_rf and the model at ss_cold, ss_hot and ff_hot from the CI run of f5b686f, the model at tt from `make model`, and power-down from a hand run of b42cd9d.

| figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| CW rejection against code A (dB) | >= 10 | | 12.44 | 10.92 | 12.68 |
| insertion loss of code A (dB) | <= 4.5 | | 2.02 | 2.06 | 2.40 |
| rejection of code C through filter B (dB) | >= 10 | 12.69 | 12.53 | 10.97 | 12.50 |
| enable to within 1 dB of the settled matched amplitude (ns) | <= 400 | | 115 | 115 | 87.3 |
| power with code B (mW) | <= 8 | 7.41 | | | |
| power-down current (µA) | <= 5 | | | | 2.23 |
| CW rejection of the bridge alone, ideal phases (dB) | >= 10 | 12.53 | | 10.46 | 12.49 |
| model CW rejection (dB) | | 13.53 | 11.62 | 11.06 | 13.54 |

The typical corner's rf figures were not yet read when this revision was written. The model agrees with the transistors on CW rejection within 0.86 dB at the three other corners (limit 1.5 dB). The model's insertion loss is 0.6 to 1.0 dB below the transistors', since it carries neither the plates' parasitic capacitance nor the charge that a plate switch injects. At tt with six fixed-seed mismatch samples, bridge_rf reads 12.45 to 12.67 dB.

## Code timing

The sequencer launches the next chip's code from one flip-flop on the rise of lo_clk, which rises with ph3. In the bridge, retime flop ra takes it on the next rise of ph3 for paths 1 and 2, and rb on the rise of ph2 three quarters of a cycle after lo_clk for paths 3 and 4. The code flop of path i samples its retime flop on the rise of ph(i+1), right after phase i ends. The new chip starts on the rise of ph3 two LO cycles after the sequencer's edge, with paths 3 and 4 first and paths 1 and 2 in the next cycle. The sequencer's clock to code must therefore fit three quarters of an LO cycle less rb's setup (1.67 ns at 450 MHz).

Every bridge flop is forced to 1 while run is low, which is the sequencer's reset value of code.

## Wake-up

While en is low, ckp and ckn are blocked at the input receiver, run is low, every bridge switch is off with its gate held at vss, the driver header is off, capbank holds both plates of every path at vss, and testbuf is off. When en rises, run rises two clock periods later, the divider starts through a glitch-free clock gate, and the first ph1 comes a fixed number of ckp periods after the ckp edge that samples en. The sequencer leaves reset in the same step, and the capacitors charge with a time constant of about 48 ns. A sleep of at least 100 ns resets the capacitors fully.

The window of en against ckp in which the start of the code moves by one ckp period has not been measured yet, and neither has the cost of the half-LO-cycle lag that it then gives.

## Test mode

With test_en high the sequencer holds chip 0 (code 1 on every path, so rf reaches plate a), testmux connects plate a of the path selected by path_sel to testbuf, and testbuf drives tout. The code stays at chip 0 for every code_sel.

Tester procedure:

1. Apply vdd, hold en low, and drive ckp and ckn with a complementary 20 MHz clock (the LO then runs at 10 MHz and each phase lasts 25 ns).
2. Drive rf with 200 mV DC behind 50 Ω, and set test_en high and code_sel to any value.
3. Raise en. The first ph1 follows about 113 ns (2.25 clock periods) later.
4. Set path_sel to 0 and wait at least 900 ns, since the plates charge with a time constant near 100 ns.
5. Read tout as its average over one LO cycle (100 ns), because each plate ripples by about 12 mV with its own phase. The reading must lie within 15 mV of 200 mV.
6. Set path_sel to 1, 2 and 3 in turn, wait at least 175 ns after each change for testbuf to settle, and read tout the same way.

The testmode bench runs this procedure and then steps rf through 191, 197, 209 and 203 mV with the phases, so that each plate settles at its own level and a path_sel that reads another path's plate is caught. The bench's worst reading against its level is the test_reading row.

## Layout

The bridge is drawn by layout/bridge.py (`make layout`, plotted by `make layout-plot`). One path cell (its rf and plate switches, their drivers and keepers, and its code flop) is placed four times and mirrored about the rf trunk, so that every path sees the same wiring from rf, from its phase and to its plates. The four phase lines in the centre band are equal in length and layer, and the set inverter and both retime flops sit under them. The header and the 40 pF rail capacitor of each path sit beside its drivers. The flops are drawn from the kit's rules, so the bridge contains no kit cell. The drawn bridge has zero DRC errors in the kit's KLayout deck and in Magic, matches its schematic in LVS, and is extracted for capacitance with the fingers merged. Its drawn rf trunk, straps, vias, ground return and plate wiring come to 0.284 Ω and 0.306 Ω at typical, and are simulated as the kit's metal and via resistors.

![bridge layout](bridge_layout.png)

## Open items

signoff/pending lists what is not met or not built. At this revision it holds the model's noise figure, capacitor mismatch, injected charge, long records and fLO sweep, the setup slack of the routed sequencer at the flow's slow corner, and the parts of this datasheet that are not written yet.
