* BALIX bias start-up: supply ramp from zero, bias block with its real loads

* The blocks are wired as in balix_open, with ammeters on the bias block's supply and on
* the TCA drains, so that the beta multiplier's and the tail's currents can be watched.
.param ramp=10n

* The reference run holds the supply at vdd from the start (vstart = 1).
.param vstart=1
.tran 20n {ramp+20u} uic

vvcc vcc 0 pwl(0 {vstart*vdd} {ramp} {vdd})
vbias vcc vccbias 0
xbias vccbias 0 nbias ntail pbias vifcm ntail balix_bias
xtca vcc 0 ifp ifn ntail nbias vifcm qepa qena balix_tca
vtailp qepa qep 0
vtailn qena qen 0
xquad 0 lop lon vlob qep qen tinp tinn balix_quad
xtia vcc 0 tinp tinn nbias outp outn outp outn vlob nref balix_tia
xbuf vcc 0 outp outn nref rfp rfn balix_outbuf

* LO and IF ports idle behind their 50 ohm sources
rlop lop 0 50
rlon lon 0 50
rifp ifp 0 50
rifn ifn 0 50

* LOAD
rload rfp rfn 100
cloadp rfp 0 0.2p
cloadn rfn 0 0.2p

.control
save i(vbias) i(vtailp) i(vtailn) vlob
op
if (v(vlob) < 1)
  echo "error: operating point did not converge to a biased circuit"
end
let bias_reference = -i(vbias)
let tail_reference = -i(vtailp) - i(vtailn)
alterparam vstart=0
reset
run
let bias_current = -i(vbias)
let tail_current = -i(vtailp) - i(vtailn)
let bias_current_op = 0*bias_current + op1.bias_reference
let tail_current_op = 0*tail_current + op1.tail_reference
set wr_singlescale
set wr_vecnames
wrdata startup.txt bias_current tail_current bias_current_op tail_current_op
.endc
.end
