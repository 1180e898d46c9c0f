* BALIX model block: TIA and followers driven at 2.44 GHz with the core attached

* A test current between the quad collectors drives the TIA as the quad does, with the core
* loading the collectors and the LO running. The record holds the LO alone, then two tones
* of equal size at two levels, then one tone whose peak rises linearly. Each source
* carries half of the difference current.
.include $ROOT/netlist/balix.spice

vvcc vcc 0 {vdd}

* LO, 0 dBm per side from 50 ohm
vlop lop_emf 0 sin(0 0.632 2.42g)
vlon lon_emf 0 sin(0 -0.632 2.42g)
rlop lop_emf lop 50
rlon lon_emf lon 50

* IF port at rest
rifp ifp 0 50
rifn ifn 0 50

xdut vcc 0 ifp ifn lop lon rfp rfn balix

* TEST CURRENT
.func edge(t, start) {t < start ? 0 : t < start + 3n ? 0.5 * (1 - cos(pi * (t - start) / 3n)) : 1}
btest xdut.xopen.tinn xdut.xopen.tinp i = 0.5 * ((sin(2*pi*tone_low*time) + sin(2*pi*tone_high*time))
+ * (tone_first * (edge(time, tone_on) - edge(time, tone_step)) + tone_second * (edge(time, tone_step) - edge(time, tone_off)))
+ + ramp_current * max(0, min(1, (time - ramp_start) / (ramp_stop - ramp_start))) * sin(2*pi*tone_low*time))

* LOAD
rload rfp rfn 100
cloadp rfp 0 0.2p
cloadn rfn 0 0.2p

* The record ends where the ramp ends.
.tran 5p {ramp_stop}

.control
save v(xdut.outp) v(xdut.outn) v(rfp) v(rfn) i(vvcc) xdut.xopen.xcore.xquad.vlob
run
if (v(xdut.xopen.xcore.xquad.vlob)[0] < 1)
  echo "error: operating point did not converge to a biased circuit"
end
let tia = v(xdut.outp) - v(xdut.outn)
let load = v(rfp) - v(rfn)
let common = (v(rfp) + v(rfn)) / 2
let supply = -i(vvcc)
set wr_singlescale
set wr_vecnames
wrdata model_tia.txt tia load common supply
.endc
.end
