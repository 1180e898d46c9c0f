* Collector-emitter voltage of every npn13G2 of BALIX, listed in npn_vce for wrdata.
* Devices on the same nodes share one vector.

* QUAD
let vce_quad_q1 = v(xdut.xopen.tinp) - v(xdut.xopen.xcore.xquad.ep)
let vce_quad_q2 = v(xdut.xopen.tinn) - v(xdut.xopen.xcore.xquad.ep)
let vce_quad_q3 = v(xdut.xopen.tinp) - v(xdut.xopen.xcore.xquad.en)
let vce_quad_q4 = v(xdut.xopen.tinn) - v(xdut.xopen.xcore.xquad.en)
let vce_cascode_qc1 = v(xdut.xopen.xcore.xquad.ep) - v(xdut.xopen.xcore.qep)
let vce_cascode_qc2 = v(xdut.xopen.xcore.xquad.en) - v(xdut.xopen.xcore.qen)
let vce_level_q5 = v(xdut.xopen.xcore.xquad.c5) - v(xdut.xopen.xcore.xquad.fl)
let vce_level_q6 = v(xdut.xopen.xcore.xquad.vlob) - v(xdut.xopen.xcore.xquad.dl)
let vce_level_q7 = v(xdut.xopen.xcore.xquad.dl) - v(xdut.xopen.xcore.xquad.fl)
let vce_level_q8 = v(xdut.xopen.xcore.xquad.c8) - v(xdut.xopen.xcore.xquad.fc)
let vce_level_q9 = v(xdut.xopen.xcore.xquad.vcasb) - v(xdut.xopen.xcore.xquad.dc)
let vce_level_q10 = v(xdut.xopen.xcore.xquad.dc) - v(xdut.xopen.xcore.xquad.fc)
let vce_level_q11 = v(vcc) - v(xdut.xopen.xcore.xquad.c5)
let vce_level_q12 = v(vcc) - v(xdut.xopen.xcore.xquad.c8a)
let vce_level_q13 = v(xdut.xopen.xcore.xquad.c8a) - v(xdut.xopen.xcore.xquad.c8)

* TIA AND FOLLOWERS
let vce_tia_q1 = v(xdut.outp) - v(xdut.xopen.xtia.tail)
let vce_tia_q2 = v(xdut.outn) - v(xdut.xopen.xtia.tail)
let vce_tia_q3 = v(xdut.outp) - v(xdut.xopen.xtia.tail)
let vce_tia_q4 = v(xdut.outn) - v(xdut.xopen.xtia.tail)
let vce_tia_qr = v(xdut.xopen.xtia.rq)
let vce_buf_q1 = v(xdut.xopen.xbuf.coll) - v(xdut.xopen.xbuf.emitp)
let vce_buf_q2 = v(xdut.xopen.xbuf.coll) - v(xdut.xopen.xbuf.emitn)

set npn_vce = ( vce_quad_q1 vce_quad_q2 vce_quad_q3 vce_quad_q4 vce_cascode_qc1 vce_cascode_qc2
+ vce_level_q5 vce_level_q6 vce_level_q7 vce_level_q8 vce_level_q9 vce_level_q10 vce_level_q11
+ vce_level_q12 vce_level_q13 vce_tia_q1 vce_tia_q2 vce_tia_q3 vce_tia_q4 vce_tia_qr vce_buf_q1 vce_buf_q2 )
