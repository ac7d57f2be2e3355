* test buffer

.subckt testbuf_amp inp inn out buf_en vdd vss

* enable
* minimum size, it only holds gates
xmpinv enb buf_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmninv enb buf_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bias switch, ron of a few kohm against 120 kohm
xmnen nr buf_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* power-down holds, small since they only clamp a gate
xmpoff pbias buf_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnhold g2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias reference
* 4 x 30 kohm, 9.5 uA at tt with the diode at 0.65 V
xrb1 pbias rb1 vss sky130_fd_pr__res_high_po w=0.35 l=29
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=29
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l=29
xrb4 rb3 nr vss sky130_fd_pr__res_high_po w=0.35 l=29
* 5 units of 4/2 um, gm/id 8.7 at tt, so the mirror ratios hold
xmpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74

* input stage
* 2 units, 3.9 uA at tt, 0.74 V above its vdsat at ss_cold
xmpt cs pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 43 um2 each, since the kit's lvt pmos matches at about 12.8 mV um, not 8.3 (gm/id 11.8 at tt)
xmp1 d1 inn cs cs sky130_fd_pr__pfet_01v8_lvt w=14.4 l=3 ad=4.176 as=4.176 pd=29.38 ps=29.38
xmp2 d2 inp cs cs sky130_fd_pr__pfet_01v8_lvt w=14.4 l=3 ad=4.176 as=4.176 pd=29.38 ps=29.38
* 220 um2 each keeps the load near 1 mV of offset sigma, gm/id 16 at tt
xmn3 d1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=22 l=10 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16
xmn4 d2 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=22 l=10 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16

* level shift
* both drains sit 0.12 V under the gates they drive, so the pair stays saturated at ff_hot
* 0.7 uA sources, long so their mismatch adds under 0.4 mV of offset
xmpx1 g1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmpx2 g2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xrl1a g1 rl1 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrl1b rl1 d1 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrl2a g2 rl2 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrl2b rl2 d2 vss sky130_fd_pr__res_high_po w=0.35 l=80

* output stage
* 20 units, 40 uA sets the second pole against the 52 pF load
xmpo out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
* gm/id 21 at ss_cold puts 2 id/gm at 0.096 V, and its vgs matches the load so the systematic offset stays under 0.3 mV
xmno out g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=160 l=4 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22

* miller compensation
* 6 pF sets the loop near 0.5 MHz, 1 mV settling in 1.3 us, rz of 8.5 kohm moves the zero into the left half plane
xrz g2 nz vss sky130_fd_pr__res_high_po w=0.35 l=8
xcc nz out sky130_fd_pr__cap_mim_m3_1 w=55 l=55

.ends testbuf_amp

.subckt testbuf in out buf_en vdd vss
xamp in out out buf_en vdd vss testbuf_amp
.ends testbuf
