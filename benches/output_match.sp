* BALIX output match: differential impedance at rfp/rfn, LO and IF ports held at bias

.include $ROOT/netlist/balix.spice

vvcc vcc 0 {vdd}

* LO and IF ports idle behind their 50 ohm sources
rlop lop 0 50
rlon lon 0 50
rifp ifp 0 50
rifn ifn 0 50

xdut vcc 0 ifp ifn lop lon rfp rfn balix

* The 0.2 pF per side stays with the output; the 100 ohm is the reference, not a load here.
cloadp rfp 0 0.2p
cloadn rfn 0 0.2p
iinjp 0 rfp dc 0 ac 1
iinjn 0 rfn dc 0 ac 1 180

.control
op
if (v(xdut.xopen.xcore.xquad.vlob) < 1)
  echo "error: operating point did not converge to a biased circuit"
end
ac lin 41 2.24g 2.64g
set wr_singlescale
set wr_vecnames
wrdata match.txt v(rfp) v(rfn)
.endc
.end
