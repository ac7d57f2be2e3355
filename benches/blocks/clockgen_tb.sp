clockgen block bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/clockgen.spice

.param vdd=1.8
.csparam vsup={vdd}
.param fck=867.84e6
.param tck={1/fck}
.param tdel=200p
.param n_on=2
.param n_off=70
.param t_on={tdel + 25p + (n_on + 0.5)*tck/2}
.param t_off={tdel + 25p + (n_off + 0.5)*tck/2}
.csparam tck={tck}
.csparam t_off={t_off}

vvdd vdd 0 {vdd}
vvss vss 0 0

* clock from 50 ohm with 50 ps edges, en midway between ckp edges
vckp ckp_source 0 pulse(0 {vdd} {tdel} 50p 50p {tck/2 - 50p} {tck})
vckn ckn_source 0 pulse({vdd} 0 {tdel} 50p 50p {tck/2 - 50p} {tck})
rckp ckp_source ckp 50
rckn ckn_source ckn 50
ven en 0 pulse(0 {vdd} {t_on - 25p} 50p 50p {t_off - t_on - 50p} 1)

xdut ckp ckn en ph1 ph2 ph3 ph4 lo_clk run vdd vss clockgen

cph1 ph1 0 25f
cph2 ph2 0 25f
cph3 ph3 0 25f
cph4 ph4 0 25f
clo lo_clk 0 20f
crun run 0 30f

* supply charge integrated by the simulator's own method, because meas integ of
* i(vvdd) misses charge on the backward-euler steps after each clock breakpoint
fsupply 0 supply_charge vvdd 1
csupply supply_charge 0 1n
rsupply supply_charge 0 1e15
.ic v(supply_charge)=0

.control
set num_threads=1
option klu
save v(supply_charge) v(ckp) v(en) v(ph1) v(ph2) v(ph3) v(ph4) v(lo_clk) v(run)

let vh = vsup/2
let v10 = 0.1*vsup
let v90 = 0.9*vsup
let tlo = 2*tck
let tstop = t_off + 305n
tran 5p $&tstop 0 20p
let failed = 0

* wake-up, counted from the first falling ckp edge after en, where the synchronizer samples
let t_en = -1
let t_sample = -1
let t_first = -1
let t_run = -1
meas tran t_en when v(en)=$&vh rise=1
meas tran t_sample when v(ckp)=$&vh fall=1 td=$&t_en
meas tran t_first when v(ph1)=$&vh rise=1
meas tran t_run when v(run)=$&vh rise=1
if t_sample < 0 or t_first < 0 or t_run < 0
  let failed = failed + 1
end
let first_ph1_delay_ns = (t_first - t_sample)*1e9
let first_ph1_periods = floor((t_first - t_sample)/tck)
let first_ph1_path_ps = (t_first - t_sample - first_ph1_periods*tck)*1e12
let run_rise_ns = (t_run - t_en)*1e9

* first pulses after the wake, none before ph1
let first_fall = -1
let first2 = -1
let first3 = -1
let first4 = -1
let first_lo = -1
let early_max = 0
meas tran first_fall when v(ph1)=$&vh fall=1
meas tran first2 when v(ph2)=$&vh rise=1
meas tran first3 when v(ph3)=$&vh rise=1
meas tran first4 when v(ph4)=$&vh rise=1
meas tran first_lo when v(lo_clk)=$&vh rise=1
foreach node ph2 ph3 ph4 lo_clk
  let peak = 0
  meas tran peak max v($node) from=0 to=$&t_first
  if peak > early_max
    let early_max = peak
  end
end
let wake_order_ok = 0
if first_fall > t_first and first2 > t_first and first3 > first2 and first4 > first3 and first_lo > first2
  if early_max < 0.1*vsup
    let wake_order_ok = 1
  end
end
let first_ph1_width_ps = (first_fall - t_first)*1e12

