* balix: the whole upconverter, bias, core, TIA and output followers

.include balix_core.spice

.subckt balix vcc gnd ifp ifn lop lon rfp rfn
xopen vcc gnd ifp ifn lop lon rfp rfn outp outn outp outn ntail ntail balix_open
.ends balix

* balix_open is BALIX with its two feedback loops brought out to port pairs, so that a
* loop-gain bench can put its probe in them. balix ties each pair.
.subckt balix_open vcc gnd ifp ifn lop lon rfp rfn outp outn fbp fbn ntail ntaildrv
xbias vcc gnd nbias ntail vifcm ntaildrv balix_bias
xifin gnd ifp ifn vifcm gp gn balix_ifin
xcore vcc gnd gp gn lop lon nbias tinp tinn balix_core
xtia vcc gnd tinp tinn nbias outp outn fbp fbn nref balix_tia
xbuf vcc gnd outp outn nref rfp rfn balix_outbuf

* WIRE LOADS
* Bias lines cross the whole block; the quad-to-TIA and TIA-to-follower nets are short.
xcnbias nbias gnd cparasitic C=60f
xcnref nref gnd cparasitic C=60f
xcntail ntail gnd cparasitic C=30f
xcvifcm vifcm gnd cparasitic C=30f
xctinp tinp gnd cparasitic C=15f
xctinn tinn gnd cparasitic C=15f
xcoutp outp gnd cparasitic C=10f
xcoutn outn gnd cparasitic C=10f
* OPERATING POINT START
* The extracted core's operating point often fails in every stepping method when the
* solver starts from zero, so the steady-state benches start it near the tt operating point
* of the schematic. These are starting values only; the start-up bench powers up from zero.
.nodeset v(gn)=1.54 v(gp)=1.54 v(nbias)=1.23 v(nref)=1.23 v(ntail)=0.65 v(outn)=2.40
+ v(outp)=2.40 v(tinn)=2.79 v(tinp)=2.79 v(vifcm)=1.54
.nodeset v(xbias.d1r)=2.12 v(xbias.det)=3.23 v(xbias.g3r)=0.69 v(xbias.nrs)=0.24
+ v(xbias.pg)=1.45
.nodeset v(xcore.xquad.basen)=2.96 v(xcore.xquad.basep)=2.96 v(xcore.xquad.c5)=2.48
+ v(xcore.xquad.c8)=1.69 v(xcore.xquad.c8a)=2.50 v(xcore.xquad.dc)=1.78
+ v(xcore.xquad.dl)=2.16 v(xcore.xquad.en)=2.18 v(xcore.xquad.ep)=2.18
+ v(xcore.xquad.fc)=0.96 v(xcore.xquad.fl)=1.36 v(xcore.xquad.ltn)=2.96
+ v(xcore.xquad.ltp)=2.96 v(xcore.xquad.tap1)=2.17 v(xcore.xquad.tap2)=1.77
+ v(xcore.xquad.vcasb)=2.59 v(xcore.xquad.vlob)=2.96 v(xcore.xtca.g3n)=0.69
+ v(xcore.xtca.g3p)=0.69
.nodeset v(xtia.bn)=2.40 v(xtia.bp)=2.40 v(xtia.da)=2.06 v(xtia.pgate)=2.40
+ v(xtia.rb)=0.79 v(xtia.rc)=2.20 v(xtia.ri)=2.08 v(xtia.rp)=1.85 v(xtia.rq)=0.93
+ v(xtia.tail)=1.54 v(xtia.tcm)=2.79 v(xtia.ts)=1.40 v(xtia.vref)=2.78
.nodeset v(xbuf.coll)=2.28 v(xbuf.emitn)=1.54 v(xbuf.emitp)=1.54
.ends balix_open
