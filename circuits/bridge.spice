* code-steered switch bridge

.subckt bridge_inv in out vdd vss wn=1 wp=2
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends bridge_inv

.subckt bridge_nand2 a b out vdd vss wn=2 wp=2
xna out a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends bridge_nand2

.subckt bridge_nor2 a b out vdd vss wn=1 wp=4
xna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends bridge_nor2

.subckt bridge_nand3 a b c out vdd vss wn=1.26 wp=0.84
xna out a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc out c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends bridge_nand3

* rising-edge flop of six nand gates, q forced high while run is low
* clock to q is three or four gates: 0.72 ns at ss_cold into 100 fF, against 1.7 ns for the kit's dfsbp_1
* the latch gates stay small and unloaded; q and qb come from inverters sized for the r line
* inputs listed in finger order, the first next to the output
.subckt bridge_dff d clk run q qb vdd vss
x4 d n3 n4 vdd vss bridge_nand2 wn=0.84 wp=0.84
x1 run n4 n2 n1 vdd vss bridge_nand3 wn=1.26 wp=0.84
x2 clk n1 n2 vdd vss bridge_nand2 wn=0.84 wp=0.84
x3 clk n2 n4 n3 vdd vss bridge_nand3 wn=1.26 wp=0.84
x5 run n2 ib i vdd vss bridge_nand3 wn=1.26 wp=0.84
x6 i n3 ib vdd vss bridge_nand2 wn=0.84 wp=0.84
* 100 fF of r line in about 0.15 ns at ss
xoq ib q vdd vss bridge_inv wn=1.5 wp=3
xob i qb vdd vss bridge_inv wn=1.5 wp=3
.ends bridge_dff

* latch of four nand gates, open while clk is high, q forced high while run is low
* clk reaches both input gates through two small inverters, so that its phase line carries 1.05 um of
* gate instead of the latch's 3.36; rn takes ck alone when d is low, sn when d is high
* the latch gates are the flop's sizes; q and qb come from the flop's inverters for the r line
* dummy is a load of 3.78 um of gate, the clock gates of the flop that rb was on ph2, so that the
* phase lines carry the loads they had
* inputs listed in finger order, the first next to the output
.subckt bridge_latch d clk dummy run q qb vdd vss
xk1 clk ck1 vdd vss bridge_inv wn=0.42 wp=0.63
xk2 ck1 ck vdd vss bridge_inv wn=0.84 wp=1.26
x1 d ck sn vdd vss bridge_nand2 wn=0.84 wp=0.84
x2 ck sn rn vdd vss bridge_nand2 wn=0.84 wp=0.84
x3 run sn ib i vdd vss bridge_nand3 wn=1.26 wp=0.84
x4 i rn ib vdd vss bridge_nand2 wn=0.84 wp=0.84
xoq ib q vdd vss bridge_inv wn=1.5 wp=3
xob i qb vdd vss bridge_inv wn=1.5 wp=3
xdum dummy dn vdd vss bridge_inv wn=1.68 wp=2.1
.ends bridge_latch

* one path: code flop, two rf switch drivers, break-before-make plate drivers, four switches
* phase and flop on vdd, drivers on the switched rail vsw
.subckt bridge_path rf a b ph clk r set run q vsw vdd vss
xflop r clk run q qb vdd vss bridge_dff

* rf switch drivers, ph and code, fan-out about 4 per stage into 0.3 pF
* nand pull-down widened so the rising gate edge keeps pace with the falling one
xna ph q na vsw vss bridge_nand2 wn=3 wp=3
xa1 na na1 vsw vss bridge_inv wn=2.5 wp=3
* 4.8 um nmos, drawn as four fingers, since 6 um in fingers lands in a bin with no valid model
xa2 na1 na2 vsw vss bridge_inv wn=4.8 wp=16
xa3 na2 ga vsw vss bridge_inv wn=30 wp=70
xnb ph qb nb vsw vss bridge_nand2 wn=3 wp=3
xb1 nb nb1 vsw vss bridge_inv wn=2.5 wp=3
xb2 nb1 nb2 vsw vss bridge_inv wn=4.8 wp=16
xb3 nb2 gb vsw vss bridge_inv wn=30 wp=70

* plate drivers, each gate waits for the other plate switch to be off
xpa q gpb npa vsw vss bridge_nor2 wn=1 wp=4
xpa1 npa npa1 vsw vss bridge_inv wn=4 wp=8
xpa2 npa1 gpa vsw vss bridge_inv wn=20 wp=40
xpb qb gpa npb vsw vss bridge_nor2 wn=1 wp=4
xpb1 npb npb1 vsw vss bridge_inv wn=4 wp=8
xpb2 npb1 gpb vsw vss bridge_inv wn=20 wp=40

* gates held at vss by powered devices while vsw is down
xka ga set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkb gb set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkpa gpa set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkpb gpb set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rf switches, ron*w 723 ohm*um at tt and 1000 at ss_hot, 2.4 ohm and 3.3 ohm
xsa rf ga a vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=30 ad=43.5 as=43.5 pd=348.7 ps=348.7
xsb rf gb b vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=30 ad=43.5 as=43.5 pd=348.7 ps=348.7

* plate switches, 0.8 ohm at tt and 1.1 ohm at ss_hot, toggled at most 12 times a code period
xta a gpa vss vss sky130_fd_pr__nfet_01v8_lvt w=900 l=0.15 nf=90 ad=130.5 as=130.5 pd=1046 ps=1046
xtb b gpb vss vss sky130_fd_pr__nfet_01v8_lvt w=900 l=0.15 nf=90 ad=130.5 as=130.5 pd=1046 ps=1046
.ends bridge_path

.subckt bridge rf a1 a2 a3 a4 b1 b2 b3 b4 ph1 ph2 ph3 ph4 code run vdd vss
* drives the 0.7 pF header gate, so the plate drivers are up before the first phase after a wake
xset run set vdd vss bridge_inv wn=8 wp=8

* driver header, hvt for power-down leakage
xhd vsw set vdd vdd sky130_fd_pr__pfet_01v8_hvt w=480 l=0.15 nf=48 ad=69.6 as=69.6 pd=594 ps=594
* local charge for the switch edges, 40 pF
xdc vsw vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=8

* code retime: ra on ph3 for paths 1 and 2, rb for paths 3 and 4
* rb is a latch open while ph1 is high, so it passes a code that arrives before ph1 soon after ph1's
* rise, three quarters of a cycle before path 3 samples it on ph4, and holds from ph1's fall, which
* leaves the sequencer three quarters of a cycle from its lo_clk edge as a flop on ph2 did
* path 4 samples rb on the ph1 rise that opens it and takes the old code, as path 2 does with ra
xra code ph3 run ra rab vdd vss bridge_dff
xrb code ph1 ph2 run rb rbb vdd vss bridge_latch

* path i takes its code on the rise of the next phase, right after its own phase ends
xp1 rf a1 b1 ph1 ph2 ra set run q1 vsw vdd vss bridge_path
xp2 rf a2 b2 ph2 ph3 ra set run q2 vsw vdd vss bridge_path
xp3 rf a3 b3 ph3 ph4 rb set run q3 vsw vdd vss bridge_path
xp4 rf a4 b4 ph4 ph1 rb set run q4 vsw vdd vss bridge_path
.ends bridge
