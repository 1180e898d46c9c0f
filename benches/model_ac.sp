* BALIX model block: IF coupling, level shift, TIA transfer and output impedance

.include $ROOT/netlist/balix.spice

vvcc vcc 0 {vdd}

* LO and IF ports held at rest through their source resistance
vlop lop_emf 0 0
vlon lon_emf 0 0
rlop lop_emf lop 50
rlon lon_emf lon 50
vifp ifp_emf 0 dc 0 ac 0.5
vifn ifn_emf 0 dc 0 ac 0.5 180
rifp ifp_emf ifp 50
rifn ifn_emf ifn 50

xdut vcc 0 ifp ifn lop lon rfp rfn balix

* TEST CURRENT INTO THE QUAD COLLECTORS
* Each source carries half of the difference current, so a difference current of 1 A
* flows between the two collector nodes.
itinp 0 xdut.xopen.tinp dc 0 ac 0
itinn 0 xdut.xopen.tinn dc 0 ac 0 180

* OUTPUT PROBE
iinjp 0 rfp dc 0 ac 0
iinjn 0 rfn dc 0 ac 0 180

* LOAD
rload rfp rfn 100
cloadp rfp 0 0.2p
cloadn rfn 0 0.2p

.control
save v(xdut.xopen.gp) v(xdut.xopen.gn) v(xdut.xopen.xcore.xtca.g3p) v(xdut.xopen.xcore.xtca.g3n)
+ v(xdut.outp) v(xdut.outn) v(rfp) v(rfn) xdut.xopen.xcore.xquad.vlob
op
if v(xdut.xopen.xcore.xquad.vlob) < 1
  echo "error: operating point did not converge to a biased circuit"
end
set wr_singlescale
set wr_vecnames

* IF COUPLING AND LEVEL SHIFT
ac dec 20 1meg 1g
let gate = v(xdut.xopen.gp) - v(xdut.xopen.gn)
let shifted = v(xdut.xopen.xcore.xtca.g3p) - v(xdut.xopen.xcore.xtca.g3n)
wrdata if.txt gate shifted

* TIA AND FOLLOWERS
alter @vifp[acmag] = 0
alter @vifn[acmag] = 0
alter @itinp[acmag] = 0.5
alter @itinn[acmag] = 0.5
ac dec 50 100meg 20g
let tia = v(xdut.outp) - v(xdut.outn)
let load = v(rfp) - v(rfn)
wrdata tia.txt tia load

* OUTPUT IMPEDANCE
alter @itinp[acmag] = 0
alter @itinn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac lin 3 2.42g 2.46g
let load = v(rfp) - v(rfn)
wrdata out.txt load
.endc
.end
