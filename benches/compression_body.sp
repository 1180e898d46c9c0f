* BALIX compression: one IF level from the operating point, for the level search

.include $ROOT/netlist/balix.spice

vvcc vcc 0 {vdd}

* LO, 0 dBm per side from 50 ohm
vlop lop_emf 0 sin(0 0.632 2.42g)
vlon lon_emf 0 sin(0 -0.632 2.42g)
rlop lop_emf lop 50
rlon lon_emf lon 50

* IF from 100 ohm, its peak per side set by the search
vifp ifp_emf 0 sin(0 {if_amplitude} 20meg)
vifn ifn_emf 0 sin(0 {-if_amplitude} 20meg)
rifp ifp_emf ifp 50
rifn ifn_emf ifn 50

xdut vcc 0 ifp ifn lop lon rfp rfn balix

* LOAD
rload rfp rfn 100
cloadp rfp 0 0.2p
cloadn rfn 0 0.2p

.control
save v(rfp) v(rfn) v(ifp) v(ifn) xdut.xopen.xcore.xquad.vlob
tran 5p 60n
if (v(xdut.xopen.xcore.xquad.vlob)[0] < 1)
  echo "error: operating point did not converge to a biased circuit"
end
set wr_singlescale
set wr_vecnames
wrdata compression.txt v(rfp) v(rfn) v(ifp) v(ifn)
.endc
.end
