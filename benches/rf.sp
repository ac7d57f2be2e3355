olesift rf bench: matched code A with two wakes, then CW
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/olesift.spice

.param vdd=1.8
.param flo=433.92e6 tlo={1/flo} tck={tlo/2} tchip={4*tlo} tcode={16*tchip}
.param vemf=63.25m
.csparam vsup={vdd}
.param cw=0

* en changes midway between ckp edges, so every corner samples it on the same edge
.param ten1={12*tck+0.25*tck} tsleep={ten1+87*tck} ten2={ten1+174*tck}
* en crossing to the first ph3 at typical, which starts chip 0, and the switch drivers' delay after it
.param dph3=6.24n ddrive=0.38n
.param tgrid1={ten1+dph3+ddrive} tgrid2={ten2+dph3+ddrive}
.param tgrid={cw > 0.5 ? tgrid1 : tgrid2}
.param tdelay={tgrid-floor(tgrid/tcode)*tcode}

* supply and pins
vsupply vdd 0 {vdd}
vcs0 code_sel0 0 0
vcs1 code_sel1 0 0
vtest test_en 0 0
vps0 path_sel0 0 0
vps1 path_sel1 0 0

* clock at 2flo from 50 ohm with 50 ps edges
vckp ckp_s 0 pulse(0 {vdd} 0 50p 50p {tck/2-50p} {tck})
vckn ckn_s 0 pulse({vdd} 0 0 50p 50p {tck/2-50p} {tck})
rckp ckp_s ckp 50
rckn ckn_s ckn 50

* en wakes, sleeps 100 ns and wakes again; the cw run wakes once
ven en_s 0 pwl(0 0 {ten1-25p} 0 {ten1+25p} {vdd} {tsleep-25p} {vdd} {tsleep+25p} {vdd*cw} {ten2-25p} {vdd*cw} {ten2+25p} {vdd})
ren en_s en 50

* code a, one period from the middle of the wrap-around edge, 200 ps chip edges
vmod mod 0 pwl(0 0 100p 1 {1*tchip-100p} 1 {1*tchip+100p} 1 {2*tchip-100p} 1 {2*tchip+100p} -1
+ {3*tchip-100p} -1 {3*tchip+100p} -1 {4*tchip-100p} -1 {4*tchip+100p} 1
+ {5*tchip-100p} 1 {5*tchip+100p} 1 {6*tchip-100p} 1 {6*tchip+100p} -1
+ {7*tchip-100p} -1 {7*tchip+100p} -1 {8*tchip-100p} -1 {8*tchip+100p} 1
+ {9*tchip-100p} 1 {9*tchip+100p} 1 {10*tchip-100p} 1 {10*tchip+100p} -1
+ {11*tchip-100p} -1 {11*tchip+100p} -1 {12*tchip-100p} -1 {12*tchip+100p} 1
+ {13*tchip-100p} 1 {13*tchip+100p} 1 {14*tchip-100p} 1 {14*tchip+100p} -1
+ {15*tchip-100p} -1 {15*tchip+100p} -1 {16*tchip-100p} -1 {16*tchip} 0) td={tdelay} r=0

* -20 dBm available from 50 ohm
bemf emf 0 v={vemf}*(v(mod)*(1-cw)+cw)*sin(2*pi*flo*(time-tgrid))
rsource emf rf 50
rsourcet emf rft 50

* receiver input model, on the filter and on the thru copy
crx rf 0 1p
crxs rf rxs 100p
rrx rxs 0 50
crxt rft 0 1p
crxst rft rxst 100p
rrxt rxst 0 50

* tester pin
cpad tout 0 2p
ctester tout 0 30p
rtester tout 0 1meg

xdut rf ckp ckn en code_sel0 code_sel1 test_en path_sel0 path_sel1 tout vdd 0 olesift

* device bypass cuts the cpu by about a third
* klu's default pivot threshold stalls the operating point at tt on the badly scaled matrix, and bypass alone
* settles it with the wrong supply current
.options klu bypass=1 pivrel=0.1
.meas tran p_flo param='flo'
.meas tran p_ten2 param='ten2'
.meas tran p_tgrid1 param='tgrid1'
.meas tran p_tgrid2 param='tgrid2'
.meas tran p_ddrive param='ddrive'

.control
set num_threads=1
* the gates of the extracted bridge, for each path's first plate make against its first rf switch turn-on
* after the second wake
save v(rf) v(rft) v(en) v(xdut.ph1) v(xdut.run_b)
+ v(xdut.xbridge.xp1_ga) v(xdut.xbridge.xp1_gb) v(xdut.xbridge.xp1_gpa) v(xdut.xbridge.xp1_gpb)
+ v(xdut.xbridge.xp2_ga) v(xdut.xbridge.xp2_gb) v(xdut.xbridge.xp2_gpa) v(xdut.xbridge.xp2_gpb)
+ v(xdut.xbridge.xp3_ga) v(xdut.xbridge.xp3_gb) v(xdut.xbridge.xp3_gpa) v(xdut.xbridge.xp3_gpb)
+ v(xdut.xbridge.xp4_ga) v(xdut.xbridge.xp4_gb) v(xdut.xbridge.xp4_gpa) v(xdut.xbridge.xp4_gpb)
tran 5p 850n 0 25p
wrdata rf_matched.txt v(rf) v(rft) v(en) v(xdut.ph1)
let vh = vsup/2
let t_run2 = -1
meas tran t_run2 when v(xdut.run_b)=$&vh rise=2
echo "wake_run = $&t_run2"
foreach path 1 2 3 4
  foreach gate ga gb gpa gpb
    let edge = -1
    meas tran edge when v(xdut.xbridge.xp{$path}_{$gate})=$&vh rise=1 td=$&t_run2
    echo "wake_edge_{$gate}{$path} = $&edge"
  end
end
alterparam cw=1
reset
save v(rf) v(rft)
tran 5p 300n 0 25p
wrdata rf_cw.txt v(rf) v(rft)
.endc
.end
