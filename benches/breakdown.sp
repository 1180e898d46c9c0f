* BALIX breakdown: highest collector-emitter voltage of every npn13G2, LO on, IF at its maximum level

.include $ROOT/netlist/balix.spice

vvcc vcc 0 {vdd}

* LO, 0 dBm per side from 50 ohm
vlop lop_emf 0 sin(0 0.632 2.42g)
vlon lon_emf 0 sin(0 -0.632 2.42g)
rlop lop_emf lop 50
rlon lon_emf lon 50

* IF, peak per side from 50 ohm
* The datasheet's maximum IF is the highest OP1dB drive of the three corners plus 3 dB.
.param if_peak=310m
vifp ifp_emf 0 sin(0 {if_peak} 20meg)
vifn ifn_emf 0 sin(0 {-if_peak} 20meg)
rifp ifp_emf ifp 50
rifn ifn_emf ifn 50

xdut vcc 0 ifp ifn lop lon rfp rfn balix

* LOAD
rload rfp rfn 100
cloadp rfp 0 0.2p
cloadn rfn 0 0.2p

.control
save xdut.xopen.xcore.xquad.vlob xdut.xopen.tinp xdut.xopen.tinn xdut.xopen.xcore.qep xdut.xopen.xcore.qen
+ xdut.xopen.xcore.xquad.ep xdut.xopen.xcore.xquad.en xdut.xopen.xcore.xquad.c5 xdut.xopen.xcore.xquad.fl
+ xdut.xopen.xcore.xquad.c8 xdut.xopen.xcore.xquad.fc xdut.xopen.xcore.xquad.dl xdut.xopen.xcore.xquad.dc
+ xdut.xopen.xcore.xquad.c8a xdut.xopen.xcore.xquad.vcasb vcc
+ xdut.outp xdut.outn xdut.xopen.xtia.tail xdut.xopen.xtia.rq
+ xdut.xopen.xbuf.coll xdut.xopen.xbuf.emitp xdut.xopen.xbuf.emitn
tran 5p 60n
if (v(xdut.xopen.xcore.xquad.vlob)[0] < 1)
  echo "error: operating point did not converge to a biased circuit"
end
.include $ROOT/benches/npn_vce.inc
set wr_singlescale
set wr_vecnames
wrdata breakdown.txt $npn_vce
.endc
.end
