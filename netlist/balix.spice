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
.ends balix_open
