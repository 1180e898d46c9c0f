* BALIX power-up breakdown: highest npn13G2 collector-emitter voltage after a supply ramp, LO and IF idle

.include $ROOT/netlist/balix.spice

* The record runs on for settle after the ramp, so that every device reaches its rest.
* The step limit is 1 ns, or a thousandth of a longer ramp.
.param ramp=10n
.param settle=10u
.param tmax={max(1n, ramp/1000)}
.tran 1n {ramp+settle} 0 {tmax} uic

vvcc vcc 0 pwl(0 0 {ramp} {vdd})

* LO and IF ports idle behind their 50 ohm sources
rlop lop 0 50
rlon lon 0 50
rifp ifp 0 50
rifn ifn 0 50

xdut vcc 0 ifp ifn lop lon rfp rfn balix

* LOAD
rload rfp rfn 100
cloadp rfp 0 0.2p
cloadn rfn 0 0.2p

.control
save vcc xdut.xopen.tinp xdut.xopen.tinn xdut.xopen.xcore.qep xdut.xopen.xcore.qen
+ xdut.xopen.xcore.xquad.ep xdut.xopen.xcore.xquad.en xdut.xopen.xcore.xquad.vlob
+ xdut.xopen.xcore.xquad.c5 xdut.xopen.xcore.xquad.fl xdut.xopen.xcore.xquad.dl
+ xdut.xopen.xcore.xquad.c8 xdut.xopen.xcore.xquad.fc xdut.xopen.xcore.xquad.vcasb
+ xdut.xopen.xcore.xquad.dc xdut.xopen.xcore.xquad.c8a
+ xdut.outp xdut.outn xdut.xopen.xtia.tail xdut.xopen.xtia.rq
+ xdut.xopen.xbuf.coll xdut.xopen.xbuf.emitp xdut.xopen.xbuf.emitn
run
.include $ROOT/benches/npn_vce.inc
set wr_singlescale
set wr_vecnames
wrdata powerup.txt $npn_vce
.endc
.end
