* BALIX two-tone IM3: IF tones at 15 and 25 MHz, stage probes on the quad output and the TIA

.include $ROOT/netlist/balix.spice

vvcc vcc 0 {vdd}

* LO, 0 dBm per side from 50 ohm
vlop lop_emf 0 sin(0 0.632 2.42g)
vlon lon_emf 0 sin(0 -0.632 2.42g)
rlop lop_emf lop 50
rlon lon_emf lon 50

* IF tones from 100 ohm, each tone_amplitude peak per side
* low_tone=0 leaves the 25 MHz tone alone, whose record holds the bench's floor at the
* product frequencies.
.param low_tone=1
* The tones rise under a 100 ns raised cosine so that the IF coupling starts with almost no
* offset, which would otherwise leak from the LO bin into the lower product at LO + 5 MHz.
.param envelope_s=100n
bifp ifp_emf 0 v = {tone_amplitude} * ({low_tone} * sin(2*pi*15e6*time) + sin(2*pi*25e6*time))
+ * (time < envelope_s ? 0.5 * (1 - cos(pi * time / envelope_s)) : 1)
bifn ifn_emf 0 v = -v(ifp_emf)
rifp ifp_emf ifp 50
rifn ifn_emf ifn 50

* CIRCUIT
* The blocks are wired as in balix_open, with 0 V probes between the quad collectors and the
* TIA inputs that read the quad output current.
xbias vcc 0 nbias ntail vifcm ntail balix_bias
xifin 0 ifp ifn vifcm gp gn balix_ifin
xcore vcc 0 gp gn lop lon nbias quadp quadn balix_core
vquadp quadp tinp 0
vquadn quadn tinn 0
xtia vcc 0 tinp tinn nbias outp outn outp outn nref balix_tia
xbuf vcc 0 outp outn nref rfp rfn balix_outbuf

* WIRE LOADS
xcnbias nbias 0 cparasitic C=60f
xcnref nref 0 cparasitic C=60f
xcntail ntail 0 cparasitic C=30f
xcvifcm vifcm 0 cparasitic C=30f
xctinp tinp 0 cparasitic C=15f
xctinn tinn 0 cparasitic C=15f
xcoutp outp 0 cparasitic C=10f
xcoutn outn 0 cparasitic C=10f

* LOAD
rload rfp rfn 100
cloadp rfp 0 0.2p
cloadn rfn 0 0.2p

.control
save v(rfp) v(rfn) v(outp) v(outn) i(vquadp) i(vquadn) xcore.xquad.vlob
tran 5p 500n
if (v(xcore.xquad.vlob)[0] < 1)
  echo "error: operating point did not converge to a biased circuit"
end
let quad = i(vquadp) - i(vquadn)
let tia = v(outp) - v(outn)
let load = v(rfp) - v(rfn)
set wr_singlescale
set wr_vecnames
wrdata im3.txt quad tia load
.endc
.end
