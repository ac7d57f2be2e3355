capbank reset loop: one path's 400 pF discharged through both reset switches in series
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/capbank.spice

.param vdd=1.8
.csparam vsup={vdd}

vvdd vdd 0 {vdd}
* run falls at 1 ns with a 50 ps edge, so the reset switches close on a path charged to 100 mV
vrun run 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)

xdut a1 0 0 0 b1 0 0 0 run vdd 0 capbank

* 100 mV across the path, split about vss as the bridge leaves it
.ic v(a1)=50m v(b1)=-50m

.control
set num_threads=1
save v(a1) v(b1)
tran 10p 200n 0 100p uic
let vab = v(a1) - v(b1)
let v0 = vab[0]
let t_e = -1
let t_1pct = -1
meas tran t_e when vab=$&v0/2.718281828 fall=1
meas tran t_1pct when vab=$&v0/100 fall=1
if t_e < 0 or t_1pct < 0
  echo "capbank_tb failed: the path did not reset within the run"
  quit 1
end
let tau_ns = (t_e - 1.05n)*1e9
let reset_1pct_ns = (t_1pct - 1.05n)*1e9
print tau_ns reset_1pct_ns
quit 0
.endc
.end
