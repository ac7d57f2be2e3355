olesift testmode bench: every plate read through testmux and testbuf
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/olesift.spice

.param vdd=1.8
* 20 MHz test clock, so the lo runs at 10 MHz and each phase lasts 25 ns
.param tck=50n tlo={2*tck} tph={tlo/4}
.param ten={2.25*tck}
* first ph1 after the sampling edge, and the switch drivers' delay after it
.param tph1={6.5*tck+0.2n}
.param level=0.2

* uniform 200 mV on every path, then a level per phase from the first ph1 after tstep
* each phase starts from the previous phase's level on the receiver's 100 pF, which leaves the stepped
* readings 0.6 to 3 mV off their levels at tt, so the levels are 6 mV apart
.param tstep=1.6u
.param level1=0.191 level2=0.197 level3=0.209 level4=0.203
.param tsync={tph1+ceil((tstep-tph1)/tlo)*tlo}

vsupply vdd 0 {vdd}
vcs0 code_sel0 0 0
vcs1 code_sel1 0 0
vtest test_en 0 {vdd}

* path_sel 0 1 2 3 at the uniform level, then 3 2 1 0 on the stepped levels
vps0 path_sel0 0 pwl(0 0 1u 0 1.001u {vdd} 1.2u {vdd} 1.201u 0 1.4u 0 1.401u {vdd}
+ 2.1u {vdd} 2.101u 0 2.375u 0 2.376u {vdd} 2.65u {vdd} 2.651u 0)
vps1 path_sel1 0 pwl(0 0 1.2u 0 1.201u {vdd} 2.375u {vdd} 2.376u 0)

vckp ckp_s 0 pulse(0 {vdd} 0 50p 50p {tck/2-50p} {tck})
vckn ckn_s 0 pulse({vdd} 0 0 50p 50p {tck/2-50p} {tck})
rckp ckp_s ckp 50
rckn ckn_s ckn 50
ven en_s 0 pwl(0 0 {ten-25p} 0 {ten+25p} {vdd})
ren en_s en 50

* rf from 50 ohm with the receiver input model
vsteps steps 0 pwl(0 {(level1+level4)/2-level} 100p {level1-level} {tph-100p} {level1-level}
+ {tph+100p} {level2-level} {2*tph-100p} {level2-level} {2*tph+100p} {level3-level}
+ {3*tph-100p} {level3-level} {3*tph+100p} {level4-level} {4*tph-100p} {level4-level}
+ {4*tph} {(level1+level4)/2-level}) td={tsync} r=0
vstepon stepon 0 pwl(0 0 {tsync-1n} 0 {tsync-0.9n} 1)
bemf emf 0 v={level}+v(steps)*v(stepon)
rsource emf rf 50
crx rf 0 1p
crxs rf rxs 100p
rrx rxs 0 50

* tester pin
cpad tout 0 2p
ctester tout 0 30p
rtester tout 0 1meg

xdut rf ckp ckn en code_sel0 code_sel1 test_en path_sel0 path_sel1 tout vdd 0 olesift

* device bypass cuts the cpu by about a third
* klu's default pivot threshold stalls the operating point at tt on the badly scaled matrix, and bypass alone
* settles it with the wrong supply current
.options klu bypass=1 pivrel=0.1
.control
set num_threads=1
save v(tout)
tran 10p 2.925u 0 2n

* readings average one whole lo cycle, since each plate ripples by about 12 mV with its own phase
* the plates charge with a time constant near 100 ns, so the first reading waits until 0.9 us and
* the stepped ones until 375 ns after the levels start
* testbuf settles a 12 mV step to 0.1 mV in 166 ns at ss_hot, so each stepped window opens 175 ns
* after path_sel changes, and 100 ns is left where every plate holds the same level
meas tran read1 avg v(tout) from=0.9u to=1u
meas tran read2 avg v(tout) from=1.1u to=1.2u
meas tran read3 avg v(tout) from=1.3u to=1.4u
meas tran read4 avg v(tout) from=1.5u to=1.6u
meas tran step_read4 avg v(tout) from=2u to=2.1u
meas tran step_read3 avg v(tout) from=2.275u to=2.375u
meas tran step_read2 avg v(tout) from=2.55u to=2.65u
meas tran step_read1 avg v(tout) from=2.825u to=2.925u

* levels as in the .param lines
let uniform = vector(4)*0 + 200
let reading = vector(4)
let reading[0] = 1000*read1
let reading[1] = 1000*read2
let reading[2] = 1000*read3
let reading[3] = 1000*read4
let uniform_error = vecmax(abs(reading - uniform))
echo "uniform_error_mv = $&uniform_error"

let stepped = vector(4)
let stepped[0] = 191
let stepped[1] = 197
let stepped[2] = 209
let stepped[3] = 203
let step_reading = vector(4)
let step_reading[0] = 1000*step_read1
let step_reading[1] = 1000*step_read2
let step_reading[2] = 1000*step_read3
let step_reading[3] = 1000*step_read4
let step_error = vecmax(abs(step_reading - stepped))
echo "step_error_mv = $&step_error"

* testbuf's offset cancels between readings, so path identity is judged on their differences
* taken in the order of the levels (paths 1, 2, 4, 3), each of which must exceed 1.5 mV
* a path_sel that reads another path's plate repeats a reading or reverses a difference
let gap = vector(3)
let gap[0] = step_reading[1] - step_reading[0]
let gap[1] = step_reading[3] - step_reading[1]
let gap[2] = step_reading[2] - step_reading[3]
let least_gap = vecmin(gap)
echo "path_gap_mv = $&least_gap"

* a wrong path is printed as a reading 1000 mV off, so the row fails
let worst = uniform_error
if step_error > worst
  let worst = step_error
end
if least_gap < 1.5
  echo "path_sel reads another path's plate"
  let worst = 1000
end
echo "read_error_mv = $&worst"
.endc
.end
