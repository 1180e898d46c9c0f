* BALIX function: whole circuit from a supply ramp, 20 MHz IF in, 2.44 GHz wanted out

.include $ROOT/netlist/balix.spice

* The IF runs from the start, so its coupling network has settled with the bias by the
* time the LO starts with real edges at ton, up to 7 us after the supply ramp. The step
* limit is 1 ns, and the RF steps are set by the truncation error.
.param ton=9u

* SUPPLY
vvcc vcc 0 pwl(0 0 100n {vdd})

* LO, 0 dBm per side from 50 ohm
vlop lop_emf 0 sin(0 0.632 2.42g {ton})
vlon lon_emf 0 sin(0 -0.632 2.42g {ton})
rlop lop_emf lop 50
rlon lon_emf lon 50

* IF, 100 ohm differential
vifp ifp_emf 0 sin(0 25m 20meg)
vifn ifn_emf 0 sin(0 -25m 20meg)
rifp ifp_emf ifp 50
rifn ifn_emf ifn 50

xdut vcc 0 ifp ifn lop lon rfp rfn balix

* LOAD
rload rfp rfn 100
cloadp rfp 0 0.2p
cloadn rfn 0 0.2p

.control
save v(rfp) v(rfn) v(ifp) v(ifn)
tran 1n 9.1u 8.99u uic
set wr_singlescale
set wr_vecnames
wrdata function.txt v(rfp) v(rfn) v(ifp) v(ifn)
.endc
.end
