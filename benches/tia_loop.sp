* BALIX TIA loop gain: Tian's double injection at the Rf end of each collector

.include $ROOT/netlist/balix.spice

* va and ia switch the voltage and the current injection; mode is -1 for the
* differential loop and +1 for the common-mode loop.
.param va=1 ia=0 mode=-1

vvcc vcc 0 {vdd}

* LO and IF ports idle behind their 50 ohm sources
rlop lop 0 50
rlon lon 0 50
rifp ifp 0 50
rifn ifn 0 50

xdut vcc 0 ifp ifn lop lon rfp rfn outp outn fbp fbn ntail ntail balix_open

* PROBES
vprobep fbp outp dc 0 ac {va}
vproben fbn outn dc 0 ac {va*mode}
iprobep 0 fbp dc 0 ac {ia}
iproben 0 fbn dc 0 ac {ia*mode}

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
ac dec 20 1meg 200g
let vx = (v(fbp) - v(fbn))/2
let ix = (i(vprobep) - i(vproben))/2
wrdata loop_dm_v.txt vx ix
alterparam va=0
alterparam ia=1
reset
ac dec 20 1meg 200g
let vx = (v(fbp) - v(fbn))/2
let ix = (i(vprobep) - i(vproben))/2
wrdata loop_dm_i.txt vx ix
alterparam va=1
alterparam ia=0
alterparam mode=1
reset
ac dec 20 1meg 200g
let vx = (v(fbp) + v(fbn))/2
let ix = (i(vprobep) + i(vproben))/2
wrdata loop_cm_v.txt vx ix
alterparam va=0
alterparam ia=1
reset
ac dec 20 1meg 200g
let vx = (v(fbp) + v(fbn))/2
let ix = (i(vprobep) + i(vproben))/2
wrdata loop_cm_i.txt vx ix
.endc
.end
