olesift powerdown bench: running with cw, then en low with the clock still running
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/olesift.spice

.param vdd=1.8
.param flo=433.92e6 tlo={1/flo} tck={tlo/2}
.param vemf=63.25m
.param ten={12*tck+0.25*tck} toff={ten+60*tck}

vsupply vdd 0 {vdd}
vcs0 code_sel0 0 {vdd}
vcs1 code_sel1 0 0
vtest test_en 0 0
vps0 path_sel0 0 0
vps1 path_sel1 0 0

vckp ckp_s 0 pulse(0 {vdd} 0 50p 50p {tck/2-50p} {tck})
vckn ckn_s 0 pulse({vdd} 0 0 50p 50p {tck/2-50p} {tck})
rckp ckp_s ckp 50
rckn ckn_s ckn 50
ven en_s 0 pwl(0 0 {ten-25p} 0 {ten+25p} {vdd} {toff-25p} {vdd} {toff+25p} 0)
ren en_s en 50

bemf emf 0 v={vemf}*sin(2*pi*flo*time)
rsource emf rf 50
crx rf 0 1p
crxs rf rxs 100p
rrx rxs 0 50

cpad tout 0 2p
ctester tout 0 30p
rtester tout 0 1meg

xdut rf ckp ckn en code_sel0 code_sel1 test_en path_sel0 path_sel1 tout vdd 0 olesift

* the same pivot threshold as the rf benches, since the default stalls the transient on the run buffer at ff_hot
.options klu pivrel=0.1
* a transient window still holds the charge of the switched driver rail, so the settled dc point is taken too
.control
set num_threads=1
save i(vsupply) v(xdut.xbridge.vsw)
tran 10p 430n 0 50p

* mean over the last 100 ns, from 200 ns after en falls (toff as in the .param line)
let tck = 0.5/433.92e6
let from = 72.25*tck+200e-9
let to = from+100e-9
meas tran idd_tran avg i(vsupply) from=$&from to=$&to
let tran_ua = -1e6*idd_tran
set tran_value = "$&tran_ua"
op
let dc_ua = -1e6*i(vsupply)
set dc_value = "$&dc_ua"
echo "idd_tran_ua = $tran_value"
echo "idd_dc_ua = $dc_value"
let worst = $tran_value
if dc_ua > worst
  let worst = dc_ua
end
echo "idd_ua = $&worst"
.endc
.end
