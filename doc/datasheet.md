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

Rows at 433.92 MHz from 50 Ω with the receiver input model, on the extracted bridge and capbank (drawn wiring resistance on the kit's metal and via models) with clockgen and every other block as transistors. Each figure is the worst of its corner's runs, all from the fresh-clone CI run of 67ce847. The model rows come from the model that the rf bench runs at each corner from its own block runs.

| figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| CW rejection against code A (dB) | >= 10 | 12.61 | 11.73 | 10.69 | 12.70 |
| insertion loss of code A (dB) | <= 4.5 | 2.24 | 1.80 | 1.98 | 2.50 |
| rejection of code C through filter B (dB) | >= 10 | 12.54 | 11.75 | 10.75 | 12.47 |
| carrier cycles in which a path serves the wrong plate, filter B (cycles) | 0 | 0 | 0 | 0 | 0 |
| enable to within 1 dB of the settled matched amplitude (ns) | <= 400 | 108.0 | 126.5 | 126.5 | 98.8 |
| power with code B (mW) | <= 8 | 7.33 | | | |
| power with code B, bounded by no row (mW) | | | 6.25 | 6.48 | 8.64 |
| power-down current (µA) | <= 5 | | | | 2.43 |
| test-mode reading against its level, 6 mismatch samples (mV) | <= 15 | 4.31 | 4.06 | 4.24 | 4.98 |
| testbuf phase margin into the tester pin (degrees) | >= 50 | 69.5 | 73.0 | 73.8 | 65.1 |
| CW rejection of the bridge alone, ideal phases (dB) | >= 10 | 12.55 | | 10.48 | 12.51 |
| CW rejection with the drawn capbank alone, ideal phases (dB) | >= 10 | 12.39 | | 10.27 | 12.39 |
| CW rejection with the drawn clockgen alone (dB) | >= 10 | 12.88 | | 10.37 | 12.99 |
| model CW rejection (dB) | | 13.00 | 10.81 | 10.60 | 13.44 |
| model against transistors on CW rejection (dB) | <= 1.5 | 0.39 | 0.91 | 0.08 | 0.74 |
| model CW rejection with the low MIM value (dB) | | 12.80 | 10.64 | 10.44 | 13.44 |
| model noise figure, estimate (dB) | <= 6 (stretch) | 1.23 | 0.96 | 1.07 | 1.46 |

Adjacent RF gates are 25.5, 72.2, 28.9 and 4.8 ps apart at VDD/2 at tt, ss_cold, ss_hot and ff_hot, against a budget of 20 ps at tt and 15 ps elsewhere, so the budget is missed at ff_hot, and overlap above 0.5 V, where the RF switch starts to conduct, by 20.1, -22.8, 26.2 and 42.0 ps against the 10 ps budget. Removing the overlap from the model's measured gate conductance moves its CW rejection by at most 0.101 dB (ff_hot), since a switch with 0.5 to 1 V on its gate conducts little; at ff_hot that is just over the 0.1 dB that calls for a repair, and the repair is not made yet. The skew between paths at the RF gates is 9.9 ps at tt against 5 ps, and 14.5, 9.7 and 6.4 ps at the other corners against 10 ps. Both moved the wrong way when clockgen's phase gates were cut to two thirds for power (the design notes give the cause and the next step). After a wake every path's plate is made 1,817 ps (ss_cold) to 2,319 ps (ff_hot) before its first RF switch turns on.

The model's insertion loss is 0.8 to 1.0 dB below the transistors', since it does not carry the plates' parasitic capacitance. It does carry the charge that a plate switch injects at each swap (design review R23): in its bridge run the plates of every path swap twice each way with rf left open, both plates dip to about -64 mV at tt while they float, and the path's voltage v_a - v_b steps by about 0.85 mV at each swap, so that the plate facing rf always ends that much lower. Over the corners the step is 0.77 mV (ss_cold), 0.83 mV (ss_hot) and 0.98 mV (ff_hot), and the dip -63, -63 and -62 mV. The dip is about half of what it was with capbank's schematic (-107 to -118 mV), since capbank's extraction puts more capacitance from each plate to the substrate. In hand runs of the model at the four corners the steps moved its CW rejection by less than 0.001 dB. The slow corners carry the kit's high MIM value, and with the low value at ss_hot the model's CW rejection falls from 10.60 to 10.44 dB (design review R12). Capacitor mismatch costs nothing measurable: the kit's matching figure gives 10.5 ppm for a path's 220 units, and the worst of three patterns at 3 sigma moves the rejection by less than 0.0001 dB. The noise figure is a model estimate, because ngspice has no periodic noise analysis. It folds the AC noise of a conducting path and of rfbias at fLO into the shunt impedance that the model's own insertion loss implies, and it does not carry the receiver's own noise. At tt with six fixed-seed mismatch samples, bridge_rf reads 12.45 to 12.67 dB (`make bridge-mismatch`).

The whole IP draws 7.33 mW at tt with code B, the code that swaps the plates most often, and 8.64 mW at ff_hot. Measured in place through a 0 V source in each block's supply, clockgen takes 1.29 mW at tt, the sequencer 0.22 mW and the bridge 5.82 mW. About 0.6 mW of clockgen's share charges the bridge's phase inputs and its own phase wiring, about 135 fF a phase. Charging the four RF switch gates once per LO cycle takes P = N Cg VDD² fLO = 2.40 mW at tt, from the gate capacitance of the model's block run.

![per-chip amplitude at rf through two wakes and the CW run, tt](rf_envelopes.png)

The plot shows the rf bench at tt in the same CI run (`make rf-plot`). The filter is awake from 14 to 114 ns and from 214 ns on. While it sleeps the matched signal passes at nearly the thru's level, and after the second wake it settles within 1 dB in 108.0 ns. CW falls to about a quarter of the thru's amplitude within a chip of the first wake.

## Code timing

The sequencer launches the next chip's code on the rise of lo_clk, which rises with ph3, from a reset flip-flop that holds it inverted, through one inverter. In the bridge, the retime flop ra takes it on the next rise of ph3 for paths 1 and 2. The retime latch rb, open while ph1 is high, passes it for paths 3 and 4 soon after ph1 rises and holds it from the fall of ph1, three quarters of a cycle after lo_clk. The code flop of path i samples its retime output on the rise of ph(i+1), right after phase i ends: path 1 on ph2 three quarters of a cycle after ra's edge, path 2 on ra's own ph3 edge, where it keeps ra's old value, path 3 on ph4 three quarters of a cycle after rb opens, and path 4 on the ph1 rise that opens rb, where it keeps rb's old value. The new chip starts on the rise of ph3 two LO cycles after the sequencer's edge, with paths 3 and 4 first and paths 1 and 2 in the next cycle. The sequencer's clock to code must therefore fit three quarters of an LO cycle less rb's setup (1.67 ns at 450 MHz).

rb takes ph1 through two small inverters, so that ph1 carries 1.05 µm of its gate, and a dummy inverter puts on ph2 the 3.78 µm of gate of the flop that rb was, so that every phase line keeps the load it had when rb was a flop on ph2.

The orthogonal bench reads each retime output's edges at VDD/2 against the phases at the bridge's input over its last code period: how long before the phase that takes the new code (setup) and after the phase that must keep the old one (hold). A path flop in a hand deck (300 ps clock ramp, d from the r line's driver into 100 fF) takes a rising d that leads its clock by 65 ps at ss_cold. The figures come from hand runs of `signoff sim signoff/olesift.toml orthogonal` on the extraction with clockgen's schematic (commit 8030409, schematic of clockgen, extracted bridge and capbank):

| corner, fLO | rb before path 3's ph4 (ps) | rb after path 4's ph1 (ps) | ra before path 1's ph2 (ps) | ra after path 2's ph3 (ps) | code_slips |
|---|---|---|---|---|---|
| tt, 433.92 MHz | 951 | 552 | 1014 | 474 | 0 |
| ss_cold, 433.92 MHz | 690 | 740 | 780 | 601 | 0 |
| ss_cold, 450 MHz | 628 | 739 | 722 | 598 | 0 |
| ss_hot, 433.92 MHz | 723 | 720 | 806 | 605 | 0 |
| ff_hot, 433.92 MHz | 1113 | 452 | 1168 | 386 | 0 |
| ff_hot, 300 MHz | 1908 | 452 | 1954 | 386 | 0 |

code_slips counts the carrier cycles of the last code period in which some path's RF switch pulse serves the other plate than the filter's code asks for on the chip grid of ph3; the code_timing row holds it at 0 at every corner.

Every bridge flop and rb's latch are forced to 1 while run is low, which is the sequencer's reset value of code.

## Wake-up

While en is low, ckp and ckn are blocked at the input receiver, run is low, every bridge switch is off with its gate held at vss, the driver header is off, capbank holds both plates of every path at vss, and testbuf is off. When en rises, run rises two clock periods later, the divider starts through a glitch-free clock gate two ckp periods after run, and the first ph1 comes four ckp periods after the ckp edge that samples en. The two extra periods let the bridge's driver rail and every path's plate switch come up before the path's first RF switch turns on. The sequencer leaves reset with run, and the capacitors charge with a time constant of about 48 ns.

While en is low both reset switches of each path discharge its capacitor in series. On the schematic the time constant is 16.5 ns at tt and 25.0 ns at ss_hot with signoff's corner models, and on capbank's extraction 18.0 and 27.0 ns. With the drawn switch wiring, which the capacitance-only extraction leaves out, it is estimated at 19 ns at tt and 28.5 ns at ss_hot. A sleep must therefore last at least 88 ns at tt and 131 ns at ss_hot to reset every path within 1%. The rf bench's sleep of 100 ns leaves about 3% of the voltage at ss_hot, which its wake figure includes.

en is sampled on a falling edge of ckp. An en edge that arrives too close ahead of that fall is taken by the next one, and the first ph1, with every edge after it, then comes one ckp period later. The table gives the en offset at which this happens, counted from the rising ckp edge before it with both sources at half swing. It comes from `make wake-window`, run on the tree of 833aaca after its CI run, which runs the schematic of clockgen alone at each corner with 25 fF on each phase, 20 fF on lo_clk and 150 fF on run, ckp and ckn at 867.84 MHz, and ckp, ckn and en from 50 Ω with 50 ps edges. The offset is bisected to 0.56 ps. Outside a band narrower than that, the first ph1 lies within 10 ps of one of its two slots, so in silicon the width of the window is set by the jitter of en against ckp rather than by clockgen.

| corner | en offset after the ckp rise (ps) | ahead of the ckp fall (ps) | window width (ps) | first ph1 after the ckp rise, en earlier (ckp periods) |
|---|---|---|---|---|
| tt | 504.4 | 71.7 | below 0.6 | 4.67 |
| ss_cold | 488.1 | 88.1 | below 0.6 | 4.71 |
| ss_hot | 480.2 | 95.9 | below 0.6 | 4.72 |
| ff_hot | 505.5 | 70.6 | below 0.6 | 4.65 |

An en edge placed a quarter of a ckp period after a rising edge, as in the rf bench, clears the window by at least 192 ps (ss_hot).

A late sample costs no timing inside the filter. The sequencer runs from lo_clk and leaves reset with run, so the code timing above moves as a whole by one ckp period, which is half an LO cycle. It does cost alignment with the received chips. Each new chip then starts on the rise of ph3 half an LO cycle (1.15 ns at 433.92 MHz, an eighth of a chip) after the signal's own chip edge, and across every sign change of the code the paths integrate that half cycle with the wrong sign. The half-cycle shift of the phases costs nothing by itself, since each path then takes the place of the path two phases on with the carrier's sign reversed, so CW sees the same filter. Counted around the period, code A changes sign 8 times and codes B and C 12 times, and the loss rises in about that proportion. The model at tt gives the figures below with the phases and the code half an LO cycle late (`make records`, model from block runs with the extracted bridge).

| code | insertion loss (dB) | rise against aligned (dB) | CW rejection (dB) | worst other-code rejection (dB) |
|---|---|---|---|---|
| A | 2.36 | 0.97 | 12.61 | 12.61 |
| B | 2.88 | 1.49 | 12.11 | 11.91 |
| C | 2.88 | 1.49 | 12.11 | 11.91 |

Every figure stays inside its limit at tt, with 1.91 dB of orthogonal rejection left at worst. Over the four corners the sampling point moves by 25 ps (480.2 to 505.5 ps after the rise, table above), and an en edge inside that band can be taken by either fall, depending on the corner and the jitter. A receiver that times its chips from en and does not keep en out of the band will see the loss above on those wakes, about one in 45 when en is not synchronous with ckp (25 ps of the 1,152 ps ckp period).

## Test mode

With test_en high the sequencer holds chip 0 (code 1 on every path, so rf reaches plate a), testmux connects plate a of the path selected by path_sel to testbuf, and testbuf drives tout. The code stays at chip 0 for every code_sel.

Tester procedure:

1. Apply vdd, hold en low, and drive ckp and ckn with a complementary 20 MHz clock (the LO then runs at 10 MHz and each phase lasts 25 ns).
2. Drive rf with 200 mV DC behind 50 Ω, and set test_en high and code_sel to any value.
3. Raise en. The first ph1 follows about 163 ns (3.25 clock periods) later.
4. Set path_sel to 0 and wait at least 900 ns, since the plates charge with a time constant near 100 ns.
5. Read tout as its average over one LO cycle (100 ns), because each plate ripples by about 12 mV with its own phase. The reading must lie within 15 mV of 200 mV.
6. Set path_sel to 1, 2 and 3 in turn, wait at least 175 ns after each change for testbuf to settle, and read tout the same way.

The testmode bench runs this procedure and then steps rf through 191, 197, 209 and 203 mV with the phases, so that each plate settles at its own level and a path_sel that reads another path's plate is caught. The bench's worst reading against its level is the test_reading row.

![every test-mode reading against its level, 24 runs](testmode_readings.png)

The plot gives every reading of the 24 testmode runs in the same CI run against its level (`make testmode-plot`). The worst is 4.98 mV, at ff_hot.

## Layout

The bridge is drawn by layout/bridge.py (`make layout`, plotted by `make layout-plot`). One path cell (its rf and plate switches, their drivers and keepers, and its code flop) is placed four times and mirrored about the rf trunk, so that every path sees the same wiring from rf, from its phase and to its plates. The four phase lines in the centre band are equal in length and layer, and the set inverter, the retime flop ra and the retime latch rb sit under them. The header and the 40 pF rail capacitor of each path sit beside its drivers. The flops and the latch are drawn from the kit's rules, so the bridge contains no kit cell. The drawn bridge has zero DRC errors in the kit's KLayout deck and in Magic, matches its schematic in LVS, and is extracted for capacitance with the fingers merged. Its drawn rf trunk, straps, vias, ground return and plate wiring come to 0.284 Ω and 0.306 Ω at typical, and are simulated as the kit's metal and via resistors.

![bridge layout](bridge_layout.png)

capbank is drawn by layout/capbank.py (`make capbank-plot`). Each path is an array of 20 by 11 units of cap_mim_m3_1 (30 by 30 µm, 616 by 338 µm in all), with its metal3 bottom plate on b. The four arrays are mirrored about both of the bridge's axes with their plate pins facing the bridge, so every plate wire from the bridge is 25.2 µm long, and the 192 µm column between them is left for the bridge and clockgen. Both reset switches of a path share one diffusion next to its plate pins. The drawing covers 1,481 by 693 µm (1.026 mm²), of which the capacitors take 0.792 mm². The script computes each plate's resistance from its entry vias, straps and the spreading in its plate metal on the kit's metal and via models, and the whole circuit, capbank_rf and the model simulate it as the kit's resistors.

| capbank plate | tt (Ω) | ss_hot (Ω) | budget, tt and worst (Ω) |
|---|---|---|---|
| a, top plate | 0.088 | 0.123 | 0.15 and 0.2 |
| b, bottom plate | 0.112 | 0.157 | 0.15 and 0.2 |

![capbank layout](capbank_layout.png)

clockgen is drawn by layout/clockgen.py (`make clockgen-plot`) as two logic rows with the phase driver cell placed four times beside them, so that the four phases see the same driver, load and output wiring and differ only by the divider's I and Q. The slow row holds the synchronizer, the wake latches, the run drivers and, at its end, the two clock-gate latches with their own receivers. The short fast row holds the gated clocks, the divider and lo_clk. Its outputs leave in the bridge's line order. The drawing is 228.2 by 66.3 µm (15,128 µm², signoff's clockgen.area_um2). Both capbank and clockgen have zero DRC errors in the kit's KLayout deck and in Magic and match their schematics in LVS. The whole circuit simulates capbank from its extraction, and clockgen still from its schematic, because with the drawn clockgen the whole circuit's CW and orthogonal rejection miss their rows at ss_hot (see Open items).

![clockgen layout](clockgen_layout.png)

## Long records

These figures come from the model at tt (`make records`). Its switch, capacitor and wiring parameters and its rf gate waveforms come from block runs with the extracted bridge, made at each fLO because the gate waveforms depend on it. The source and load are 50 Ω each, a chip lasts four LO cycles at every fLO, and each loss is taken against the thru in fLO ± fLO/4.

A record of 48 BPSK data bits from a fixed seed, one per code period and spread by code A, loses 2.93 dB over the record after its first four periods, against 1.39 dB for the code repeated without data, because each change of the data bit reverses the charge that every capacitor holds. Its worst single code period loses 5.08 dB.

Rejection at 433.92 MHz of each signal (column) by each filter (row), in dB. Row 0 is the plain 4-path filter, and a signal on row 0 is CW.

| filter | row 0 | A | B | C |
|---|---|---|---|---|
| row 0 | 0.00 | 13.25 | 13.23 | 13.23 |
| A | 13.57 | 0.00 | 13.28 | 13.28 |
| B | 13.60 | 13.54 | 0.00 | 13.36 |
| C | 13.60 | 13.54 | 13.36 | 0.00 |

Across fLO, with the insertion loss and CW rejection of code A and the worst rejection over every ordered pair of codes A, B and C:

| fLO (MHz) | insertion loss (dB) | CW rejection (dB) | worst other-code rejection (dB) | worst pair |
|---|---|---|---|---|
| 300 | 1.43 | 12.79 | 12.32 | C through A |
| 375 | 1.42 | 13.43 | 13.05 | C through A |
| 433.92 | 1.39 | 13.57 | 13.28 | B (and C) through A |
| 450 | 1.30 | 12.74 | 12.52 | B through A |

![rejection against fLO, model at tt](records_rejection.png)

The model's insertion loss is 0.8 to 1.0 dB below the transistors' at the corners where both were run (see Performance), so the circuit's losses are expected to be higher than those above.

## Open items

signoff/pending lists what is not met or not built. At this revision it holds the cells that are not yet drawn or assembled and the design review's findings that come with them, and one drawn block that the whole circuit does not use yet: clockgen's drawing meets its own row, and its first LO cycle after a wake is now regular at ss_cold too (block bench on its extraction), but with it in place the whole circuit's CW and orthogonal rejection read 9.77 and 9.79 dB at ss_hot, against the rows' 10 dB, and 10.34 and 10.37 dB at ss_cold, with no code slip at either corner (hand runs of the rf and orthogonal benches on the tree of 8030409), and the power row 7.88 mW against 8 (a hand run on the tree of 833aaca). The whole circuit keeps clockgen's schematic until the drawn phases' gap at the slow corners is narrowed.
