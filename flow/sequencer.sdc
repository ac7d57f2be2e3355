current_design sequencer

set period 2.222

create_clock -name lo_clk -period $period [get_ports lo_clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# code to the bridge's retime flops
# rb sets the setup bound. It is a latch open while ph1 is high, and it
# closes as ph1 falls with the rise of ph2, 0.75 of a cycle (1.667 ns) after
# the launching edge; ph2 is taken as matched to lo_clk within 0.05 ns like
# ph3. Less that skew, rb's setup of 0.15 ns and 0.1 ns for the
# wire and the bridge's load, code must be at the pin 1.367 ns after lo_clk,
# which gives -max = 2.222 - 1.367 = 0.855 ns.
# ra sets the hold bound. It samples the previous code on the ph3 rise that
# comes with the launching edge, up to 0.05 ns late, and needs 0.05 ns of hold.
# The wire gets no credit, so code must not change at the pin before 0.1 ns,
# which gives -min = -0.1 ns.
set_output_delay -clock lo_clk -max 0.855 [get_ports code]
set_output_delay -clock lo_clk -min -0.1 [get_ports code]

# sel and buf_en are static test controls and are left untimed

# reset
# run is released while lo_clk is stopped, and lo_clk starts through the
# clock gate a ckp period or more later, so the release gets a recovery bound
# and no removal check. The bound takes the synchronizer's clock to run at
# ss_cold (0.8 ns) as if lo_clk were running.
set_input_delay -clock lo_clk 0.8 [get_ports run]
set_false_path -hold -from [get_ports run]

# static controls
set_input_delay -clock lo_clk [expr 0.2 * $period] [get_ports {code_sel* test_en path_sel*}]
