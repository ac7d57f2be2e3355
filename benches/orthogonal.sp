olesift orthogonal bench: filter code B against inputs B, C and A
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/olesift.spice

.param vdd=1.8
.param flo=433.92e6 tlo={1/flo} tck={tlo/2} tchip={4*tlo} tcode={16*tchip}
.param vemf=63.25m
.param ten={12*tck+0.25*tck}
* en crossing to the first ph3 at typical, and the switch drivers' delay after it
.param dph3=6.24n ddrive=0.38n
.param tgrid={ten+dph3+ddrive}
.param tdelay={tgrid-floor(tgrid/tcode)*tcode}
.param usea=0 useb=1 usec=0
* the filter's code, as the code_sel pins: 1 and 0 select code b
.param code_sel0=1 code_sel1=0

* supply and pins, filter code b
vsupply vdd 0 {vdd}
vcs0 code_sel0 0 {vdd*code_sel0}
vcs1 code_sel1 0 {vdd*code_sel1}
vtest test_en 0 0
vps0 path_sel0 0 0
vps1 path_sel1 0 0

vckp ckp_s 0 pulse(0 {vdd} 0 50p 50p {tck/2-50p} {tck})
vckn ckn_s 0 pulse({vdd} 0 0 50p 50p {tck/2-50p} {tck})
rckp ckp_s ckp 50
rckn ckn_s ckn 50
ven en_s 0 pwl(0 0 {ten-25p} 0 {ten+25p} {vdd})
ren en_s en 50

* codes a, b and c, one period each from the middle of the wrap-around edge
vmoda moda 0 pwl(0 0 100p 1 {1*tchip-100p} 1 {1*tchip+100p} 1 {2*tchip-100p} 1 {2*tchip+100p} -1
+ {3*tchip-100p} -1 {3*tchip+100p} -1 {4*tchip-100p} -1 {4*tchip+100p} 1 {5*tchip-100p} 1
+ {5*tchip+100p} 1 {6*tchip-100p} 1 {6*tchip+100p} -1 {7*tchip-100p} -1 {7*tchip+100p} -1
+ {8*tchip-100p} -1 {8*tchip+100p} 1 {9*tchip-100p} 1 {9*tchip+100p} 1 {10*tchip-100p} 1
+ {10*tchip+100p} -1 {11*tchip-100p} -1 {11*tchip+100p} -1 {12*tchip-100p} -1 {12*tchip+100p} 1
+ {13*tchip-100p} 1 {13*tchip+100p} 1 {14*tchip-100p} 1 {14*tchip+100p} -1 {15*tchip-100p} -1
+ {15*tchip+100p} -1 {16*tchip-100p} -1 {16*tchip} 0) td={tdelay} r=0
vmodb modb 0 pwl(0 1 100p 1 {1*tchip-100p} 1 {1*tchip+100p} -1 {2*tchip-100p} -1 {2*tchip+100p} 1
+ {3*tchip-100p} 1 {3*tchip+100p} -1 {4*tchip-100p} -1 {4*tchip+100p} -1 {5*tchip-100p} -1
+ {5*tchip+100p} 1 {6*tchip-100p} 1 {6*tchip+100p} -1 {7*tchip-100p} -1 {7*tchip+100p} 1
+ {8*tchip-100p} 1 {8*tchip+100p} 1 {9*tchip-100p} 1 {9*tchip+100p} -1 {10*tchip-100p} -1
+ {10*tchip+100p} 1 {11*tchip-100p} 1 {11*tchip+100p} -1 {12*tchip-100p} -1 {12*tchip+100p} -1
+ {13*tchip-100p} -1 {13*tchip+100p} 1 {14*tchip-100p} 1 {14*tchip+100p} -1 {15*tchip-100p} -1
+ {15*tchip+100p} 1 {16*tchip-100p} 1 {16*tchip} 1) td={tdelay} r=0
vmodc modc 0 pwl(0 0 100p 1 {1*tchip-100p} 1 {1*tchip+100p} -1 {2*tchip-100p} -1 {2*tchip+100p} -1
+ {3*tchip-100p} -1 {3*tchip+100p} 1 {4*tchip-100p} 1 {4*tchip+100p} -1 {5*tchip-100p} -1
+ {5*tchip+100p} 1 {6*tchip-100p} 1 {6*tchip+100p} 1 {7*tchip-100p} 1 {7*tchip+100p} -1
+ {8*tchip-100p} -1 {8*tchip+100p} 1 {9*tchip-100p} 1 {9*tchip+100p} -1 {10*tchip-100p} -1
+ {10*tchip+100p} -1 {11*tchip-100p} -1 {11*tchip+100p} 1 {12*tchip-100p} 1 {12*tchip+100p} -1
+ {13*tchip-100p} -1 {13*tchip+100p} 1 {14*tchip-100p} 1 {14*tchip+100p} 1 {15*tchip-100p} 1
+ {15*tchip+100p} -1 {16*tchip-100p} -1 {16*tchip} 0) td={tdelay} r=0

