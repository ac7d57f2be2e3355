yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/sequencer
file mkdir $out

# cells kept out of the netlist, and every size above the smallest
set dont_use {}
foreach pattern {*clk* *lpflow* *probe* *tap* *decap* *fill* *diode* *dly* *macro* *conb* *_2 *_4 *_6 *_8 *_12 *_16} {
    lappend dont_use -dont_use sky130_fd_sc_hd__$pattern
}

read_liberty -lib $liberty
read_slang rtl/sequencer.sv
synth -flatten -top sequencer

dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

check -assert
tee -q -o $out/sequencer.stat stat -liberty $liberty
write_json $out/sequencer.json
write_verilog -noattr $out/sequencer.v
