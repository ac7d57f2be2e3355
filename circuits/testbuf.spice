* test buffer

.subckt testbuf_amp inp inn out buf_en vdd vss

* enable
* minimum size, it only holds gates
xmpinv enb buf_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmninv enb buf_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bias switch, ron of a few kohm against 32 kohm
xmnen nr buf_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* power-down holds, small since they only clamp a gate
xmpoff pbias buf_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnhold g2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* supply header for every lvt pmos, 7 mV drop at tt
* hvt, so the 1 mm of lvt pmos behind it does not leak in power-down at ff_hot
xmph vddb enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=300 l=0.15 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3

* bias reference
* 32 kohm, 34 uA at tt
xrb pbias nr vss sky130_fd_pr__res_high_po w=0.35 l=31
* 4 fingers of 10/1 um, so every mirror runs near gm/id 10 at tt
xmpb pbias pbias vddb vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* input stage
* 71 uA at tt, 0.54 V above its saturation voltage at ss_cold
xmpt cs pbias vddb vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=6 ad=11.6 as=15.47 pd=81.74 ps=109
* 640 um2 each, so the pair adds 0.5 mV of offset sigma at 12.8 mV um, and l = 4 um for gain at ff_hot
xmp1 d1 inn cs cs sky130_fd_pr__pfet_01v8_lvt w=160 l=4 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9
xmp2 d2 inp cs cs sky130_fd_pr__pfet_01v8_lvt w=160 l=4 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9
* regular vt for its output resistance, short enough that the mirror pole stays well above the crossover
xmn3 d1 g1 vss vss sky130_fd_pr__nfet_01v8 w=93 l=3.5 nf=8 ad=13.48 as=16.86 pd=95.32 ps=119.1
xmn4 d2 g1 vss vss sky130_fd_pr__nfet_01v8 w=93 l=3.5 nf=8 ad=13.48 as=16.86 pd=95.32 ps=119.1

* level shift
* the pair drains sit 0.25 V under the gates they drive (0.29 V at ff_hot), which leaves the pair 0.42 V at ff_hot
* 5.8 uA sources, long so their mismatch stays small beside the pair's
xmpx1 g1 pbias vddb vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xmpx2 g2 pbias vddb vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* 43 kohm, low enough that the pole at the pair drain stays clear of the loop
xrl1 g1 d1 vss sky130_fd_pr__res_high_po w=0.35 l=42
xrl2 g2 d2 vss sky130_fd_pr__res_high_po w=0.35 l=42

* output stage
* 445 uA at tt for 8.7 mS of output gm against the 52 pF load, l = 1.5 um for gain
xmpo out pbias vddb vdd sky130_fd_pr__pfet_01v8_lvt w=780 l=1.5 nf=52 ad=113.1 as=117.4 pd=795.1 ps=825.7
* gm/id 24 at ss_cold puts 2 id/gm at 84 mV, and 2 pF of gate keeps the second pole high
xmno out g2 vss vss sky130_fd_pr__nfet_01v8 w=624 l=0.65 nf=48 ad=90.48 as=94.25 pd=637.9 ps=664.5

* miller compensation
* 5.8 pF sets the crossover near 8 MHz at tt and 5.6 MHz at ss_hot
* rz of 2.8 kohm puts a left half plane zero near 10 MHz, against the second pole with 50 pF
* a larger rz lifts the loop gain with 5 pF above one past the zero, and 4.4 kohm leaves under 35 degrees
xrz g2 nz vss sky130_fd_pr__res_high_po w=1.41 l=11
xcc nz out sky130_fd_pr__cap_mim_m3_1 w=54 l=54

.ends testbuf_amp

.subckt testbuf in out buf_en vdd vss
xamp in out out buf_en vdd vss testbuf_amp
.ends testbuf
