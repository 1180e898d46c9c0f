* card bench body: an ideal tanh upconverter beside a pair of npn13G2

vvcc vcc 0 2.5
rout vcc out 1k

* IF, its peak per side set by the bench
vifp ifp 0 sin(0 {if_amplitude} 20meg)
vifn ifn 0 sin(0 {-if_amplitude} 20meg)

brfp rfp 0 v = 0.25 * tanh(2.4 * (v(ifp) - v(ifn))) * cos(1.5205308443374599e10 * time)
brfn rfn 0 v = -v(rfp)
rload rfp rfn 100

xdut vcc 0 ifp out pair

.control
save v(rfp) v(rfn) v(ifp) v(ifn) $PROBES
tran 5p 75n 25n
set wr_singlescale
set wr_vecnames
wrdata card.txt v(rfp) v(rfn) v(ifp) v(ifn) $PROBES
.endc
.end
