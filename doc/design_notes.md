# Design notes

Failures met while building the circuit, each with its cause and fix. Figures are from schematic runs at the corner named.

## Switch time constant and the power split

The sizing tables (sizing/tables/switch.csv, written by sizing/device_tables.py) give the figures that set the bridge.

| corner | device | Ron·W (Ω·µm) | Cgg on (fF/µm) | Ron·Cg (ps) |
|---|---|---|---|---|
| tt | nfet_01v8_lvt | 723 | 0.98 | 0.71 |
| ss_hot | nfet_01v8_lvt | 1000 | 0.97 | 0.97 |
| tt | nfet_01v8 | 761 | 1.02 | 0.78 |
| ss_hot | nfet_01v8 | 1017 | 1.02 | 1.03 |

The RF switches are 300 µm of nfet_01v8_lvt (2.4 Ω at tt, 3.3 Ω at ss_hot) and the plate switches 900 µm (0.8 Ω and 1.1 Ω). The plan's split R_rf/R_plate ≈ 2.3 assumed that plate power is worth minimizing, but at 12 swaps in 64 cycles one 0.9 pF plate gate costs only about 0.05 mW per path at tt, so the plate switches were made three times the RF switches and the resistance moved into the RF side stays the same. The power split then becomes RF switches and their drivers about 3.7 mW (one 0.3 pF gate and its 70 µm driver per path and LO cycle, with crowbar), plate switches and drivers about 0.2 mW, against the plan's 3.8 mW and 1.7 mW.

## RF switch gates overlapped by 35 ps

The first bridge ran from ideal phases that met at VDD/2. Its driver chain (NAND, three inverters) gave a slower trailing edge than leading edge, so each RF gate pulse was 610 ps wide against a 576 ps phase. Adjacent paths then conducted together for 35 ps at VDD/2 and 80 ps at 0.5 V, shared charge, and the matched insertion loss read 4.8 dB (bridge and capbank alone, tt). The chain was skewed so that its trailing edge is faster (NAND pull-up and second inverter's PMOS widened, first and last inverters' NMOS favoured), which leaves a 30 ps gap at VDD/2 and under 6 ps of overlap at 0.5 V. The loss fell to 2.4 dB and the CW rejection rose to 13.8 dB in the same run.

In the whole circuit at tt (orthogonal bench, gates of all four paths over 450 ns) the RF gates now leave 33 to 38 ps between paths at VDD/2 and overlap by 3 to 6 ps at 0.5 V. The plan budgets at most 15 ps of dead gap at the switch gates. That budget is met at the conduction threshold but not at VDD/2, and the overlap near threshold is what cost the loss, so the gap at VDD/2 is kept. Note that the thresholds of the two measures differ by about a third of an edge.

## Switched driver rail drooped 100 mV

With a 240 µm header and 20 pF on the switched rail, the rail fell to 1.70 V at each RF edge at tt. The header was doubled to 480 µm of pfet_01v8_hvt and the rail capacitor to 40 pF.

## testbuf input pair left saturation at ff_hot

At ff_hot the lvt PMOS threshold falls to 0.26 V while the lvt NMOS mirror's stays at 0.36 V, so the pair had 0.15 V across it against a 0.17 V saturation voltage and the loop gain fell to 44.6 dB. Two 0.7 µA sources into about 155 kΩ of res_high_po now hold the pair's drains about 0.12 V below the mirror gates, and the loop gain is 63 dB at ff_hot.

## testbuf offset budget missed with a 13 µm² pair

In the kit's mismatch models the pfet_01v8_lvt pair matches at about 12.8 mV·µm, not the 8.3 mV·µm the budget assumed, so a 13 µm² pair gave σ = 3.5 mV and 10.6 mV at 3σ from the pair alone. The pair was enlarged to 43 µm² per device and the mirror to 220 µm², which gives |mean| + 3σ = 7.6 mV in an 80-sample hand run at tt (tt_mm models, fixed seeds).

## clockgen phases overlapped by 30 ps

The first clockgen sizing made each phase 31 ps wider than T/4, because the output gate's pull-up through one 1.5 µm PMOS was slower than its two-device pull-down. A 4.5 µm pull-up and a larger output inverter fixed it.

## clockgen gap moved with temperature

The gap went from -4.7 ps at ss_cold to +10.5 ps at ss_hot, because only the rising-edge path had stacked NMOS, and a stack speeds up more at cold than a single device. The static stacked devices were widened to 6 µm and tie-high NMOS were added under the clock and phase inverters, so every edge passes one stack, and the swing is now about 8 ps.

## clockgen power-down current was 2.0 µA at ff_hot

Off PMOS at L = 0.15 µm leak 45 nA/µm at ff_hot, and the phase inverters alone had 32 µm of them. Slow devices became hvt and the clock and phase inverters moved to L = 0.18 µm (2.3 nA/µm), which gives 0.018 µA. hvt in the phase path was tried and dropped, since the ff_hot gap grew to 31 ps.

## lo_clk rose 109 ps after ph3

Taken from the divider latch, lo_clk lagged ph3 by 109 ps. A set/reset latch set by ph3 and cleared by ph1 now gives 25 ps, and its hold device was resized to bring the duty from 56% to 52%.

## clockgen power at the limit

The synchronizer and clock-gate latches were clocked at 2fLO all the time, which brought clockgen to 0.795 mW at tt. The receivers that clock them now stop once the enable is set, which saves about 0.07 mW.

## The second wake was off the LO grid by 495 ps

The first rf bench raised en again exactly 200 ns after its first rise. That is not a whole number of ckp periods, so en no longer changed midway between ckp edges, the sampling edge moved, and the first ph1 came 495 ps away from the stimulus grid. The bench check caught it. The sleep and the second wake are now placed a whole number of ckp periods after the first rise (87 and 174 periods).

## Sequencer missed timing at the slow corner

The first mapping failed setup at ss_n40C_1v60 (2.22 ns clock) by 0.13 ns on the counter and 0.005 ns on the code flop's input. A binary prescaler reset to 2 through an async-set flop (1.34 ns clock-to-Q) fed the counter, and three levels of parity and select sat in front of the code flop. A Johnson prescaler reset to 00 with its chip step decoded into its own flop, and a counter that keeps the signs of rows 5 and 7 as state so that one gate feeds the code flop, gave +0.20 ns and +0.49 ns.

## Reset is never seen by an Icarus bench that starts run at 0

A bench that drives run to 0 at time 0 never makes the negedge that the asynchronous reset waits for, so every flop stays unknown. The logic bench must drive run from 1 (or x) down to 0.

## The wake slipped one ckp period at ss_cold

In the whole circuit the first ph1 after the wake came one ckp period late at ss_cold, although the clockgen block bench had shown a fixed latency at every corner. The divider latches and the clock-gate latch took run from the same node that drives the run pin. The block bench loaded that pin with 30 fF, while the whole circuit puts the sequencer's resets, the bridge, capbank and their wiring on it, and at ss_cold its slower rising edge lost the race with the clock gate (a block run with 60 fF moved ph1 by 250 ps, and 100 fF slipped it by one period). The divider and clock gate now take an internal run, and the pin has its own two-stage buffer. The block latency is then 2.40 to 2.46 ckp periods from en at every corner, with 30 or 150 fF on the pin and with en in either half of the ckp cycle.

## A 6 µm two-finger nfet_01v8 has no valid model at ff, 85 °C

Split into two 3 µm fingers, nfet_01v8 at L = 0.15 µm lands in a bin whose ff parameters give a negative mobility at 85 °C, and ngspice stops in its model check. The sign-off runs skip that check, so the first ff_hot run went on with it. The eight such devices in clockgen are now single 6 µm fingers. Every other size and finger count of the project's devices was then run through an operating point at the four corners with the model check on, and none failed.

## The wake check read a corner's delay as a slip

The first version of the check compared the first ph1 after the wake with a grid aligned at tt. Since clockgen's clock-to-phase delay is 125 ps longer at ss_hot in the whole circuit, a wake that was on time read as 147 ps off. The check now takes the corner's own clock-to-phase delay from the settled ph1 edges of the same run and expects the first ph1 two ckp periods after the first falling ckp edge that follows en, so a slip of the sampling edge still reads as a whole period (tests/test_rfmeasure.py covers both). The RF stimulus itself stays aligned at tt.

## Plate switches came up 3 ps before the first phase after a wake

At ss_hot the orthogonal bench's least make margin was 2.9 ps, against about 390 ps in steady state. It came from the wake: the 2/4 µm inverter that turns the driver header on had to swing the 0.7 pF gate of the 480 µm header, so the switched rail and the plate drivers rose only just ahead of path 4's first phase. The inverter is now 8/8 µm, and a 30 ns wake run gives margins of 900, 560, 460 and 1050 ps at tt, ss_hot, ss_cold and ff_hot.

## CPU time over the budget

The plan allows 4 core-minutes for a 450 ns whole-circuit transient. The rf bench at tt takes 1147 s of CPU for its 1150 ns (850 ns matched and 300 ns CW), which is 7.5 core-minutes per 450 ns, and the orthogonal bench takes about the same (CPU times from `/usr/bin/time signoff sim signoff/olesift.toml BENCH --corner tt` while other runs shared the machine). The circuit has about 5,000 equations and costs 13 ms per time point with KLU, and edges every 290 ps keep the step near its 25 ps limit. The synthesized sequencer alone takes about 1.3 core-minutes per 450 ns. A 50 ps limit saved about 20% on a bridge-only run and moved the rejection by 0.06 dB, so the 25 ps limit was kept for this cut. The CI run time is given in the README.

## Test-mode reading margin is thin at ss_hot

