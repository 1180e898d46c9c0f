* BALIX operating point: headroom of the TCA, the sinks, the cascode and the quad, with the LO running

.include $ROOT/netlist/balix.spice

vvcc vcc 0 {vdd}

* LO, 0 dBm per side from 50 ohm
vlop lop_emf 0 sin(0 0.632 2.42g)
vlon lon_emf 0 sin(0 -0.632 2.42g)
rlop lop_emf lop 50
rlon lon_emf lon 50

* IF ports idle behind their 50 ohm sources
rifp ifp 0 50
rifn ifn 0 50

xdut vcc 0 ifp ifn lop lon rfp rfn balix

* LOAD
rload rfp rfn 100
cloadp rfp 0 0.2p
cloadn rfn 0 0.2p

.control
save xdut.xopen.xcore.xquad.vlob xdut.xopen.tinp xdut.xopen.tinn xdut.xopen.xcore.qep xdut.xopen.xcore.qen
+ xdut.xopen.xcore.xquad.ep xdut.xopen.xcore.xquad.en xdut.xopen.gp xdut.xopen.xcore.xtca.g3p
+ xdut.xopen.vifcm xdut.ntail xdut.outp xdut.xopen.xtia.tail vcc xdut.xopen.xbuf.emitp xdut.xopen.xbuf.coll
+ xdut.xopen.xcore.xquad.fl xdut.xopen.xcore.xquad.fc
+ @n.xdut.xopen.xbias.xm1r.nsg13_hv_nmos[vth] @n.xdut.xopen.xbias.xm3r.nsg13_hv_nmos[vth]
tran 5p 5n
if (v(xdut.xopen.xcore.xquad.vlob)[0] < 1)
  echo "error: operating point did not converge to a biased circuit"
end

* TRANSCONDUCTOR
* Sources are grounded, and Vth comes from the replicas at the same gate voltages.
let vth1 = @n.xdut.xopen.xbias.xm1r.nsg13_hv_nmos[vth][0]
let vth3 = @n.xdut.xopen.xbias.xm3r.nsg13_hv_nmos[vth][0]
let m1_vds = v(xdut.xopen.xcore.qep)[0]
let m1_vov = v(xdut.xopen.gp)[0] - vth1
let m1_margin = m1_vds - m1_vov
let m3_vov = v(xdut.xopen.xcore.xtca.g3p)[0] - vth3
let vb = v(xdut.xopen.gp)[0] - v(xdut.xopen.xcore.xtca.g3p)[0]
let m3r_margin = v(xdut.ntail)[0] - m3_vov
echo m1_vds_v = $&m1_vds
echo m1_overdrive_v = $&m1_vov
echo m1_vds_margin_v = $&m1_margin
echo m3_overdrive_v = $&m3_vov
echo m3_replica_vds_margin_v = $&m3r_margin
echo vb_v = $&vb

* SINKS AND SOURCES
let tia_tail = v(xdut.xopen.xtia.tail)[0]
let buf_sink = v(xdut.xopen.xbuf.emitp)[0]
let pmos_vsd = v(vcc)[0] - v(xdut.xopen.tinp)[0]
let level_sink = v(xdut.xopen.xcore.xquad.fl)[0]
if v(xdut.xopen.xcore.xquad.fc)[0] < level_sink
  let level_sink = v(xdut.xopen.xcore.xquad.fc)[0]
end
echo tia_tail_vds_v = $&tia_tail
echo follower_sink_vds_v = $&buf_sink
echo pmos_source_vsd_v = $&pmos_vsd
echo level_sink_vds_v = $&level_sink

* NPN COLLECTOR-EMITTER
* The quad is taken at the LO peak, the cascode at the bottom of its collector ripple.
let quad_dc = v(xdut.xopen.tinp)[0] - v(xdut.xopen.xcore.xquad.ep)[0]
let quad_p = v(xdut.xopen.tinp) - v(xdut.xopen.xcore.xquad.ep)
let quad_n = v(xdut.xopen.tinn) - v(xdut.xopen.xcore.xquad.en)
let quad_low = vecmin(quad_p)
if vecmin(quad_n) < quad_low
  let quad_low = vecmin(quad_n)
end
let cascode_dc = v(xdut.xopen.xcore.xquad.ep)[0] - v(xdut.xopen.xcore.qep)[0]
let cascode_p = v(xdut.xopen.xcore.xquad.ep) - v(xdut.xopen.xcore.qep)
let cascode_n = v(xdut.xopen.xcore.xquad.en) - v(xdut.xopen.xcore.qen)
let cascode_low = vecmin(cascode_p)
if vecmin(cascode_n) < cascode_low
  let cascode_low = vecmin(cascode_n)
end
let tia_vce = v(xdut.outp)[0] - v(xdut.xopen.xtia.tail)[0]
let buf_vce = v(xdut.xopen.xbuf.coll)[0] - v(xdut.xopen.xbuf.emitp)[0]
echo quad_vce_dc_v = $&quad_dc
echo quad_vce_lo_peak_v = $&quad_low
echo cascode_vce_dc_v = $&cascode_dc
echo cascode_vce_low_v = $&cascode_low
echo tia_vce_dc_v = $&tia_vce
echo follower_vce_dc_v = $&buf_vce
.endc
.end
