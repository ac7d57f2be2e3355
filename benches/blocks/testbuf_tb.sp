* testbuf and testmux dc figures, open-loop gain, settling and power-down current

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/testbuf.spice
.include ../../circuits/testmux.spice
.param vdd=1.8
.temp 27

* read path on, plate 1 at 0.2 V
von von 0 {vdd}
ven en 0 {vdd}
va1 a1 0 0.2
vrest arest 0 0.2
xmux a1 arest arest arest en 0 0 0 mux von 0 testmux
xbuf mux out en von 0 testbuf
cpad out 0 2p
cpin out 0 30p
rpin out 0 1meg

* open loop, dc feedback through a large inductor
vol vol 0 {vdd}
vinp inp 0 dc 0.2 ac 1
xol inp inn outol en vol 0 testbuf_amp
lfb outol inn 1g
cfb inn 0 1
cpadol outol 0 2p
cpinol outol 0 30p
rpinol outol 0 1meg

* power-down, plates held at 0 V
voff voff 0 {vdd}
vsel0 sel0 0 0
xmuxoff 0 0 0 0 sel0 sel0 sel0 sel0 muxoff voff 0 testmux
xbufoff muxoff outoff sel0 voff 0 testbuf
cpadoff outoff 0 2p
cpinoff outoff 0 30p
rpinoff outoff 0 1meg

* 80 mV steps up and back down at the plate, read through the mux
vstep vstep 0 {vdd}
vplate plate 0 pwl(0 0.2 2u 0.2 2.001u 0.28 3u 0.28 3.001u 0.2)
xmuxs plate arest arest arest en 0 0 0 muxs vstep 0 testmux
xbufs muxs outs en vstep 0 testbuf
cpads outs 0 2p
cpins outs 0 30p
rpins outs 0 1meg

* wake-up, buf_en rises at 1 us
vwake vwake 0 {vdd}
venw enw 0 pwl 0 0 1u 0 1.001u {vdd}
xbufw a1 outw enw vwake 0 testbuf
cpadw outw 0 2p
cpinw outw 0 30p
rpinw outw 0 1meg

.control
set num_threads=1

op
let offset = 1000 * (v(out) - v(a1))
let ion = -1e6 * i(von)
let vds_out = v(out)
let vds_tail = v(von) - v(xbuf.xamp.cs)
let vdsat_out = @m.xbuf.xamp.xmno.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_tail = @m.xbuf.xamp.xmpt.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let est_out = 2 * @m.xbuf.xamp.xmno.msky130_fd_pr__nfet_01v8[id] / @m.xbuf.xamp.xmno.msky130_fd_pr__nfet_01v8[gm]
let est_tail = 2 * @m.xbuf.xamp.xmpt.msky130_fd_pr__pfet_01v8_lvt[id] / @m.xbuf.xamp.xmpt.msky130_fd_pr__pfet_01v8_lvt[gm]
let headroom_out = 1000 * (vds_out - vdsat_out)
let headroom_tail = 1000 * (vds_tail - vdsat_tail)
let headroom_out_est = 1000 * (vds_out - est_out)
let headroom_tail_est = 1000 * (vds_tail - est_tail)
echo offset_mv = $&offset
echo idd_on_ua = $&ion
echo headroom_out_mv = $&headroom_out
echo headroom_tail_mv = $&headroom_tail
echo headroom_out_gmid_mv = $&headroom_out_est
echo headroom_tail_gmid_mv = $&headroom_tail_est

ac dec 10 0.1 10
let gain = db(v(outol) / v(inp))
let gain_dc = gain[1]
echo open_loop_gain_db = $&gain_dc

* idle current from a transient, since a failed operating point is not reported
tran 1n 10u 0 1n
meas tran idd_off avg i(voff) from=5u to=10u
let ioff = -1e6 * idd_off
echo idd_off_ua = $&ioff
let err = abs(v(outw) - v(a1))
meas tran wake when err=1m fall=last
let wake_us = (wake - 1u) * 1e6
echo wake_us = $&wake_us

* time from each step to the last 1 mV crossing, against the value 0.9 us later
meas tran final_up find v(outs) at=2.95u
meas tran final_down find v(outs) at=3.95u
let err_up = abs(v(outs) - final_up)
let err_down = abs(v(outs) - final_down)
meas tran settled_up when err_up=1m fall=last from=2u to=2.95u
meas tran settled_down when err_down=1m fall=last from=3u to=3.95u
let settle_up_ns = (settled_up - 2.0005u) * 1e9
let settle_down_ns = (settled_down - 3.0005u) * 1e9
echo settle_up_ns = $&settle_up_ns
echo settle_down_ns = $&settle_down_ns
.endc

.end
