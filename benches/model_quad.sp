* BALIX model block: conversion of the transconductor and quad into a held TIA input

* The quad collectors are held at their operating level, so the recorded current is the
* core's short-circuit output at the TIA input, which the TIA block then loads.

vvcc vcc 0 {vdd}

* LO, 0 dBm per side from 50 ohm
vlop lop_emf 0 sin(0 0.632 2.42g)
vlon lon_emf 0 sin(0 -0.632 2.42g)
rlop lop_emf lop 50
rlon lon_emf lon 50

* IF, 10 mV peak differential from 100 ohm
vifp ifp_emf 0 sin(0 5m 20meg)
vifn ifn_emf 0 sin(0 -5m 20meg)
rifp ifp_emf ifp 50
rifn ifn_emf ifn 50

* CORE
xbias vcc 0 nbias ntail vifcm ntail balix_bias
xifin 0 ifp ifn vifcm gp gn balix_ifin
xcore vcc 0 gp gn lop lon nbias tinp tinn balix_core
xcnbias nbias 0 cparasitic C=60f
xcntail ntail 0 cparasitic C=30f
xcvifcm vifcm 0 cparasitic C=30f

* HELD COLLECTORS
vhold hold 0 {vdd - 0.5}
vquadp tinp hold 0
vquadn tinn hold 0

.control
save i(vquadp) i(vquadn) v(gp) v(gn) xcore.xquad.vlob
tran 5p 60n
if (v(xcore.xquad.vlob)[0] < 1)
  echo "error: operating point did not converge to a biased circuit"
end
let quad = i(vquadp) - i(vquadn)
let gate = v(gp) - v(gn)
set wr_singlescale
set wr_vecnames
wrdata model_quad.txt quad gate
.endc
.end
