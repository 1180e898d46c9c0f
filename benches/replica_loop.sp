* BALIX replica loop gain: Tian's double injection between the replica output and the vifcm follower

.include $ROOT/netlist/balix.spice

.param va=1 ia=0

vvcc vcc 0 {vdd}

* LO and IF ports idle behind their 50 ohm sources
rlop lop 0 50
rlon lon 0 50
rifp ifp 0 50
rifn ifn 0 50

* The follower keeps the IF bias network and every replica gate on vifcm as the loop's real load.
xdut vcc 0 ifp ifn lop lon rfp rfn outp outn outp outn ntail ntaildrv balix_open

* PROBE
vprobe ntail ntaildrv dc 0 ac {va}
iprobe 0 ntail dc 0 ac {ia}

* LOAD
rload rfp rfn 100
cloadp rfp 0 0.2p
cloadn rfn 0 0.2p

.control
set wr_singlescale
set wr_vecnames
op
if (v(xdut.xcore.xquad.vlob) < 1)
  echo "error: operating point did not converge to a biased circuit"
end
ac dec 20 1k 10g
let vx = v(ntail)
let ix = i(vprobe)
wrdata loop_v.txt vx ix
alterparam va=0
alterparam ia=1
reset
ac dec 20 1k 10g
let vx = v(ntail)
let ix = i(vprobe)
wrdata loop_i.txt vx ix
.endc
.end