In the CI run the worst reading over the six mismatch samples is 14.2 mV at ss_hot against the 15 mV limit (10.5 mV at tt). The uniform 200 mV part reads within 5.4 mV in every sample, so the rest comes from the stepped part, where the reading after each 40 to 80 mV step has 0.9 to 1.25 µs to settle and testbuf needs about 1.1 µs per 50 mV to reach 1 mV at ss_hot. The step levels stay 40 mV apart so that a reading of the wrong path fails by itself. A faster testbuf, or longer read windows at the cost of testmode CPU time, is the next step. Note that the mismatch draw of each sample follows the netlist's device order, so a change anywhere in the circuit moves the worst sample (the first full run read 10.8 mV at ss_hot). The next section gives the fix.

## Power split as measured

The whole IP draws 6.21 mW at tt with code B (orthogonal bench, last code period), against the 8 mW limit and the plan's 7.3 mW before margin. clockgen takes 0.77 mW in its block bench and the sequencer about 0.10 mW in its own transistor run, which leaves about 5.3 mW for the bridge with its drivers, crowbar and flops.

## A 50 ps step limit moved the figures by more than 0.05 dB

The rf bench was run at tt and ss_hot with the 25 ps limit and with 50 ps (schematic bridge with the kit's wiring models, hand runs of `signoff sim signoff/olesift.toml rf` in copies of the tree with the step changed). At tt the insertion loss moved from 2.050 to 1.981 dB, the CW rejection from 12.986 to 13.041 dB and the wake from 96.5 to 105.7 ns. At ss_hot the CW rejection moved from 11.137 to 11.223 dB. The CPU time fell by only 5% at tt (2161 to 2060 s) and not at ss_hot (1793 and 1813 s), so the step limit stays at 25 ps on every whole-circuit bench.

## Wiring that follows the res corner costs 0.3 dB at ss_hot

With every wiring resistor on the kit's metal and via models, the CW rejection at ss_hot fell from 11.4 to 11.14 dB in the same run as above (tt: 12.99 dB), since the high res corner at 85 °C raises metal by about 1.3 and vias by up to 2.6.

## The drawn driver inverter had no valid model

The layout drew the 6 µm NMOS of the second RF driver inverter as four 1.5 µm fingers. The kit selects the nfet_01v8 bin by total width, and the 5 to 7 µm bin gives a negative mobility with any finger count above one, at every corner. ngspice stops in its model check, but the sign-off runs skip that check and would have simulated the device with a negative mobility. The NMOS is now 4.8 µm in four fingers, in schematic and layout, and every size and finger count of the extraction passes the model check at tt, ss and ff at -40, 27 and 85 °C. The leading edge of the RF gate is slightly slower, which widens the gap between phases.

## Probes of the drawn bridge

In the extraction the bridge's inner nets are flat (xp1_ga for xp1.ga of the schematic), so the orthogonal bench probes the gates by those names, and its first run with the drawn bridge would have stopped at the save line.

## Drawing the bridge

These came up while drawing the bridge, each found by DRC, LVS or the script's own resistance figures.

- Magic's DRC in batch mode reported no errors on a cell with a deliberate 0.05 µm metal1 gap, because `drc check` only checks inside the box and none was set. The layout is flattened and the box is grown around the top cell before the check, as signoff does.
- Magic flagged LU.2 (n diffusion more than 15 µm from a p tap) in the switch blocks, although bare p taps sat under every bus. Magic counts only contacted taps, so the tap columns got licons and li.
- With the finger stripes tied only at their ends into 2 µm buses, the RF switch alone came to about 0.37 Ω, mostly in the stripe-end vias and the 10 µm stripes. Metal3 now covers the half of each finger next to its bus with vias along the stripes, and the drawn path is 0.29 Ω at tt. The cost is about 93 fF from rf to each plate (0.74 pF in all).
- Each gate bar was plain li, about 170 Ω effective, and the fingers were contacted at one end only, about 24 ps of Elmore delay along a 10 µm finger that a capacitance-only extraction does not show. Both finger ends now have bars strapped in metal3, about 6 ps along a finger.
- The two MIM units of a path had separate metal4 top plates 0.6 µm apart, so LVS showed one top plate floating. A metal4 bridge now joins them.
- Moving the gate bars shifted the header's bus, and the stack tying the rail capacitor to it kept its old box and shorted set to vsw, which LVS caught. The stack now takes its box from the header's own geometry.
- The first order of lines in the centre band gave the phases stubs of 2 to 30 µm. The phase lines now run around the axis in the order ph2, ph1, ph3, ph4, which gives each phase 16 to 19 µm.

## testbuf crosses over at 5 MHz or more, and testmode reads within 6 mV

testbuf was rebuilt so that its loop crosses over at 5.6 to 8.4 MHz into either tester load, and an 80 mV step settles to 1 mV in 122 to 172 ns (block deck, benches/blocks/testbuf_tb.sp, schematic at the four corners). The failures on the way were these.

- Sizing the NMOS mirror for offset alone (180/6 µm, about 18 pF on its gate) put its pole near 5.6 MHz, so the loop stalled at 4 to 5 MHz whatever the tail current. The offset now rests on a 640 µm² pair (160/4 µm) and the mirror is 93/3.5 µm.
- With lvt mirror and output NMOS the open-loop gain was 54 to 58 dB at ff_hot, because 0.69 V at the common source must hold both the pair and the mirror, and an lvt output device at 0.2 V has gm/gds under 40. Regular-Vt NMOS, an L = 4 µm pair and a 0.25 V level shift give 60.8 dB.
- The level-shift current follows the bias reference, which is highest at ff_hot. With 36 kΩ and 11 µA the shift reached 0.32 V, the mirror left saturation, the gain fell to 38.6 dB and the offset rose to 13 mV. The shift is now sized at ff_hot (43 kΩ, 5.8 µA).
- Above about 3.5 kΩ of nulling resistance the loop gain with 5 pF stays above one past the zero, and 4.4 kΩ left 12 to 35 degrees. Rz is 2.8 kΩ.

The tail headroom at ss_cold fell from 582 to 537 mV, still far above the 0.1 V that the input pair needs. testbuf draws 562 µA at tt in test mode (745 µA at ff_hot), and a 300 µm hvt header gates the large lvt devices in power-down.

The testmode bench now drives rf through the receiver model and reads 191, 197, 209 and 203 mV on phases 1 to 4 after the uniform 200 mV. Two failures were met.

- Judging path identity by the readings' spread against half of the 6 mV spacing failed a correct circuit at tt (3.3 mV), because the receiver's 100 pF carries each phase's level into the next and pushes plates 1 to 3 mV off their levels. The bench instead requires the stepped readings, taken in level order, to rise by at least 1.5 mV each. A copy with two mux selects swapped read a least gap of -6.8 mV and failed.
- Plates charge with a time constant near 100 ns from the first ph1, so a reading at 0.8 µs was 0.8 mV low, and each plate ripples about 12 mV peak to peak with its own phase. The first window now opens at 0.9 µs, and every window averages one whole LO cycle.

In hand runs of `signoff sim signoff/olesift.toml testmode` with six samples at each corner, on the schematic bridge, the worst reading was 4.94 mV at tt, 4.59 mV at ss_cold, 4.81 mV at ss_hot and 5.76 mV at ff_hot.

## The drawn retime flop is too slow for path 3

The first whole-circuit runs on the drawn bridge read 3.5 dB of insertion loss at tt and 2 dB of CW rejection at ss_hot (rf bench, extraction with every capacitor), and bridge_rf on the extraction reads 11.67 dB at tt and 9.06 dB at ss_hot. Reading the applied code from the gate waveforms showed one path that takes one of the two code edges a LO cycle late (path 1 in the whole circuit, path 4 in bridge_rf). A 120 ns bridge_rf run with the code flops' outputs saved found the cause. The retime flop (kit dfsbp_1, 1 µm hvt pull-up) drives r through about 150 fF of drawn wiring to the four path flops, so r rises 1.53 ns after ph3 at tt (falls 0.74 ns after), against 0.44 ns on the schematic. Path 3 samples r on ph4, a quarter LO cycle (576 ps) after ph3, and so misses the rising edge. On the schematic the same edge arrives 136 ps before ph4, which is already thin for the slow corners. The fix is a strong driver on r in the drawn bridge (a buffer beside the retime flop, or a flop with more drive and a shorter r line), which changes both the layout and the schematic. Until it is made, the whole circuit simulates the bridge's schematic, and bridge_rf's row stands in signoff/pending with its figure.

The extraction also widens the gap between adjacent RF gates at VDD/2 from 36 to 55 ps at tt and from 45 to 72 ps at ss_hot (bridge_rf), which costs about 0.8 dB. The drawn driver chain carries its wiring capacitance and the 4.8 µm NMOS of the second inverter (see above), both of which slow the leading edge of the RF gate.

## Testmode ran eight times slower on the extraction

With the drawn bridge, one testmode sample passed 30 minutes of CPU where the schematic takes about 3.5 minutes. 300 ns slices of the same deck took 242 s with the extraction, 37 s with the schematic bridge, 60 s with the extraction's capacitors removed, and 40 s with only the capacitors under 1 fF removed (874 of 1,144, 1.3% of the capacitance). The wiring include and the integration method (gear took 288 s) were not the cause. layout/merge_fingers.py now drops the couplings under 1 fF and says so in the netlist it writes.

## Path 1 conducts before its plate is made after a wake

bridge_rf prints wake_make_margin_ps, the least time from a path's first plate make after run to its first RF switch turn-on. It is negative at every corner (-275 ps at tt, -334 ps at ss_hot, -120 ps at ff_hot on the schematic), and a hand whole-circuit wake at tt agrees (-278 ps on path 1, +101 ps on path 2). The driver rail rises about 1.1 ns after run and the plate gates follow about 1.5 ns after run, but the first ph1 comes 0.74 ns after run. The capacitors were reset to zero during the sleep, so the first phase only charges a floating plate, and the wake time is not affected (96 to 115 ns). The orthogonal bench's make margin counts from the chip grid and does not see it. Either the header must come up sooner after run or clockgen's run-to-ph1 latency must grow by one ckp period. Neither was changed in this step.

## Crossed corners

Each block's shortest bench was run once at crossings of the specification's ranges, outside CI (schematic, hand configurations with these corners under build/). X1 is ss at -40 °C and 1.9 V with high res and cap, X2 ff at 85 °C and 1.7 V with low res and cap, X3 ff at -40 °C and 1.9 V with low res and cap, X4 ss transistors with low res and cap at 1.7 V and 85 °C, and X5 ff transistors with high res and cap at 1.9 V and 85 °C.

clockgen (benches/blocks/clockgen_tb.sp, under signoff; X4 and X5 equal ss_hot and ff_hot because clockgen has no resistor or capacitor):

| corner | gap at VDD/2 (ps) | overlap above 0.5 V (ps) | lo_clk after ph3 (ps) | wake latency (ckp periods) |
|---|---|---|---|---|
| tt | 5.3 to 7.8 | 21.3 | 24.8 | 2 |
| ss_cold | 2.9 to 5.6 | 23.4 | 32.6 | 2 |
| ss_hot, X4 | 7.5 to 10.1 | 20.3 | 31.1 | 2 |
| ff_hot, X5 | 7.0 to 9.1 | 20.7 | 21.8 | 2 |
| X1 | -0.8 to 1.4 | 26.8 | 24.9 | 2 |
| X2 | 11.1 to 13.2 | 14.8 | 25.5 | 2 |
| X3 | 3.5 to 5.2 | 16.8 | 20.4 | 2 |

The bridge with capbank (bridge_rf on the schematic bridge, phases with the tt gap unless noted):

| crossing | CW rejection (dB) | insertion loss (dB) | make (ps) | break (ps) | RF gate gap / overlap (ps) |
|---|---|---|---|---|---|
| X1 | 14.00 | 2.05 | 103.5 | 485.8 | 35.0 / 4.3 |
| X1 with clockgen's X1 gap (-0.8 ps) | 14.15 | 2.16 | 104.3 | 478.1 | 27.9 / 12.6 |
| X2 | 12.13 | 1.92 | 257.1 | 453.4 | 38.8 / 0.4 |
| X3 | 14.51 | 2.17 | 388.8 | 352.3 | 29.6 / 4.4 |
| X4 | 10.74 | 2.05 | 99.4 | 628.2 | 44.7 / -0.8 |
| X5 | 12.63 | 2.01 | 260.2 | 402.4 | 36.2 / 5.8 |

testbuf (stability bench and its DC figures, schematic):

| crossing | phase margin 5 pF / 50 pF (deg) | crossover 5 pF / 50 pF (MHz) | headroom out / tail (mV) | offset (mV) | gain (dB) |
|---|---|---|---|---|---|
| X1 | 95.0 / 69.4 | 10.8 / 10.4 | 114 / 707 | -0.04 | 71.9 |
| X2 | 82.2 / 66.3 | 6.50 / 6.28 | 82 / 727 | -0.71 | 60.9 |
| X3 | 85.7 / 62.3 | 12.4 / 11.8 | 110 / 787 | -0.18 | 69.8 |
| X4 | 82.0 / 62.1 | 7.96 / 7.55 | 83 / 618 | -0.24 | 66.3 |
| X5 | 87.9 / 75.0 | 4.93 / 4.87 | 83 / 931 | -0.60 | 61.7 |

The powerdown bench read 0.570 µA at X2, 0.381 µA at X3 and 0.640 µA at X5 (limit 5 µA).

No crossing misses a row. Two findings stand. At X1 clockgen's phases overlap by 0.8 ps at VDD/2, and with that timing the RF gates overlap by 12.6 ps above 0.5 V against the 10 ps budget, while the rejection and the loss stay well inside their rows. Narrowing the phase NAND's NMOS from 2 to 1.8 µm moved X1 to +1.7 ps and tt to 10.3 ps in hand runs, but it shifts every corner by about 5 ps and was not taken in this step. X4 reads 10.74 dB, 0.36 dB below ss_hot, which is more than the 0.2 dB that R12 estimated for the low MIM value and still above the 10.5 dB budget. X5 crosses over at 4.9 MHz, just under testbuf's own 5 MHz aim for the locked corners.

## bridge_rf on the schematic and its mismatch run

On the schematic bridge, bridge_rf reads 12.91 dB of CW rejection and 2.00 dB of loss at tt, 11.10 and 1.78 dB at ss_hot, and 12.56 and 2.03 dB at ff_hot, with 390 to 465 s of CPU per corner on the loaded machine. Six fixed-seed mismatch samples at tt (`signoff sim signoff/bridge.toml bridge_rf --schematic --corner tt --samples 6`) gave 12.82 to 12.96 dB of CW rejection (sigma 0.060 dB), 1.99 to 2.04 dB of loss, make margins of 166 to 179 ps, break margins of 444 to 459 ps and RF gate overlaps of 4.4 to 7.2 ps. `make bridge-mismatch` runs the same on the extraction. On the drawn bridge with its six-NAND flops (commit f31eed8, 5,326 core-seconds and 36 minutes on 5 workers of the loaded machine) the six samples read 12.45 to 12.67 dB of CW rejection (sigma 0.075 dB) against 12.53 dB without mismatch, 2.02 to 2.07 dB of loss, make margins of 36 to 48 ps, break margins of 567 to 572 ps, RF gate gaps of 52 to 55 ps at VDD/2 and no overlap above 0.5 V. The make margin is the thinnest figure: at tt the plate is made only about 40 ps before its phase on the extraction, against 170 ps on the schematic.

## The kit flop failed the whole circuit at the slow corners

The drawing placed the kit's dfsbp_1 for the retime flop and the four path flops, and the schematic was changed to the same cells so that LVS would match. In the fresh-clone CI run of that commit (511037e, 419 core-minutes, 65 minutes wall), every row passed at tt and ff_hot (rf 12.83 and 12.76 dB, orthogonal 12.77 and 12.54 dB, testmode 5.54 mV at worst over the 24 samples, phase margin 65.1 degrees at worst), and orthogonal passed at ss_cold and ss_hot (12.62 and 10.46 dB). The rf bench failed at ss_cold and ss_hot, because the matched envelope did not settle. The cause is the one found on the drawn bridge above: the kit flop's rising r edge comes 0.44 ns after ph3 at tt on the schematic, only 136 ps before path 3 samples it on ph4, and at the slow corners it comes after. The schematic therefore keeps its own flops, which met every corner in the CI run of the first whole circuit, the drawing no longer matches it, and the drawn bridge's configuration was moved to layout/bridge.toml, which is run by hand. The second RF driver inverter also went back to its 6 µm NMOS in one finger, since the 4.8 µm that the drawing's fingers need widened the gap at VDD/2 to 59 ps at ss_hot (orthogonal bench in the same CI run).

## The retime flop had a quarter cycle, and no flop tried fits it at ss

The code timing of the plan gives the retime flop a quarter LO cycle (576 ps) from its ph3 edge to path 3's sample on ph4, in which r must rise through the flop and the drawn r line and meet path 3's setup. Hand decks of one flop driving the r line and a flop clocked 576 ps later (ngspice on the kit's models, 50 ps clock edges, not committed) gave these times from the clock edge to the latest edge that path 3 still takes:

- the schematic's own flop (minimum tristate-inverter master and slave, two minimum output inverters), no wire: 362 ps at tt and 640 ps at ss_hot, so even the schematic that passed every corner took its code a LO cycle late in path 3 at ss_hot;
- the same flop into 150 fF of r line: r rose 1.2 ns after the clock at tt and 2.1 ns at ss_cold;
- the kit's dfsbp_1, which the drawing placed: r rose 0.94 ns after the clock at ss_cold into 10 fF, and the kit's Liberty (ss, -40 °C, 1.6 V, 80 ps input, 12 fF) gives 1.66 ns for its rising Q, and 1.31 to 1.44 ns for dfstp_1 to dfstp_4. The flops without set are faster (dfxtp_1 0.80 ns), but a code flop must start each wake at its set value.

Two changes mend it. First, the retime is split: ra on ph3 feeds paths 1 and 2, as before, and rb on ph2 feeds paths 3 and 4, so path 3 samples half a cycle (1,152 ps) after rb's edge and path 4 three quarters. Every path still takes the new chip's code on the same edge as in the plan, and rb gives the sequencer three quarters of a cycle from lo_clk instead of a whole one. Second, all six flops are now a set flop of six NAND gates (circuits/bridge.spice, bridge_dff), whose clock to q is three or four gates. Its latch gates stay small and unloaded, and q and qb come from 1.5/3 µm inverters that drive the r line (about 90 fF for each of ra and rb in the extraction). In the same hand deck it takes 1,152 ps of sampling delay at ss_cold and ss_hot into 100 fF with r rising 0.72 ns after the clock, and path 2, which samples ra on the same ph3 edge, keeps its old value at tt and ff_hot. A first version with the latch's own nand gates on the r line failed at ss_hot, because its q rose too slowly to flip the latch before the clock fell and fell back.

layout/bridge.py draws this flop (six gates and two inverters in one row, latch nets on metal3 tracks above the vdd rail) in each path cell and twice in the centre band, mirrored, so the bridge has no kit cells any more. It matches the schematic with zero DRC errors (KLayout and Magic) and an LVS match (`signoff run signoff/bridge.toml --only drc,lvs`). The first drawing put the path flop's q drop on the upper plate gate's metal2 wire (LVS), its metal3 tracks 0.6 µm from the rail capacitor's bottom plate (capm.11, 1.34 µm; the capacitors moved up 1 µm), and left notches between two via pads on the short code drops (m3.2).

bridge_rf on the extraction with these flops (hand `signoff sim signoff/bridge.toml bridge_rf`, in copies of this tree) reads 12.53 dB of CW rejection and 2.05 dB of loss at tt, and 10.46 and 1.81 dB at ss_hot, against 11.67 and 9.06 dB with the kit flops. On the schematic of the same circuit it reads 12.89 and 10.81 dB. The second RF driver inverter keeps the 4.8 µm NMOS in four fingers in both, since the drawing's row holds no 6 µm finger.

## What the logic bench found in the sequencer

The Icarus bench (benches/logic/sequencer_tb.sv, about 10,700 checks over 10.4 µs, 2 s on one core) passes the RTL with no failure and no unknown output after reset. It also records these properties of the RTL, none of which a row judges:

- test_en clears the chip count and the sign flops but not the prescaler, so after test_en falls the count restarts on the chip grid that the wake set, and the first chip 0 lasts one to four LO cycles instead of four. The bench takes this grid-aligned restart as correct.
- The code pin shows chip 0 from the second lo_clk rise after test_en rises.
- code_sel is read at every rise, so changing it while running switches rows mid-period with no restart.
- test_en and code_sel reach lo_clk flops without a synchronizer, which is a metastability hazard if a tester drives them asynchronously.
- A step flop without reset would not show as an unknown output, because RTL simulation treats an unknown condition as false, and only the function checks would catch it.

The planted fault tests/faults/test_en_keeps_sign_b.patch leaves sign_b set through test mode, which brings back the grounded-plate reading of R1 for code_sel 1, and the bench reports 197 failures with it.

## The model meets the transistors through its block runs

model/run.py takes every parameter from block runs at the corner (model/blocks.py): the on resistance of an rf switch against its gate voltage and of a plate switch from DC runs of the devices as circuits/bridge.spice sizes them, the drawn wiring of one path's loop from build/layout/bridge_wiring.spice, the capacitance of a capbank path from an AC run, and one LO cycle of each path's rf gate voltage from clockgen driving the bridge (its extraction where the configuration has it) for 40 ns. The state model then gives each path the conductance of its loop at every instant of the cycle (model/paths.py).

Two first versions disagreed with the transistors. With conduction windows taken at VDD/2 of the rf gates, the model read 9.7 dB of CW rejection at ff_hot, where the switch conducts well below VDD/2. The table of on resistance against gate voltage raised that to 10.5 dB. The rest came from the ngspice settings: the block runs first ran without the sign-off runs' HSPICE compatibility (ngbehavior=hsa), and in that mode the rf gate pulses came out about 100 ps wider at ss_hot and 70 ps narrower at ff_hot than with it. model/blocks.py now gives its runs the same settings when signoff has not. Against the whole circuit's rf bench on the extraction (hand runs in copies of this tree), the model reads 11.06 dB at ss_hot against 10.92 dB (0.14 dB apart) and 11.65 dB at ss_cold against 12.45 dB (0.80 dB), and 13.53 dB at tt and 13.54 dB at ff_hot. Its insertion loss (1.0 to 1.4 dB) is below the transistors' 2.0 dB, since it carries neither the plates' parasitic capacitance nor the charge that a plate switch injects (R23); only the CW rejection is compared. The block runs take about 60 core-seconds of each rf run.

`make model` runs the same at tt outside signoff and fails when a figure misses the specification's limit. The planted fault tests/faults/capbank_units.patch (22 capacitor units a path instead of 220) takes the model's CW rejection at tt to 3.3 dB, and `make model` fails on it.

## Capacitor mismatch, the low MIM value and the noise estimate

The model also prints three figures that the specification does not bound (model_mismatch_cost_db, model_cw_rejection_low_mim_db and model_noise_figure_db, from the rf bench at every corner and from `make model`). They come from two more block runs, which take about 1 core-second at ss_hot with the sign-off header and 8 s at tt, where `make model` reads the kit through its .lib section.

A path's 220 MIM units are taken as independent, so its relative sigma is sw_mm_cmim / sqrt(wc lc m) with wc and lc the drawn 30 µm plus the kit's width offset. The capacitance run reads both values from the kit at the corner, which gives 10.5 ppm. The four paths are then set to +3 and -3 sigma in three sign patterns, two paths high and two low, and the cost is the worst CW rejection less the nominal. It is below 0.0001 dB at tt and ss_hot, and every pattern raises the rejection very slightly (by 7e-8 and 3e-7 dB). A sigma of 1% would cost 0.002 dB at tt.

For R12 the capacitance run is repeated with a copy of the corner's header in which the kit's capacitor parameters and rescap files take their low-capacitance versions. At tt the rescap files stay, because the kit has none with typical resistance and low capacitance, and the MIM model reads only the capacitor parameters.

| corner | path capacitance (pF) | low MIM (pF) | CW rejection (dB) | CW rejection, low MIM (dB) | noise figure (dB) | insertion loss (dB) |
|---|---|---|---|---|---|---|
| tt | 399.99 | 353.75 | 13.53 | 13.28 | 1.29 | 1.39 |
| ss_hot | 448.80 | 353.75 | 11.06 | 10.85 | 1.11 | 1.17 |

The tt row is from `make model`. The ss_hot row is from model/run.py's corner_figures with the sign-off header of ss_hot and a cells file of clockgen, capbank, rfbias and the extraction, in a hand run. The low MIM value costs 0.21 dB at ss_hot, as R12 estimated, and leaves 10.85 dB against the 10.5 dB budget.

The noise figure is a model estimate, since ngspice has no periodic noise analysis. An AC noise run at fLO gives the open-circuit noise of one conducting path (rf switch and plate switch in series, gates at VDD) and the noise current of rfbias. The matched code's insertion loss from the model gives the shunt impedance Zf at fLO, and F = 1 + Rs (4kT0 (Zf - Rsw) + e_sw²) / (4kT0 Zf²) + Rs i_b² / (4kT0), with Zf - Rsw taken at T0 because it stands for the source's and the load's noise folded from the LO harmonics (Direct-Sequence Spread-Spectrum Techniques at the Antenna with CMOS SOI, Chapter 2.5.4). The estimate lies slightly below the insertion loss, as it does for any lossy shunt when the load's own noise is not counted. The conducting path gives 0.74 (tt) to 0.82 (ss_hot) of its resistance's thermal noise, and rfbias reads as 34 kΩ of thermal noise. The run fails if either source gives no noise, because some of the kit's resistor models are noiseless. The 6 dB measured in that chapter with Walsh-16, 1.6 to 2.7 dB above its insertion loss, also carries baluns and lines, which this estimate does not.

## The sequencer's code path missed the flow's slow corner

The stock flow (flow/run.sh, `make flow`) routes the sequencer with no routing, DRC or antenna violation and +0.227 ns of hold slack, but the setup slack to the code pin is -0.325 ns at ss_n40C_1v60 with the 5% derate. The code flop (dfstp_1, whose Q rises slowly, as in the bridge's kit flops above) takes 1.26 ns after a 0.43 ns clock tree, and rb's sample on ph2 leaves 1.37 ns at 450 MHz (three quarters of the cycle, less 50 ps of skew, rb's 0.15 ns setup and 0.1 ns of wire). Every internal path meets, the worst with +0.158 ns. The whole-circuit benches simulate the synthesized netlist without the flow's clock tree, input buffers and four upsized gates, and meet every corner at 1.7 V with it, while the flow's slow Liberty is at 1.6 V. The ways out were a reset flop for code (dfrtp_1 takes 0.77 ns), which needs the reset value of code to be 1 by other means, or a bridge that samples code later than three quarters of a cycle.

The code flop now holds code inverted, so that it is a reset flop (dfrtp_1, reset to 0), and one inv_1 drives the pin. Yosys maps the rest of the sequencer to mux2i_1 and nand3b_1 in place of o311ai_0. `make flow` on this netlist gives +0.073 ns of setup slack at ss_n40C_1v60 (+0.118 ns at ss_100C_1v60), +0.209 ns of hold slack at ff_n40C_1v95 and no violation, and the logic bench still reads 0 failures and 0 unknowns (hand runs of benches/flow.py and benches/logic.py in a copy of the tree).

## CI passed its two hours

The fresh-clone CI run of f809231 was stopped at CI's 7,200 s in olesift.toml's rf runs, after bridge.toml had passed in 21 minutes. The rf run at tt was the slowest. On the extraction its operating point does not converge at tt (dynamic gmin, true gmin and source stepping all fail), and ngspice then falls back to its transient operating point, which had not ended after 17 minutes in a hand run of the same deck. The other corners converge by dynamic gmin stepping (in about 15 s at ss_hot). A 40 ns slice of the rf deck at ss_hot also showed where the rest goes: 2,101 time points and 8,299 iterations for 5,325 equations, with 76% of the time in device evaluation.

Device bypass (`.options bypass=1`) mends both. The operating point at tt then converges by dynamic gmin stepping in 3.5 s, and the 40 ns slice at ss_hot takes 49.8 s of transient time for the same time points and iterations, against 69.7 s. A 50 ps step limit on top saved only another 10% (45.0 s), so the limit stays at 25 ps. rf, orthogonal and testmode take the option. powerdown and bridge_rf do not, because their runs were not compared.

The figures were compared with and without it in hand runs of `signoff sim signoff/olesift.toml BENCH --corner C` in copies of f809231, the runs without it at tt given 1,000 Newton iterations for their operating point (itl1) so that they converge without the fallback.

| bench and corner | figure | without bypass | with bypass |
|---|---|---|---|
| rf, tt | CW rejection (dB) | 12.744 | 12.747 |
| rf, tt | insertion loss (dB) | 2.2986 | 2.3025 |
| rf, tt | wake (ns) | 96.49 | 96.49 |
| rf, tt | model agreement (dB) | 0.790 | 0.787 |
| rf, ss_hot | CW rejection (dB) | 10.917 | 10.919 |
| rf, ss_hot | insertion loss (dB) | 2.0586 | 2.0577 |
| rf, ss_hot | wake (ns) | 114.93 | 114.93 |
| orthogonal, tt | rejection (dB) | 12.691 | 12.693 |
| orthogonal, tt | power (mW) | 7.4098 | 7.4087 |
| orthogonal, ss_hot | rejection (dB) | 10.971 | 10.972 |
| testmode, ss_hot, no mismatch | read_error_mv | 2.918 | 2.959 |

testmode at tt could not be compared. Without bypass its operating point fell back to the transient search even with 1,000 iterations and had not ended after 29 core-minutes, when the run was stopped. With bypass the same sample read 3.04 mV. The fallback at tt is also the likely cause of the slow testmode samples noted above for the first extraction.

The sequencer's reset flop for code (above) was checked in the same way at ff_hot, where the earlier code of the new flop and inverter cuts into the hold margin of ra. The rf bench with bypass reads 12.681 dB of CW rejection, 2.407 dB of loss and 87.27 ns of wake there, against 12.68, 2.40 and 87.3 in the CI run of f31eed8 with the set flop.

These runs shared the machine with up to 20 others, so their CPU times say little. The rf runs took 40.2 (without) and 34.3 (with) core-minutes at ss_hot and orthogonal 35.3 and 30.0 at ss_hot, each including about 3 minutes of kit-cell extraction and the model's block runs. The fresh-clone CI run of 85674ac with bypass took 58.5 minutes and 21,490 core-seconds on 8 cores and ended SIGNOFF PASS on both configurations. rf took 1,799 to 2,077 s a corner and orthogonal 1,513 to 1,775 s, each with a whole core, so the whole-circuit benches cost about 1.7 core-seconds per simulated nanosecond. That is still twice the rate that the architecture's CPU table assumed, and the README gives the miss.

## The model's plain phase windows drifted on long records

Without block tables, model/paths.py took each path's phase from the time modulo the LO period, and floating-point rounding put a sample that lies on a phase edge into one path in some cycles and into the next in others. The matched loss of the ideal filter moved from 1.629 dB over 6 code periods to 1.716 dB over 16. The phase is now rounded to 1e-9 of a cycle before it is compared, which gives 1.612 and 1.617 dB. The rf bench, `make model` and `make records` use the block runs' conductance tables and were not affected.


## The plate swaps' charge in the model

The model's bridge run now toggles the code twice each way before its gate window and leaves rf open through 1 pF while the plates swap, so that a path holds its voltage and only the swap moves it. Each path's v_a - v_b, read at the rise of its own phase before and after each swap, steps by -0.78 mV where the code turns to 1 and +0.77 mV where it turns to 0 at tt (0.68 to 0.85 mV over the corners). Both plates dip to -107 to -118 mV while they float. The model adds the step to each path at every sign change of the code. In hand runs of the model at the four corners with signoff's headers, the steps moved the CW rejection by less than 0.001 dB and the insertion loss by less than 0.001 dB, so the model's loss stays 0.6 to 1.0 dB below the transistors' for want of the plates' parasitic capacitance.

The first version placed the toggles at fixed times (10 to 25 ns). At 300 MHz the last swap then fell inside the gate window of the last three LO cycles, where one path's rf gate stayed low, and `make records` read 0.94 dB of loss at 300 MHz against 1.43 dB before. The toggles, the open rf and the run length are now counted in LO cycles from en, and the run fails when a path's plates have not swapped back before rf closes and the gate window begins. Moving the toggles also moved the model's CW rejection at 433.92 MHz by up to 0.09 dB (13.534 to 13.575 dB at tt, 11.62 to 11.71 dB at ss_cold), through the gate waveforms, whose timing in the window shifts by about 10 ps.

## The operating point at tt failed on a pivot, not on a node

Without device bypass, the rf deck's operating point at tt fails direct Newton, gmin stepping and source stepping, and ngspice falls back to its transient search. Hand runs of the deck with only an `op` found no bistable or floating node behind it. The same point comes out of Sparse 1.3, of KLU with a nodeset on every node and of KLU with a pivot threshold of 0.1 (`pivrel`, default 0.001), within 0.32 mV on every node and with -11.0 nA from the supply. After gmin stepping only the supply's branch current is left unconverged, swinging between 142 nA and -674 nA while no device current moves by more than 1 fA, so the error comes from the linear solve. About 130 nodes are set by leakage alone (the bridge's switched driver rail vsw at 2.8 mV while the header is off, the flops' stack nodes at 31 to 41 mV, the kit cells' inner nodes) beside wiring of 1 to 3 mΩ. Trivial edits such as six 0 V ammeters in the supplies decide whether the plain point converges.

Bypass let the point converge at tt, but with +51.2 nA from the supply instead of -11.0 nA (nodes within 0.32 mV, so the transient started correctly). With the six ammeters added, bypass converged by gmin stepping onto a false point (run at 0.86 V and 213 mA from the supply). rf, orthogonal and testmode therefore also take `pivrel=0.1`. With both options the operating point at tt converges in 61 iterations to -11.0014 nA, the same as the reference, and a 60 ns slice of the rf deck at tt took the same time points (3,555 against 3,550) and CPU (118.8 s against 118.3 s, run side by side). Hand runs of `signoff sim` in copies of this tree with both options read as follows, against the runs with bypass alone.

| bench and corner | figure | bypass | bypass and pivrel=0.1 |
|---|---|---|---|
| rf, tt | CW rejection (dB) | 12.747 | 12.745 |
| rf, tt | insertion loss (dB) | 2.3025 | 2.3005 |
| rf, tt | wake (ns) | 96.49 | 96.49 |
| rf, ss_hot | CW rejection (dB) | 10.919 | 10.917 |
| rf, ss_hot | insertion loss (dB) | 2.0577 | 2.0581 |
| orthogonal, tt | rejection (dB) | 12.693 | 12.693 |
| orthogonal, tt | power (mW) | 7.4087 | 7.4082 |
| orthogonal, ss_hot | rejection (dB) | 10.972 | 10.973 |
| testmode, ss_hot, worst of 6 samples | read_error_mv | 4.078 | 4.083 |

powerdown and bridge_rf keep plain KLU, since their operating points converge without help.

## CPU against the architecture's table

The table counts core-seconds at the rates of the first CI run, whose rf bench took 1,147 s at tt. This machine is slower. The first circuit's own decks (commit 921ae49, schematic bridge, decks written by `signoff sim` there and run by hand with the same ngspice settings) were run here side by side with the present decks, each pair started together so that both saw the same load of about eight runs.

| deck at tt | present circuit | first circuit | ratio | first CI run | present at the first run's rate |
|---|---|---|---|---|---|
| rf, 1,150 ns | 2,013 s | 2,368 s | 0.85 | 1,147 s | 975 s (table 980) |
| orthogonal, per ns | 1,678 s for 1,000 ns | 2,391 s for 1,150 ns | 0.81 | 1,127 s for 1,150 ns | 791 s for 1,000 ns (table 800) |
| testmode, one sample | 162 to 210 s for 2.925 µs (CI run of 079f0a0) | 449 to 475 s for 7.3 µs | 0.40 | 302 s | 120 s (table 120) |

The first circuit's rf deck took 2,368 s here against 1,147 s on the first CI machine, so this machine runs the same deck about 2.1 times slower at that load (1.8 times in a lighter run of 2,067 s). Counted at the first run's rates, the present circuit therefore meets the table's whole-circuit lines. It costs 0.81 to 0.85 of the first circuit per simulated nanosecond, against the 0.85 that the table assumed, and the rf line includes the model's block runs.

Three ways to cut the whole-circuit runs further were tried in hand runs of `signoff sim` in copies of this tree, and none was taken, since each moved a figure by more than the 0.05 dB that the architecture allows or saved too little:

| change | figure moved | saving |
|---|---|---|
| charge tolerance 1e-12 and a 50 ps step limit | CW rejection at ss_hot 10.917 to 11.096 dB, orthogonal at tt 12.691 to 12.514 dB | 40% of the transient time in a 60 ns slice |
| the same with a 100 ps limit | insertion loss at tt 2.30 to 2.76 dB | 47% |
| a 50 ps step limit alone | CW rejection at ss_hot 10.917 to 10.965 dB, insertion loss at tt 2.303 to 2.277 dB, orthogonal within 0.03 dB | 8 to 11% of the time points in a slice |
| truncation tolerance 14 (default 7) | orthogonal at tt 12.691 to 12.749 dB | 20% of the transient time in a slice |

The 50 ps limit alone stays inside 0.05 dB, but it would raise the worst corner's CW rejection, the figure with the least margin, by 0.048 dB for under a tenth of the time, so the 25 ps limit is kept.

## The first plate make after a wake

After a wake the first ph1 followed run by 0.74 ns while the bridge's driver rail and plate gates needed 1.1 to 1.5 ns, so each path's first RF switch turn-on came 217 to 309 ps before its plate was made (bridge_rf on the extraction). Two more latches in clockgen, one on each clock phase, now hold the clock gate one more ckp period after run, and the first ph1 follows run by about 1.9 ns. The divider is still released while its clock is stopped, and in power-down every latch of the chain is transparent, so run still falls within a gate delay of en. bridge_rf's phases start 1.89 ns after run to match. Hand runs of `signoff sim` at tt with the schematic clockgen then read a wake make margin of +529 ps in bridge_rf and +423 ps in the rf bench's second wake, with the wake at 97.6 ns (96.5 ns before) and CW rejection at 12.77 dB (12.75 dB before). The orthogonal bench's least make margin at tt went from 12 ps to 685 ps.

## The capbank reset loop

A path discharges through both reset switches in series, which gave a time constant of 25.5 ns at tt and 35.1 ns at ss_hot in benches/blocks/capbank_tb.sp with 24 µm switches, and a 100 ns sleep left several percent of the voltage. The switches are now 40 µm each (four 10 µm fingers), which gives 16.5 ns at tt, and a path is reset within 1% after 68 ns. The same deck read 22.5 ns at ss_hot, but its plain ss section keeps the typical MIM value, and the section on drawing capbank below gives the corner's own figures. The reset inverter's NMOS was widened to 2 µm, so that the 0.55 pF of switch gates is released within 1 ns of run.

## Power in place

The orthogonal bench now reads each block's supply through a 0 V source in the top netlist. In a hand run of `signoff sim` at tt with code B (schematic clockgen and capbank, extracted bridge), clockgen draws 1.383 mW, the sequencer 0.223 mW and the bridge 5.802 mW of 7.407 mW, while clockgen's block bench reads 0.77 mW. The block bench loads each phase with 25 fF, but in place each phase carries the 20 fF line estimate, about 88 fF of the bridge's own extracted wiring and 16 to 20 µm of gate, about 135 fF in all. Charging it at fLO takes about 0.6 mW, which is spent in clockgen's supply on the bridge's behalf. The architecture's 0.8 mW line for clockgen therefore cannot be met by clockgen's own sizing. It would need shorter phase wiring inside the bridge or a phase buffer in each path, which moves the same power into the bridge's line. With the synchronizer, latches, divider and receivers sized for the drawn wiring, the schematic clockgen draws 1.469 mW in place at tt (fresh-clone CI run of e48846c), and the whole IP 7.494 mW.

## Skew between paths at the RF gates

The orthogonal bench's skew (each path's mean RF gate rise at VDD/2 against its quarter-cycle slot) read 8.1 ps at tt in a hand run of `signoff sim` with the schematic clockgen and capbank and the extracted bridge, against the budget's 5 ps. bridge_rf, whose phases come from ideal sources, reads 0.6 ps, so the bridge itself is symmetric. In place ph2 and ph3 carry 19.6 µm of gate in the bridge against 15.8 µm on ph1 and ph4, because they also clock the retime flops, and every phase edge into its 135 fF is about five times slower than into the block bench's 25 fF, so small differences in load show as skew. The per-path offsets at tt are -5.2, +3.0, -2.5 and -0.5 ps. The model's gate run, clockgen's schematic straight on the extracted bridge, shows the same pattern at clockgen's outputs: ph2 and ph3 come 3.7 to 3.8 ps late for their extra gate load, and the two phases from clk_p come about 4 ps after those from clk_n although clk_p and clk_n themselves rise within 0.3 ps. A hand run of that deck with 7 fF on ph1 and ph4, about the gate load of a retime flop's clock, brought the spread at clockgen's outputs from 7.1 to 3.8 ps, which shows that dummy loads on ph1 and ph4 would take the load part out. It was not built in this step, because clockgen's drawing was in progress. In the CI run the skew is also over its 10 ps budget at ss_cold (see the README). With the phase gates and output inverters at two thirds (section on the drawn clockgen's power below), a hand run of the orthogonal bench at tt read 11.0 ps against 7.5 ps before, since the weaker outputs show the unequal phase loads more; the dummy loads on ph1 and ph4 are still not built.

## Drawing capbank

Each path is an array of 20 by 11 units (616 by 338 µm), and the four arrays are mirrored about both of the bridge's axes with their plate pins facing the bridge, so every plate wire to the bridge is 25.2 µm long. The b plate enters on metal5 and goes down through via4 and via3 arrays into a metal3, metal4 and metal5 spine along the array's inner edge, and the a plate crosses that spine on metal5 into the metal4 and metal5 over the units. layout/capbank.py writes each plate's resistance into build/layout/capbank_wiring.spice: 0.088 Ω for a and 0.112 Ω for b at tt, and 0.123 and 0.157 Ω at ss_hot, inside the 0.15 and 0.2 Ω of the core budget. These failures were found while drawing it:

- The first drawing left 1.0 µm between the a and b metal5 against the 1.6 µm rule. The space is now a named constant.
- The reset inverter was placed at minus half its width, off the 5 nm grid, which made a via2 of 0.195 µm. Its placement is snapped.
- A vss crossing in metal1 overlapped the flipped inverter's output column and shorted set to vss in LVS. The crossing was moved.
- The reset switches were first two devices with single drain vias, about 8 Ω in the reset loop. Each path's pair now shares one diffusion, with via arrays on the drains.
- The set line first ran the full height of every quadrant, and its dead ends loaded set by 0.145 pF. It now runs only as far as the lower switches (0.089 pF).

Two effects of the extraction are known and not corrected. Magic counts the metal4 over metal3 inside every MIM unit as 17.8 pF of wiring capacitance from a to b per path, so every extracted run sees each path about 4% high (466.7 against 448.8 pF at ss_hot). The extraction also carries 2.85 pF from each b plate to the substrate, so the estimated 2.5 pF bottom-plate capacitors of circuits/olesift.spice were removed, while bridge_rf, whose capbank is the schematic, keeps them.

With signoff's corner models the reset loop's time constant is 16.5 ns at tt and 25.0 ns at ss_hot on the schematic (benches/blocks/capbank_tb.sp read 22.5 ns at ss_hot, since its plain ss section keeps the typical MIM value), and 18.0 and 27.0 ns on the extraction. The drawn switch wiring, about 2.4 Ω at tt and 3.5 Ω at ss_hot by hand, is not in the extraction and brings the estimate to about 19 and 28.5 ns. The loop therefore meets 20 ns at tt but not the budget's 25 ns at ss_hot, and the datasheet gives the least sleep that resets a path within 1% at each corner.

## Drawing clockgen

clockgen is drawn by layout/clockgen.py as one logic row, with the phase driver cell (nand, output inverter with its tie-high stack, and the load on its internal node) placed four times in a column beside it. Its outputs leave at the right edge in the bridge's line order (ph2, ph1, ph3, ph4 from the top), 17 µm apart. The drawing is 187 by 67 µm (12,607 µm²). These failures were found while drawing it:

- The first drawing never woke. Long tracks put 50 to 60 fF on rxp and rxp_b, and the minimum receivers never reached full swing at 868 MHz. The devices of each gate are now placed from a common edge, each receiver sits between the latches it clocks, and the tracks beside rxp, rxp_b, rxn and rxn_b are kept free. The receivers are five times their first sizes, since at three times they still missed the quarter-period first pulse after en at ss_hot.
- At their first sizes the synchronizer slipped one or two ckp periods at ss_hot, with about 10 fF on each node. The synchronizer, wake and clock-gate latches are three times their first sizes.
- The divider miscounted at every corner with 20 to 30 fF on i, q, i_b and q_b (ph1's period was 5.78 ns instead of 2.30 ns at tt). Its latches are three times their first sizes, and the driver column moved beside the logic row with clk_n and clk_p of equal length.
- At ss_cold the first ph1 came one ckp period late, because the drawn run_int line reached the wake latch too late. The run driver is twice its first size.
- ph1_b's lo_hold PMOS was the only device of the phase nodes' loads at L = 0.15 µm, so one driver cell could not carry equal loads. It is at 0.18 µm like the others.
- DRC found overlapping vias where a vdd stub met the rail's via array, metal3 spacing on the bus, and metal3 minimum area on the jog vias.

clockgen_rf, the drawn clockgen driving the extracted bridge with capbank's schematic, reads 12.20, 10.43 and 12.55 dB of CW rejection at tt, ss_hot and ff_hot in the fresh-clone CI run of e48846c, against bridge_rf's 12.55, 10.47 and 12.50 dB, so the locked row is met. Three of its other figures miss their budgets, and the whole circuit therefore keeps clockgen's schematic for now.

- clockgen draws 2.14 mW at tt in that bench (1.91 at ss_hot, 2.45 at ff_hot). clk_n and clk_p carry 32 fF of wire each and the divider outputs 19 to 26 fF, all switched at 2fLO or fLO. The schematic in place draws 1.47 mW, and the whole circuit at 7.49 mW would pass the 8 mW power row by about 0.2 mW with the drawn clockgen.
- With the first run buffer, the first plate make after the bench's wake came 251 ps after the RF switch turned on at tt and 186 ps at ss_hot, while ff_hot had 256 ps to spare (a later section gives the run buffer's repair and its figures). The bench wakes once from its operating point, and run reaches the bridge through the drawn run buffer, while the rf bench's second wake with the schematic clockgen has 423 ps to spare at tt.
- The skew between paths at the RF gates is 12.1 ps at tt (11.1 at ss_hot, 8.7 at ff_hot), and about 10 ps already at clockgen's outputs. ph2 and ph4, which come from clk_p, arrive 7 to 10 ps after ph1 and ph3, while lumped 25 to 60 fF loads on the same extraction give about 4 ps. The cause has not been found.
- At ss_cold, which clockgen_rf does not run, a hand run with the drawn clockgen showed an irregular first cycle after a wake (the first ph2 0.82 ns after ph1 and the first ph3 one LO period late), which the schematic does not show.

## The powerdown transient stalled at ff_hot

With the resized clockgen and capbank's extraction, the powerdown deck at ff_hot stopped at 36.9 ns with a time step too small on clockgen's run buffer, and only its DC point was printed. The deck now takes the same KLU pivot threshold as the rf benches (`pivrel=0.1`), and a hand run of `signoff sim` at ff_hot then read 2.25 µA over its window and 1.60 µA at its DC point.

## The drawn run buffer was late for the first ph1

In clockgen_rf at tt the drawn clockgen brought run to the bridge 1.33 ns before the first ph1, against about 1.9 ns for the schematic in place, because the run pin buffer (a 1 µm inverter into a 4 µm one) drives the drawn run wiring while the clock gate takes run_int directly. The run pin buffer is three times its first size, which LVS and DRC of the regenerated layout accept. In the fresh-clone CI run of e48846c clockgen_rf's margin is then +279 ps at tt and +665 ps at ff_hot, but still -291 ps at ss_hot, so the drawn clockgen's first wake is not yet repaired. In the whole circuit, with clockgen's schematic, the rf bench's margin went from +423 to +969 ps at tt, and it reads +613 to +1,080 ps over the four corners.

## The drawn clockgen's power, wake and skew

Three changes to clockgen, each found with hand runs of `signoff sim signoff/clockgen.toml clockgen_rf` and with a short power bench (clockgen alone, 75 fF on each phase, eight LO periods at tt) on Magic's extraction:

- **Power.** Removing the extracted capacitance of one group of nets at a time from the extraction showed where the drawn wiring's 0.61 mW went at tt: 0.21 mW on clk_n and clk_p, 0.12 mW on clk_n_b and clk_p_b, 0.25 mW on the divider's outputs and latch nodes, 0.14 mW on the phase nodes and 0.11 mW on lo_clk's nets (the groups share their coupling, so they sum to more). clk_n and clk_p ran side by side on the bus and in the logic row with 8.4 fF between them, switched in antiphase. The gated clocks, divider and lo_clk now sit in a short row of their own beside the slow logic, and the bus keeps clk_n and clk_p at its two ends, 0.4 fF apart. clockgen_rf then read 2.06 mW at tt (2.14 before). Freed tracks beside the clocks and the divider's outputs, and a quiet track between each driver's clock and data inputs, changed the power bench by less than 0.01 mW and were kept; wider bus and track pitches did not help either and were not kept. The phase gates and output inverters are now two thirds of their first sizes, the gated clocks and divider 0.73 of theirs, and lo_clk's inputs and the phase-node dummies two thirds, with every ratio kept, so the schematic's dead gap stays where it was (9.7 ps at tt in the block bench against 8.3 ps). A hand run of clockgen_rf with these sizes (its tie-high devices then at two thirds too, see below), before the ss_cold repairs (which change no switching node), read 1.84 mW at tt, 1.61 at ss_hot and 2.10 at ff_hot.
- **Wake.** A plate makes about 2.5 ns after run reaches the bridge at ss_hot, and with one wake period the drawn clockgen's first RF switch turn-on came 0.19 to 0.29 ns before it. Two more latches hold the clock gate one more ckp period, the first ph1 now comes four ckp periods after the sampling edge, and every bench's wake timing moved by one period. The same hand runs read +1,407 ps at tt, +837 at ss_hot and +1,841 at ff_hot.
- **Skew.** With clk_n and clk_p apart, the skew at the RF gates in clockgen_rf fell from 12.1 to 5.8 ps at tt (hand run of the new rows before the resizing), and the resized hand runs read 6.0, 2.1 and 3.9 ps at tt, ss_hot and ff_hot.

These failures were found on the way:

- A first try at shielding clk_n from clk_p with the vss bus line between them shorted q_b and enable_n to vss in LVS, since the fast row's metal2 tracks then crossed the vss line's taps at the drivers' rails. clk_p moved to the bus's far end instead.
- The two rows' nwells came 0.6 µm apart across the gap between them, against the 1.27 µm rule (KLayout and Magic). One nwell now covers the gap.

- Output stages at 5.4 µm in two fingers of 2.7 µm stopped the schematic at ff_hot: that width falls into a bin of the kit's nfet model whose mobility is negative at 85 C. The drawing folds fingers to 2.25 µm and did not show it. The tie-high devices stay at 8 µm in 4 µm fingers.
- The block bench on the extraction at ss_cold, which clockgen.toml does not run, woke two ckp periods late. Stage 1 of the synchronizer missed the first pulse (its master's pmos stack and its slave were too slow for the drawn nodes), and run_int reached the first wake latch 50 ps after it closed. The enable inverter, stage 1's master stack, slave gate and output, the run driver's pmos and the ckp clock-gate latch are larger now, and the bench wakes in four periods at all four corners. At ss_cold the drawn clockgen still sets enable_p 0.24 ns after ckp rises, since rxp comes about 0.3 ns after ckp there, so the first clk_p pulse is cut short, the first ph2 lasts 0.24 ns and ph1 comes twice in the first LO cycle. The whole circuit keeps clockgen's schematic, which wakes cleanly at ss_cold.

With the tie-high devices first at two thirds as well (5.4 µm in 2.7 µm fingers, folded in the drawing), hand runs of clockgen_rf read a dead gap at the RF gates of 20.8 ps at tt, 12.3 ps at ss_hot and -4.8 ps at ff_hot, and 10.16 dB of CW rejection at ss_hot. With them back at 8 µm the output falls sooner, and a hand run at ss_hot read 38.9 ps of gap, 13.4 ps of overlap, 1.4 ps of skew, +917 ps of wake make margin, 1.61 mW and 10.39 dB. A weaker output pmos (6 µm against 3.6 µm of nmos) gave the drawn block bench 55 ps of gap at tt and 36 ps at ff_hot, but moved the schematic's gap from 10 to 32 ps at tt, so it was not taken while the whole circuit runs on the schematic. With the whole circuit on the drawn clockgen, a hand run of clockgen_rf at ff_hot with that output (after the clock-gate repair below) read 90.9 ps of gap and -46.5 ps of overlap, but 11.28 dB of CW rejection against 12.89 dB with the committed output, since the phases' on-time shrinks with the gap. It was not taken.

In the fresh-clone CI run of 6de3b38 the drawn clockgen in clockgen_rf reads 12.69, 10.39 and 12.89 dB of CW rejection at tt, ss_hot and ff_hot, 1.84, 1.61 and 2.10 mW, a wake make margin of +1,469, +917 and +1,888 ps, a skew of 6.9, 1.4 and 4.5 ps, and a gap of 39.2, 38.9 and 8.9 ps, so only its gap at ff_hot and its skew at tt miss their budgets there. In the whole circuit, on clockgen's resized schematic, the power row reads 7.30 mW (7.49 before) with clockgen at 1.28 mW in place, CW rejection 12.48, 11.67, 10.61 and 12.55 dB, and the wake make margin +1,794 to +2,304 ps. The schematic's smaller output inverters left the gap at the RF gates at 23.0, 52.8, 12.7 and 4.9 ps at tt, ss_cold, ss_hot and ff_hot (28.9 to 42.3 ps before, at least 21.5 ps) and the skew at 11.0, 17.9, 12.2 and 7.5 ps: into about 135 fF a phase their edges are slower, so the unequal phase loads of the bridge and the output's rise against fall show more than in the block bench, whose 25 fF loads gave the schematic the same gap as before. The model puts the overlap's cost at 0.062 dB at ff_hot, under the 0.1 dB that calls for a repair. The next step is dummy loads on ph1 and ph4 and an output pmos to nmos ratio chosen on the in-place gap rather than the block bench's.

## The drawn clock gates at ss_cold

In the block bench on the drawn clockgen's extraction at ss_cold (`benches/blocks/clockgen_tb.sp`, hand runs), the clock-gate latch for ckp set enable_p 0.24 ns after ckp rose, so the first clk_p pulse was cut short. Probing the nodes showed the same fault, smaller, on the ckn side: enable_n came 0.1 ns after ckn rose, and the first ph1 lasted 410 ps instead of about 540. Each enable must be set within the clock's low half, 0.58 ns, after the latch opens. The latches took their clock from the shared receivers, which clock eight latches over 30 to 40 fF of drawn line and switch 0.2 to 0.33 ns after their pin there. Each latch then drove its enable through two inverters, the first of which also carried the stop of both receivers (14 µm of gates).

- A separate inverter for the receivers' stop alone left enable_p 0.2 ns late.
- A faster shared receiver (its pin pmos and output nmos doubled) brought rxp's fall 0.14 ns earlier. But it shortened the synchronizer's first pulse after en to 0.14 ns, and stage 1 missed it. It was not kept.
- Each clock-gate latch now has a small receiver of its own on its pin. It latches the inverse of its data, so one inverter sets its enable, and its keeper is minimum size, so that the opening pass gate wins at once. The clock-gate latches sit at the end of the slow row, beside the fast row that their enables cross to.
- A first cut of this took the ckn gate latch's store node as the ckp gate latch's data. Opening the ckp gate latch then shared its charge with that undriven node and held both near 0.6 V, so enable_p came later than before. The data is now the ckn gate latch's keeper inverter output, which is driven.

With these changes, the block bench at ss_cold sets enable_n 0.24 ns before ckn rises and enable_p 0.28 ns before ckp rises. The first ph1 lasts 541 ps at ss_cold (410 before) and 543 ps at ss_hot (506 before). The first ph1 still comes four ckp periods after the sampling edge at all four corners, and the steady-state gap, overlap and power of the bench moved by less than 1 ps and 0.001 mW. DRC and LVS of the regenerated layout are clean. The block grew from 209.7 x 66.3 µm (13,896 µm²) to 228.2 x 66.3 µm (15,128 µm²). In the fresh-clone CI run of 833aaca the drawn clockgen in clockgen_rf reads 12.70, 10.38 and 12.89 dB of CW rejection at tt, ss_hot and ff_hot, with a wake make margin of +1,471, +887 and +1,884 ps. The whole circuit, on clockgen's schematic with the same changes, reads 12.48, 11.62, 10.61 and 12.56 dB at tt, ss_cold, ss_hot and ff_hot, with a wake make margin of +1,806 to +2,312 ps, within 0.05 dB and 20 ps of the run of 6de3b38.

## The drawn clockgen in the whole circuit

With the clock gates repaired, a hand run of `signoff run signoff/olesift.toml` on the same tree, with clockgen's layout key added so that every whole-circuit bench simulated clockgen's extraction, passed 13 of its 16 spec items. The three rows it missed are all at ss_hot:

- function_corners and cw_rejection: 9.86 dB, against 10.
- orthogonal_rejection: 9.82 dB, against 10.

The CI runs of 6de3b38 and 833aaca, with the schematic, read 10.61 and 10.72 dB there. The run's other figures with the drawn clockgen:

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| CW rejection (rf, dB) | 12.56 | 10.47 | 9.86 | 12.76 |
| orthogonal rejection (dB) | 12.31 | 10.42 | 9.82 | 12.51 |
| gap at VDD/2, RF gates (ps) | 39.1 | 81.9 | 37.7 | 9.6 |
| overlap above 0.5 V (ps) | 6.9 | -35.4 | 14.4 | 37.1 |
| skew (ps) | 6.0 | 11.0 | 2.6 | 3.5 |
| wake make margin (ps) | +1,942 | +1,315 | +1,479 | +2,103 |
| clockgen in place (mW) | 1.86 | 1.58 | 1.63 | 2.12 |

- The power row read 7.88 mW at tt, against 8.
- Power-down current read 2.05 µA.
- The test readings were 1.95 to 4.88 mV.
- The phase margin was at least 65.1 degrees.

The plate make and break margins were within 10 ps of the schematic's at ss_hot (352 and 796 ps, against 346 and 760). The model's CW rejection at ss_hot fell with the transistors' (9.56 dB, against 10.61 with the schematic). The plain difference is the shape of the phases: the drawn phases reach the RF gates with 37.7 ps of gap at ss_hot, against 12.7 ps for the schematic.

- A weaker output pmos widened the gap to 90.9 ps at ff_hot and cost 1.6 dB in clockgen_rf (see "The drawn clockgen's power, wake and skew"), so a wider gap costs rejection.
- Yet in clockgen_rf at ss_hot, with capbank's schematic and the code from a bench source, the drawn clockgen's 38.7 ps read 10.38 dB, against 10.47 dB for bridge_rf with 6.5 ps of ideal phase gap.

So the cost of the gap may depend on the drawn capbank or on the code's timing from the sequencer, and that is not yet found.

The block bench at ss_hot shows two differences between the drawn clockgen and its schematic: 44.7 ps of gap against 15.2, and lo_clk 117 ps after ph3 against 43. The whole circuit therefore keeps clockgen's schematic. This is the first recorded attempt at the drawn clockgen in the whole circuit, and signoff/pending keeps it open. The next step is to narrow the drawn gap at the slow corners: the phases' rise comes through two nmos stacks and two pmos at l 0.18, and their fall through two single pmos and two nmos stacks, so the two edges' delays part at low overdrive.

A second attempt was made in hand runs after the CI run of 833aaca. The drawn clockgen took three output-inverter sizes, each on all four phase drivers, and each size was run through `signoff sim signoff/olesift.toml rf --corner ss_hot` with clockgen's layout key. Only ss_hot was run, so the other corners, the power row and orthogonal_rejection are not known for these sizes.

| output inverter (pmos, nmos) | block bench gap at ss_hot (ps) | CW rejection (dB) | insertion loss (dB) |
|---|---|---|---|
| 8, 2.7 (the committed sizes) | 44.7 | 9.86 | 1.92 |
| 8, 2.0 | 30.6 | 10.54 | 2.67 |
| 10, 2.7 | 31.3 | 10.65 | 2.43 |
| 9, 2.2 | 30.2 | 10.63 | 2.70 |

The block bench gap comes from `benches/blocks/clockgen_tb.sp` on each extraction. All three sizes meet the 10 dB rows at ss_hot, so a narrower gap at the slow corners recovers the rejection. The insertion loss rose with it, while staying far inside its 4.5 dB row. The wider pmos adds power, 0.026 mW in the block bench at tt (1.285 against 1.259 mW). The next step is to run the whole configuration on one of these sizes.

## Path 3's capture of rb had little setup margin

rb, the six-NAND flop that retimed the code on ph2 for paths 3 and 4, left path 3 half an LO cycle (1,152 ps at 433.92 MHz, 1,111 ps at 450 MHz) before its flop samples rb on ph4, and rb's rising q takes four gates (clk to n2, i, ib and q) and the drawn r line. Hand runs on the tree of the commit that added code_slips (extracted bridge, 433.92 MHz), reading rb at VDD/2 against the phases at the bridge's input:

- orthogonal bench at ss_cold with clockgen's schematic: rb rose 813 ps after ph2, 327 ps before ph4, and fell 575 ps after ph2;
- the rf bench's deck at ss_cold with clockgen's layout key, first 100 ns: rb rose 943 ps after ph2, 185 ps before ph4, and fell 642 ps after ph2.

A hand deck of bridge_dff (kit models, d from a 1.5/3 µm inverter into 100 fF, a clock with a 300 ps ramp, q and qb into 20 fF, bisected to 2 ps; not committed) takes a rising d that crosses VDD/2 at least 65 ps before the clock at ss_cold, 58 ps at ss_hot, 36 ps at tt and 27 ps at ff_hot. So the drawn clockgen at ss_cold left about 80 ps at 450 MHz over that setup, before the extraction's own loads on the path flop, and nothing in the benches read it. code_slips read 0 in each of these runs and in the orthogonal bench at tt (clockgen's schematic) and at ss_cold and ss_hot (clockgen's layout key), and the first 94 ns of the rf deck's wake above, run with the gates saved and read with the same measure for code A, had none either. The cause is the plan's budget: the hand deck that sized bridge_dff had ideal 50 ps clock edges, while the phases reach the bridge with about 240 ps from 10 to 90% at ss_cold.

The first repair made rb a latch of four NAND gates open while ph1 is high, clocked straight from ph1. It passes the code, which reaches the bridge about 0.3 ns before ph1 at ss_cold, soon after ph1 rises, three quarters of a cycle before path 3's ph4, and it still closes at the end of ph1, so the sequencer keeps its three quarters of a cycle and the flow's output delay on code stands. Path 4 samples rb on the ph1 rise that opens it and keeps the old code, as path 2 does with ra. With clockgen's schematic the orthogonal bench read 0 slips and 12.75, 11.96, 10.89 and 12.63 dB at tt, ss_cold, ss_hot and ff_hot, and the skew fell to 4.9, 8.8, 5.5 and 3.6 ps. But the latch moved 3.36 µm of gate from ph2 to ph1, and with clockgen's layout key the orthogonal bench read 10.20 dB at ss_cold and 9.65 dB at ss_hot (10.42 and 9.82 before) with 21.7 and 19.6 ps of skew. It worsened a listed miss by 0.17 dB, so it was left out.

The repair that was kept clocks the latch through two small inverters, so that ph1 carries 1.05 µm of gate, and adds a dummy inverter of 3.78 µm, the clock gates of the flop that rb was, on ph2, so that every phase line keeps its load. The retime output's edges against the phases, from the orthogonal bench's code_setup_rb_ps, code_hold_rb_ps, code_setup_ra_ps and code_hold_ra_ps (hand runs of `signoff sim signoff/olesift.toml orthogonal` on the extraction with clockgen's schematic, last code period):

| corner, fLO | rb before path 3's ph4 (ps) | rb after the ph1 rise that path 4 keeps (ps) | ra before path 1's ph2 (ps) | ra after the ph3 rise that path 2 keeps (ps) | code_slips | orthogonal rejection (dB) |
|---|---|---|---|---|---|---|
| tt, 433.92 MHz | 951 | 552 | 1014 | 474 | 0 | 12.54 |
| ss_cold, 433.92 MHz | 690 | 740 | 780 | 601 | 0 | 11.75 |
| ss_cold, 450 MHz | 628 | 739 | 722 | 598 | 0 | 11.51 |
| ss_hot, 433.92 MHz | 723 | 720 | 806 | 605 | 0 | 10.75 |
| ff_hot, 433.92 MHz | 1113 | 452 | 1168 | 386 | 0 | 12.47 |
| ff_hot, 300 MHz | 1908 | 452 | 1954 | 386 | 0 | not read |

rb's rising edge now comes about 1.04 ns after ph1 at ss_cold, so path 3 has at least 628 ps over the hand deck's 65 ps of setup at 450 MHz, and every path flop keeps the old code with at least 386 ps of hold at ff_hot. At 300 MHz the bench's signal is aligned for 433.92 MHz (its en-to-ph3 delay is a fixed 6.24 ns), so that run's losses are not read. With clockgen's layout key (hand runs on the tree of 8030409) the orthogonal bench read 10.37 dB at ss_cold and 9.79 dB at ss_hot (10.42 and 9.82 before) with 0 slips, and the rf bench read 10.34 and 9.77 dB of CW rejection (9.86 at ss_hot on the tree of 833aaca). bridge_rf, capbank_rf and clockgen_rf at ss_hot read 10.48, 10.27 and 10.37 dB (10.47, 10.26 and 10.38 in the CI run of 833aaca).

Two faults were found while drawing rb's latch in layout/bridge.py, each caught by signoff's DRC or LVS on the bridge:

- LVS found one pfet short of the schematic and ck merged with sn. x2 took ck on contact row 0 and sn on row 1 at the same (left) pad, and an internal net on row 0 rises on metal2 to its track through the row-1 pad above it. sn now enters x2 at its right pad.
- DRC found metal3 spacing faults between two vias 0.775 µm apart on sn's track (x2's right pad and x3's left pad), whose pads left a notch of 0.275 µm. Vias of one track closer than 1 µm now share one pad. The first latch, which took clk at both of those pads, showed the same fault at the ph1 line.

## clockgen_rf stopped at ff_hot

In the fresh-clone CI run of 7dbe032, clockgen_rf at ff_hot stopped at 47.8 ns with a time step too small, after its operating point had failed both gmin steppings and settled by source stepping, so signoff/clockgen.toml ended SIGNOFF FAIL while every other configuration passed. Three hand runs of the same deck in the same compatibility mode (klu's default pivot threshold, pivrel 0.1, and pivrel 0.1 with device bypass) all finished and read 12.99 dB of CW rejection within 0.003 dB; with pivrel 0.1 the operating point settles by dynamic gmin stepping. The failure did not repeat, so its cause was not found. The bench now takes the whole-circuit benches' pivot threshold (pivrel 0.1), which moved the hand run's CW rejection by 0.0007 dB.
