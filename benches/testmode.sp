olesift testmode bench: every plate read through testmux and testbuf
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/olesift.spice

.param vdd=1.8
* 20 MHz test clock, so the lo runs at 10 MHz and each phase lasts 25 ns
.param tck=50n tlo={2*tck} tph={tlo/4}
.param ten={2.25*tck}
* first ph1 after the sampling edge, and the switch drivers' delay after it
.param tph1={4.5*tck+0.2n}
.param level=0.2

* uniform 200 mV on every path, then a level per phase (the control section checks against these)
.param tstep=3.35u
.param step1=-0.04 step2=0 step3=0.04 step4=0.08
.param tsync={tph1+ceil((tstep-tph1)/tlo)*tlo}

vsupply vdd 0 {vdd}
vcs0 code_sel0 0 0
vcs1 code_sel1 0 0
vtest test_en 0 {vdd}

* path_sel 0 1 2 3 at the 200 mV level, then 3 2 1 0 on the stepped levels
vps0 path_sel0 0 pwl(0 0 2.6u 0 2.601u {vdd} 2.85u {vdd} 2.851u 0 3.1u 0 3.101u {vdd}
+ 4.6u {vdd} 4.601u 0 5.5u 0 5.501u {vdd} 6.4u {vdd} 6.401u 0)
vps1 path_sel1 0 pwl(0 0 2.85u 0 2.851u {vdd} 5.5u {vdd} 5.501u 0)

vckp ckp_s 0 pulse(0 {vdd} 0 50p 50p {tck/2-50p} {tck})
vckn ckn_s 0 pulse({vdd} 0 0 50p 50p {tck/2-50p} {tck})
rckp ckp_s ckp 50
rckn ckn_s ckn 50
ven en_s 0 pwl(0 0 {ten-25p} 0 {ten+25p} {vdd})
ren en_s en 50

* level during each phase, repeated every lo cycle from the first ph1 after tstep
vsteps steps 0 pwl(0 {(step4+step1)/2} 100p {step1} {tph-100p} {step1} {tph+100p} {step2}
+ {2*tph-100p} {step2} {2*tph+100p} {step3} {3*tph-100p} {step3} {3*tph+100p} {step4}
+ {4*tph-100p} {step4} {4*tph} {(step4+step1)/2}) td={tsync} r=0
vstepon stepon 0 pwl(0 0 {tsync-1n} 0 {tsync-0.9n} 1)
bemf emf 0 v={level}+v(steps)*v(stepon)
rsource emf rf 50

* tester pin
cpad tout 0 2p
ctester tout 0 30p
rtester tout 0 1meg

xdut rf ckp ckn en code_sel0 code_sel1 test_en path_sel0 path_sel1 tout vdd 0 olesift

.options klu
.control
set num_threads=1
save v(tout)
tran 10p 7.3u 0 2n

* readings at the end of each path_sel window, against the level each plate was given
meas tran read1 avg v(tout) from=2.55u to=2.6u
meas tran read2 avg v(tout) from=2.8u to=2.85u
meas tran read3 avg v(tout) from=3.05u to=3.1u
meas tran read4 avg v(tout) from=3.3u to=3.35u
meas tran step_read4 avg v(tout) from=4.55u to=4.6u
meas tran step_read3 avg v(tout) from=5.45u to=5.5u
meas tran step_read2 avg v(tout) from=6.35u to=6.4u
meas tran step_read1 avg v(tout) from=7.25u to=7.3u
let error = 1000*abs(read1-0.2)
let worst = error
let error = 1000*abs(read2-0.2)
if error > worst
  let worst = error
end
let error = 1000*abs(read3-0.2)
if error > worst
  let worst = error
end
let error = 1000*abs(read4-0.2)
if error > worst
  let worst = error
end
echo "uniform_error_mv = $&worst"
let error = 1000*abs(step_read1-0.16)
if error > worst
  let worst = error
end
let error = 1000*abs(step_read2-0.2)
if error > worst
  let worst = error
end
let error = 1000*abs(step_read3-0.24)
if error > worst
  let worst = error
end
let error = 1000*abs(step_read4-0.28)
if error > worst
  let worst = error
end
echo "read_error_mv = $&worst"
.endc
.end
