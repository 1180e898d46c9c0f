* BALIX bias start-up: whole circuit from a supply ramp, LO and IF idle

.include $ROOT/netlist/balix.spice

* The reference is the settled end of this same record, so no operating point is used.
* A bias that never starts settles at the start-up pull-up's few uA, which the floors
* below tell apart from a running circuit.
.param ramp=10n
.tran 20n {ramp+20u} uic

vvcc vcc 0 pwl(0 0 {ramp} {vdd})

* LO and IF ports idle behind their 50 ohm sources
rlop lop 0 50
rlon lon 0 50
rifp ifp 0 50
rifn ifn 0 50

xdut vcc 0 ifp ifn lop lon rfp rfn balix

* LOAD
rload rfp rfn 100
cloadp rfp 0 0.2p
cloadn rfn 0 0.2p

.control
save i(vvcc) xdut.xopen.xbias.nrs
run

* BIAS AND SUPPLY CURRENTS
* RB is 2.45 kohm at tt. Its spread over the corners changes the floor, not the 2 % band.
let bias_current = v(xdut.xopen.xbias.nrs) / 2450
let supply_current = -i(vvcc)
let bias_current_floor = 0*bias_current + 20u
let supply_current_floor = 0*supply_current + 5m
set wr_singlescale
set wr_vecnames
wrdata startup.txt bias_current supply_current bias_current_floor supply_current_floor
.endc
.end
