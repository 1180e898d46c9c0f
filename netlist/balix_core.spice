* balix_core: transconductor and switching quad, the drawn part of BALIX

.subckt balix_core vcc gnd gp gn lop lon nbias tinp tinn
xtca vcc gnd gp gn nbias qep qen balix_tca
xquad vcc gnd nbias lop lon qep qen tinp tinn balix_quad

* WIRE LOADS
* Estimated until the core is drawn: TCA drains to the cascode emitters run about 150 um
* along the transconductor array.
xcqep qep gnd cparasitic C=30f
xcqen qen gnd cparasitic C=30f
.ends balix_core
