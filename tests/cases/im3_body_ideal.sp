* Ideal tanh upconverter for the two-tone run

* IF tones, each tone_amplitude peak per side, the 15 MHz one left out where low_tone is 0
.param low_tone=1
bifp ifp 0 v = {tone_amplitude} * ({low_tone} * sin(2*pi*15e6*time) + sin(2*pi*25e6*time))
bifn ifn 0 v = -v(ifp)

* The quad column is the same upconverter without the limit, so it carries no IM3.
blin lin 0 v = 0.5 * 2.4 * (v(ifp) - v(ifn)) * cos(1.5205308443374599e10 * time)
brfp rfp 0 v = 0.25 * tanh(2.4 * (v(ifp) - v(ifn))) * cos(1.5205308443374599e10 * time)
brfn rfn 0 v = -v(rfp)
rload rfp rfn 100
rlin lin 0 100

.control
set wr_singlescale
set wr_vecnames
tran 4p 500n 300n 4p
let quad = v(lin)
let tia = v(rfp) - v(rfn)
let load = v(rfp) - v(rfn)
wrdata im3.txt quad tia load
.endc
.end
