* testbuf loop gain and dc headroom

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/testbuf.spice
.param vdd=1.8

vdd vdd 0 {vdd}
ven en 0 {vdd}
vin in 0 0.2

* open loop into 2 pF pad and 5 pF || 1 Mohm, voltage and current injection copies
xv5 in innv5 outv5 en vdd 0 testbuf_amp
vinjv5 innv5 outv5 dc 0 ac 1
cpadv5 outv5 0 2p
cpinv5 outv5 0 5p
rpinv5 outv5 0 1meg
xi5 in inni5 outi5 en vdd 0 testbuf_amp
vinji5 inni5 outi5 dc 0
iinji5 0 outi5 dc 0 ac 1
cpadi5 outi5 0 2p
cpini5 outi5 0 5p
rpini5 outi5 0 1meg

* the same into 2 pF pad and 50 pF || 1 Mohm
xv50 in innv50 outv50 en vdd 0 testbuf_amp
vinjv50 innv50 outv50 dc 0 ac 1
cpadv50 outv50 0 2p
cpinv50 outv50 0 50p
rpinv50 outv50 0 1meg
xi50 in inni50 outi50 en vdd 0 testbuf_amp
vinji50 inni50 outi50 dc 0
iinji50 0 outi50 dc 0 ac 1
cpadi50 outi50 0 2p
cpini50 outi50 0 50p
rpini50 outi50 0 1meg

* follower on the tester pin, for the dc figures
xbuf in out en vdd 0 testbuf
cpad out 0 2p
cpin out 0 30p
rpin out 0 1meg

* probe copy with its pair off, output stage and tail held at the follower's voltages
* gm/id is read from source currents here, because device names change under signoff
xprobe vdd vdd outp en vdd 0 testbuf_amp
eout noutp 0 out 0 1
vout outp noutp 0
eg2 ng2 0 xbuf.xamp.g2 0 1
vg2 xprobe.g2 ng2 0
ecs ncs 0 xbuf.xamp.cs 0 1
vcs xprobe.cs ncs 0
ipb 0 xprobe.pbias 0

.control
set num_threads=1
save out in vdd xbuf.xamp.cs xbuf.xamp.g2 xprobe.pbias vout#branch vcs#branch outv5 innv5 outv50 innv50 vinji5#branch vinji50#branch

* dc point, checked before use since a failed one is not reported
op
set ok = 1
if abs(v(out) - 0.2) > 0.02
  set ok = 0
end
if v(xbuf.xamp.cs) < 0.3
  set ok = 0
end
set offset = "$&v(out)"
set vds_out = "$&v(out)"
let vds_tail = v(vdd) - v(xbuf.xamp.cs)
set vds_tail = "$&vds_tail"
set iout_on = "$&i(vout)"
set itail = "$&i(vcs)"
set vpb0 = "$&v(xprobe.pbias)"

* output nmos off, then 1 mV above its operating point
alter vg2 dc = -0.6
op
set iout_off = "$&i(vout)"
alter vg2 dc = 1m
op
set iout_up = "$&i(vout)"
alter vg2 dc = 0

* tail gate moved by a small current
alter ipb dc = 50n
op
set itail_up = "$&i(vcs)"
set vpb1 = "$&v(xprobe.pbias)"

* dc figures
if $ok > 0
  let offset = 1000 * ($offset - 0.2)
  let id_out = $iout_on - $iout_off
  let gm_out = ($iout_up - $iout_on) / 1m
  let gm_tail = ($itail - $itail_up) / ($vpb1 - $vpb0)
  let headroom_out = 1000 * ($vds_out - 2 * id_out / gm_out)
  let headroom_tail = 1000 * ($vds_tail - 2 * $itail / gm_tail)
  echo offset_mv = $&offset
  echo headroom_out_mv = $&headroom_out
  echo headroom_tail_mv = $&headroom_tail
else
  echo operating point is not a follower at 0.2 V
  echo offset_mv = 1000
  echo headroom_out_mv = -1000
  echo headroom_tail_mv = -1000
end

* loop gain by middlebrook, t = (tv ti - 1) / (tv + ti + 2)
ac dec 40 1 1g
let tv5 = -outv5 / innv5
let tv50 = -outv50 / innv50
let ti5 = (1 + vinji5#branch) / (-vinji5#branch)
let ti50 = (1 + vinji50#branch) / (-vinji50#branch)
let t5 = (tv5 * ti5 - 1) / (tv5 + ti5 + 2)
let t50 = (tv50 * ti50 - 1) / (tv50 + ti50 + 2)
let gain5 = db(t5)
let gain50 = db(t50)
let phase5 = 180 / pi * cph(t5)
let phase50 = 180 / pi * cph(t50)

* margins, zero when the gain never crosses 0 dB
let ugf5 = -1
let ugf50 = -1
meas ac ugf5 when gain5 = 0 fall = 1
meas ac ugf50 when gain50 = 0 fall = 1
let pm5 = 0
let pm50 = 0
if ugf5 > 0
  meas ac ph5 find phase5 at = ugf5
  let pm5 = 180 + ph5
else
  echo loop gain with 5 pF never crosses 0 dB
end
if ugf50 > 0
  meas ac ph50 find phase50 at = ugf50
  let pm50 = 180 + ph50
else
  echo loop gain with 50 pF never crosses 0 dB
end
let pm = pm5
if pm50 < pm5
  let pm = pm50
end
let ugf = ugf50
if ugf5 < ugf50
  let ugf = ugf5
end
let ugfm = ugf / 1e6
let ugf5m = ugf5 / 1e6
let ugf50m = ugf50 / 1e6
let dcgain = gain50[0]

echo phase_margin_deg = $&pm
echo pm_5p_deg = $&pm5
echo pm_50p_deg = $&pm50
echo ugf_mhz = $&ugfm
echo ugf_5p_mhz = $&ugf5m
echo ugf_50p_mhz = $&ugf50m
echo dc_gain_db = $&dcgain
.endc

.end
