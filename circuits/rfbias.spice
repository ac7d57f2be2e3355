* rf input bias
.subckt rfbias rf vss
* two 0.35 x 16 um segments at 325 ohm/sq, 34 kohm at tt
* against the 50 ohm source it lowers the 200 mV test level by 0.3 mV
xr1 rf n1 vss sky130_fd_pr__res_high_po w=0.35 l=16
xr2 n1 vss vss sky130_fd_pr__res_high_po w=0.35 l=16
.ends rfbias
