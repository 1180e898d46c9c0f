* balix_core: transconductor and switching quad, the drawn part of BALIX

.subckt balix_core vcc gnd gp gn lop lon nbias tinp tinn
xtca vcc gnd gp gn nbias qep qen balix_tca
xquad vcc gnd nbias lop lon qep qen tinp tinn balix_quad
.ends balix_core