* phase timing over 8 lo periods after settling
let t_ref = -1
meas tran t_ref when v(ph1)=$&vh rise=6
let t_window = t_ref - tlo/8
let gap_min = 1
let gap_max = -1
let width_min = 1
let width_max = -1
let offset_min = 1
let offset_max = -1
let overlap_max = -1
let edge_max = 0
let lo_skew_max = 0
let cycle = 0
while cycle < 8
  let ts = t_window + cycle*tlo
  let rise1 = -1
  let rise2 = -1
  let rise3 = -1
  let rise4 = -1
  let fall1 = -1
  let fall2 = -1
  let fall3 = -1
  let fall4 = -1
  let rise1_next = -1
  let lo_rise = -1
  meas tran rise1 when v(ph1)=$&vh rise=1 td=$&ts
  meas tran fall1 when v(ph1)=$&vh fall=1 td=$&rise1
  meas tran rise2 when v(ph2)=$&vh rise=1 td=$&ts
  meas tran fall2 when v(ph2)=$&vh fall=1 td=$&rise2
  meas tran rise3 when v(ph3)=$&vh rise=1 td=$&ts
  meas tran fall3 when v(ph3)=$&vh fall=1 td=$&rise3
  meas tran rise4 when v(ph4)=$&vh rise=1 td=$&ts
  meas tran fall4 when v(ph4)=$&vh fall=1 td=$&rise4
  meas tran rise1_next when v(ph1)=$&vh rise=1 td=$&fall1
  meas tran lo_rise when v(lo_clk)=$&vh rise=1 td=$&ts
  * overlap above 0.5 v, where the rf switches start to conduct
  let on1 = -1
  let on2 = -1
  let on3 = -1
  let on4 = -1
  let off1 = -1
  let off2 = -1
  let off3 = -1
  let off4 = -1
  let on1_next = -1
  meas tran on1 when v(ph1)=0.5 rise=1 td=$&ts
  meas tran off1 when v(ph1)=0.5 fall=1 td=$&on1
  meas tran on2 when v(ph2)=0.5 rise=1 td=$&ts
  meas tran off2 when v(ph2)=0.5 fall=1 td=$&on2
  meas tran on3 when v(ph3)=0.5 rise=1 td=$&ts
  meas tran off3 when v(ph3)=0.5 fall=1 td=$&on3
  meas tran on4 when v(ph4)=0.5 rise=1 td=$&ts
  meas tran off4 when v(ph4)=0.5 fall=1 td=$&on4
  meas tran on1_next when v(ph1)=0.5 rise=1 td=$&off1
  if on1 < 0 or on2 < 0 or on3 < 0 or on4 < 0 or on1_next < 0
    let failed = failed + 1
  end
  if off1 < 0 or off2 < 0 or off3 < 0 or off4 < 0
    let failed = failed + 1
  end
  let overlaps = vector(4)
  let overlaps[0] = off1 - on2
  let overlaps[1] = off2 - on3
  let overlaps[2] = off3 - on4
  let overlaps[3] = off4 - on1_next
  if vecmax(overlaps) > overlap_max
    let overlap_max = vecmax(overlaps)
  end
  if rise1 < 0 or rise2 < 0 or rise3 < 0 or rise4 < 0 or rise1_next < 0 or lo_rise < 0
    let failed = failed + 1
  end
  if fall1 < 0 or fall2 < 0 or fall3 < 0 or fall4 < 0
    let failed = failed + 1
  end
  let gaps = vector(4)
  let gaps[0] = rise2 - fall1
  let gaps[1] = rise3 - fall2
  let gaps[2] = rise4 - fall3
  let gaps[3] = rise1_next - fall4
  let widths = vector(4)
  let widths[0] = fall1 - rise1
  let widths[1] = fall2 - rise2
  let widths[2] = fall3 - rise3
  let widths[3] = fall4 - rise4
  let offsets = vector(4)
  let offsets[0] = 0
  let offsets[1] = rise2 - rise1 - tlo/4
  let offsets[2] = rise3 - rise1 - tlo/2
  let offsets[3] = rise4 - rise1 - 3*tlo/4
  if vecmin(gaps) < gap_min
    let gap_min = vecmin(gaps)
  end
  if vecmax(gaps) > gap_max
    let gap_max = vecmax(gaps)
  end
  if vecmin(widths) < width_min
    let width_min = vecmin(widths)
  end
  if vecmax(widths) > width_max
    let width_max = vecmax(widths)
  end
  if vecmin(offsets) < offset_min
    let offset_min = vecmin(offsets)
  end
  if vecmax(offsets) > offset_max
    let offset_max = vecmax(offsets)
  end
  if abs(lo_rise - rise3) > lo_skew_max
    let lo_skew_max = abs(lo_rise - rise3)
  end
  let cycle = cycle + 1
end

* 10-90 edges of every phase in the first window
foreach node ph1 ph2 ph3 ph4
  let trise = -1
  let tfall = -1
  meas tran trise trig v($node) val=$&v10 rise=1 td=$&t_window targ v($node) val=$&v90 rise=1 td=$&t_window
  meas tran tfall trig v($node) val=$&v90 fall=1 td=$&t_window targ v($node) val=$&v10 fall=1 td=$&t_window
  if trise < 0 or tfall < 0
    let failed = failed + 1
  end
  if trise > edge_max
    let edge_max = trise
  end
  if tfall > edge_max
    let edge_max = tfall
  end
end

* lo_clk duty
let lo_rise = -1
let lo_fall = -1
meas tran lo_rise when v(lo_clk)=$&vh rise=1 td=$&t_window
meas tran lo_fall when v(lo_clk)=$&vh fall=1 td=$&lo_rise
if lo_rise < 0 or lo_fall < 0
  let failed = failed + 1
