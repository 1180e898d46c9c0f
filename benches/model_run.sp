* BALIX model: the Verilog-A model between the bench's sources and load

* model_card.spice holds the parameters that the model bench fitted at this corner.
.include model_card.spice

vvcc vcc 0 {vdd}

* LO, 0 dBm per side from 50 ohm
vlop lop_emf 0 sin(0 0.632 2.42g)
vlon lon_emf 0 sin(0 -0.632 2.42g)
rlop lop_emf lop 50
rlon lon_emf lon 50

* IF from 100 ohm: up to two tones per side, raised under a raised cosine of envelope_s
bifp ifp_emf 0 v = (if_low * sin(2*pi*f_low*time) + if_high * sin(2*pi*f_high*time))
+ * (time < envelope_s ? 0.5 * (1 - cos(pi * time / envelope_s)) : 1)
bifn ifn_emf 0 v = -v(ifp_emf)
rifp ifp_emf ifp 50
rifn ifn_emf ifn 50

ndut vcc 0 ifp ifn lop lon rfp rfn balix_model

* LOAD
rload rfp rfn 100
cloadp rfp 0 0.2p
cloadn rfn 0 0.2p

.tran 5p {stop}

.control
save v(rfp) v(rfn) v(ifp) v(ifn)
run
set wr_singlescale
set wr_vecnames
wrdata model_run.txt v(rfp) v(rfn) v(ifp) v(ifn)
.endc
.end
