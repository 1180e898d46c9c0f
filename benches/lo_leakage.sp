* BALIX LO leakage: wanted sideband at -22 dBm over LO at the load, one mismatch sample

.include $ROOT/netlist/balix.spice

* The IF coupling starts from the operating point with a decaying offset that the quad
* puts in the LO bin. A second run with the IF inverted lets the post average it away.
.param ifsign=1
* 17.1 mV puts the wanted sideband at -22.0 dBm at tt with the extracted core.
.param ifpeak=17.1m

vvcc vcc 0 {vdd}

* LO, 0 dBm per side from 50 ohm
vlop lop_emf 0 sin(0 0.632 2.42g)
vlon lon_emf 0 sin(0 -0.632 2.42g)
rlop lop_emf lop 50
rlon lon_emf lon 50

* IF for -22.0 dBm wanted at tt, the only corner of this row. It is set here rather than
* searched, so it must be set again when the core or TIA gain moves.
vifp ifp_emf 0 sin(0 {ifsign*ifpeak} 20meg)
vifn ifn_emf 0 sin(0 {-ifsign*ifpeak} 20meg)
rifp ifp_emf ifp 50
rifn ifn_emf ifn 50

xdut vcc 0 ifp ifn lop lon rfp rfn balix

* LOAD
rload rfp rfn 100
cloadp rfp 0 0.2p
cloadn rfn 0 0.2p

.control
save v(rfp) v(rfn) xdut.xopen.xcore.xquad.vlob xdut.xopen.gp xdut.xopen.gn
set wr_singlescale
set wr_vecnames
tran 5p 60n
if (v(xdut.xopen.xcore.xquad.vlob)[0] < 1)
  echo "error: operating point did not converge to a biased circuit"
end
wrdata lo_a.txt v(rfp) v(rfn) v(xdut.xopen.gp) v(xdut.xopen.gn)
alterparam ifsign=-1
reset
tran 5p 60n
if (v(xdut.xopen.xcore.xquad.vlob)[0] < 1)
  echo "error: operating point did not converge to a biased circuit"
end
wrdata lo_b.txt v(rfp) v(rfn) v(xdut.xopen.gp) v(xdut.xopen.gn)
.endc
.end