bemf emf 0 v={vemf}*(usea*v(moda)+useb*v(modb)+usec*v(modc))*sin(2*pi*flo*(time-tgrid))
rsource emf rf 50
rsourcet emf rft 50

crx rf 0 1p
crxs rf rxs 100p
rrx rxs 0 50
crxt rft 0 1p
crxst rft rxst 100p
rrxt rxst 0 50

cpad tout 0 2p
ctester tout 0 30p
rtester tout 0 1meg

xdut rf ckp ckn en code_sel0 code_sel1 test_en path_sel0 path_sel1 tout vdd 0 olesift

* device bypass cuts the cpu by about a third
* klu's default pivot threshold stalls the operating point at tt on the badly scaled matrix, and bypass alone
* settles it with the wrong supply current
.options klu bypass=1 pivrel=0.1
.meas tran p_flo param='flo'
.meas tran p_tgrid param='tgrid'
.meas tran p_vdd param='vdd'
.meas tran p_code_sel0 param='code_sel0'
.meas tran p_code_sel1 param='code_sel1'

.control
set num_threads=1
save v(rf) v(rft) i(vsupply) i(v.xdut.vclock) i(v.xdut.vsequencer) i(v.xdut.vbridge) i(v.xdut.vcapbank) i(v.xdut.vtest)
+ v(xdut.ph1_b) v(xdut.ph2_b) v(xdut.ph3_b) v(xdut.ph4_b)
+ v(xdut.xbridge.xp1_ga) v(xdut.xbridge.xp1_gb) v(xdut.xbridge.xp1_gpa) v(xdut.xbridge.xp1_gpb)
+ v(xdut.xbridge.xp2_ga) v(xdut.xbridge.xp2_gb) v(xdut.xbridge.xp2_gpa) v(xdut.xbridge.xp2_gpb)
+ v(xdut.xbridge.xp3_ga) v(xdut.xbridge.xp3_gb) v(xdut.xbridge.xp3_gpa) v(xdut.xbridge.xp3_gpb)
+ v(xdut.xbridge.xp4_ga) v(xdut.xbridge.xp4_gb) v(xdut.xbridge.xp4_gpa) v(xdut.xbridge.xp4_gpb)
+ v(xdut.xbridge.ra) v(xdut.xbridge.rb)
tran 5p 400n 0 25p
wrdata orthogonal_b.txt v(rf) v(rft) i(vsupply)
wrdata orthogonal_blocks.txt i(v.xdut.vclock) i(v.xdut.vsequencer) i(v.xdut.vbridge) i(v.xdut.vcapbank) i(v.xdut.vtest)
wrdata orthogonal_gates.txt v(xdut.xbridge.xp1_ga) v(xdut.xbridge.xp1_gb) v(xdut.xbridge.xp1_gpa) v(xdut.xbridge.xp1_gpb)
+ v(xdut.xbridge.xp2_ga) v(xdut.xbridge.xp2_gb) v(xdut.xbridge.xp2_gpa) v(xdut.xbridge.xp2_gpb)
+ v(xdut.xbridge.xp3_ga) v(xdut.xbridge.xp3_gb) v(xdut.xbridge.xp3_gpa) v(xdut.xbridge.xp3_gpb)
+ v(xdut.xbridge.xp4_ga) v(xdut.xbridge.xp4_gb) v(xdut.xbridge.xp4_gpa) v(xdut.xbridge.xp4_gpb)
wrdata orthogonal_phases.txt v(xdut.ph1_b) v(xdut.ph2_b) v(xdut.ph3_b) v(xdut.ph4_b)
wrdata orthogonal_retime.txt v(xdut.xbridge.ra) v(xdut.xbridge.rb)
alterparam useb=0
alterparam usec=1
reset
save v(rf) v(rft)
tran 5p 300n 0 25p
wrdata orthogonal_c.txt v(rf) v(rft)
alterparam usec=0
alterparam usea=1
reset
save v(rf) v(rft)
tran 5p 300n 0 25p
wrdata orthogonal_a.txt v(rf) v(rft)
.endc
.end