end
let lo_duty_pct = (lo_fall - lo_rise)/tlo*100

* supply power over the same 8 lo periods
let charge_start = 0
let charge_end = 0
let t_end = t_window + 8*tlo
meas tran charge_start find v(supply_charge) at=$&t_window
meas tran charge_end find v(supply_charge) at=$&t_end
let power_mw = (charge_start - charge_end)*1n/(8*tlo)*vsup*1e3

* power-down
let t_fall_en = -1
let t_fall_run = -1
meas tran t_fall_en when v(en)=$&vh fall=1
meas tran t_fall_run when v(run)=$&vh fall=1
let t_idle = t_fall_en + 200n
let t_idle_end = t_idle + 100n
let charge_idle = 0
let charge_idle_end = 0
let out_max = 0
meas tran charge_idle find v(supply_charge) at=$&t_idle
meas tran charge_idle_end find v(supply_charge) at=$&t_idle_end
let idd_off_ua = (charge_idle - charge_idle_end)*1n/100n*1e6
foreach node ph1 ph2 ph3 ph4 lo_clk run
  let peak = 0
  meas tran peak max v($node) from=$&t_idle to=$&t_idle_end
  if peak > out_max
    let out_max = peak
  end
end
let run_fall_ps = (t_fall_run - t_fall_en)*1e12

* results
let gap_ps = gap_max*1e12
let gap_min_ps = gap_min*1e12
let overlap = gap_min lt 0
let width_spread_ps = (width_max - width_min)*1e12
let width_mean_ps = (width_max + width_min)/2*1e12
let rise_offset_spread_ps = (offset_max - offset_min)*1e12
let edge_max_ps = edge_max*1e12
let lo_skew_ps = lo_skew_max*1e12
echo "gap_ps = $&gap_ps"
echo "gap_min_ps = $&gap_min_ps"
let gap12_ps = gaps[0]*1e12
let gap23_ps = gaps[1]*1e12
let gap34_ps = gaps[2]*1e12
let gap41_ps = gaps[3]*1e12
echo "gap12_ps = $&gap12_ps"
echo "gap23_ps = $&gap23_ps"
echo "gap34_ps = $&gap34_ps"
echo "gap41_ps = $&gap41_ps"
echo "overlap = $&overlap"
let overlap_05_ps = overlap_max*1e12
echo "overlap_05_ps = $&overlap_05_ps"
echo "width_spread_ps = $&width_spread_ps"
echo "width_mean_ps = $&width_mean_ps"
echo "rise_offset_spread_ps = $&rise_offset_spread_ps"
echo "edge_max_ps = $&edge_max_ps"
echo "lo_skew_ps = $&lo_skew_ps"
echo "lo_duty_pct = $&lo_duty_pct"
echo "power_mw = $&power_mw"
echo "first_ph1_delay_ns = $&first_ph1_delay_ns"
echo "first_ph1_periods = $&first_ph1_periods"
echo "first_ph1_path_ps = $&first_ph1_path_ps"
echo "first_ph1_width_ps = $&first_ph1_width_ps"
echo "wake_order_ok = $&wake_order_ok"
echo "run_rise_ns = $&run_rise_ns"
echo "run_fall_ps = $&run_fall_ps"
echo "idd_off_ua = $&idd_off_ua"
echo "off_output_max_v = $&out_max"
echo "supply_v = $&vsup"
echo "measure_failures = $&failed"

* 20 MHz test clock
alterparam fck=20e6
alterparam n_off=100
reset
tran 20p 600.2n 0 200p
let vh = vsup/2
let tck_slow = 1/20e6
let slow_rise1 = -1
let slow_rise2 = -1
let slow_rise3 = -1
let slow_rise4 = -1
let slow_next = -1
meas tran slow_rise1 when v(ph1)=$&vh rise=2
meas tran slow_rise2 when v(ph2)=$&vh rise=1 td=$&slow_rise1
meas tran slow_rise3 when v(ph3)=$&vh rise=1 td=$&slow_rise2
meas tran slow_rise4 when v(ph4)=$&vh rise=1 td=$&slow_rise3
meas tran slow_next when v(ph1)=$&vh rise=1 td=$&slow_rise4
let slow_order_ok = 0
if slow_rise1 > 0 and slow_rise2 > 0 and slow_rise3 > 0 and slow_rise4 > 0 and slow_next > 0
  if abs(slow_next - slow_rise1 - 2*tck_slow) < 0.01*tck_slow
    if abs(slow_rise3 - slow_rise1 - tck_slow) < 0.01*tck_slow
      let slow_order_ok = 1
    end
  end
end

echo "slow_order_ok = $&slow_order_ok"
quit
.endc

.end
