* baseband capacitor bank

* one path, 220 units of 30 x 30 um at 2 fF/um^2, about 400 pF
* top plate on a, the metal3 bottom plate on b
.subckt capbank_path a b set vss
xc a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=220
* reset to vss while run is low: 40 um each, so that both in series with 400 pF give tau 16.5 ns at tt
* and 25 ns at ss_hot with the corner's high mim value
xra a set vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=43.5 ps=43.5
xrb b set vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=43.5 ps=43.5
.ends capbank_path

.subckt capbank a1 a2 a3 a4 b1 b2 b3 b4 run vdd vss
* reset drive, 0.55 pF of switch gates, released within 1 ns of run
xn set run vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp set run vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1 a1 b1 set vss capbank_path
xc2 a2 b2 set vss capbank_path
xc3 a3 b3 set vss capbank_path
xc4 a4 b4 set vss capbank_path
.ends capbank
