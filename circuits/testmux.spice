* test multiplexer

.subckt testmux a1 a2 a3 a4 sel1 sel2 sel3 sel4 mux vdd vss
* narrow gates keep the off load on each 400 pF plate near 1 fF, ron of a few kohm only drives the buffer gate
xm1 a1 sel1 mux vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 a2 sel2 mux vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3 a3 sel3 mux vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 a4 sel4 mux vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends testmux
