* BALIX card range: collector current and Vce of every npn13G2, LO on, IF off or at one level

.include $ROOT/netlist/balix.spice

vvcc vcc 0 {vdd}

* LO, 0 dBm per side from 50 ohm
vlop lop_emf 0 sin(0 0.632 2.42g)
vlon lon_emf 0 sin(0 -0.632 2.42g)
rlop lop_emf lop 50
rlon lon_emf lon 50

* IF from 100 ohm, its peak per side set by the bench, 0 for the circuit at rest
vifp ifp_emf 0 sin(0 {if_amplitude} 20meg)
vifn ifn_emf 0 sin(0 {-if_amplitude} 20meg)
rifp ifp_emf ifp 50
rifn ifn_emf ifn 50

xdut vcc 0 ifp ifn lop lon rfp rfn balix

* LOAD
rload rfp rfn 100
cloadp rfp 0 0.2p
cloadn rfn 0 0.2p

* With the IF off, 6 ns of LO after 4 ns of settling are enough. With the IF on, the
* record holds one whole IF period after 25 ns, the last 50 ns that the conversion
* figures read.
.csparam at_rest = {if_amplitude == 0}

.control
save v(rfp) v(rfn) v(ifp) v(ifn) xdut.xopen.xcore.xquad.vlob $PROBES
if at_rest
  tran 5p 10n 4n
else
  tran 5p 75n 25n
end
if (v(xdut.xopen.xcore.xquad.vlob)[0] < 1)
  echo "error: operating point did not converge to a biased circuit"
end
set wr_singlescale
set wr_vecnames
wrdata card.txt v(rfp) v(rfn) v(ifp) v(ifn) $PROBES
.endc
.end
