v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vcc}
C {iopin.sym} -400 40 0 0 {name=p1 lab=gnd}
C {ipin.sym} -400 80 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 120 0 0 {name=p3 lab=inn}
C {ipin.sym} -400 160 0 0 {name=p4 lab=nbias}
C {opin.sym} -400 200 0 0 {name=p5 lab=rfp}
C {opin.sym} -400 240 0 0 {name=p6 lab=rfn}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=1"}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=coll}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=emitp}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=gnd}
T {Nx=8: 4.7 mA plus the load peak stays under the Kirk knee; the sink clips first} 60 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=1"}
C {lab_pin.sym} 420 -30 0 1 {name=l4 lab=coll}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=inn}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=emitn}
C {lab_pin.sym} 420 0 0 1 {name=l7 lab=gnd}
T {Nx=8: as Q1} 460 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 800 0 0 0 {name=R1 model=rsil spiceprefix=X w=12u l=197u m=1 b=0 body=gnd}
C {lab_pin.sym} 800 -30 0 1 {name=l8 lab=vcc}
C {lab_pin.sym} 800 30 0 1 {name=l9 lab=coll}
T {115 ohm: 1.1 V at 9.4 mA, a ratio of Vbe(Qr), so Vce is about 1.0 V} 860 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1 model=cap_cmim spiceprefix=X w=58u l=58u m=1}
C {lab_pin.sym} 0 170 0 1 {name=l10 lab=coll}
C {lab_pin.sym} 0 230 0 1 {name=l11 lab=gnd}
T {5 pF: collector bypass, 13 ohm at 2.44 GHz} 60 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=Ma model=sg13_hv_nmos spiceprefix=X w=5u l=1u ng=2 m=48}
C {lab_pin.sym} 420 170 0 1 {name=l12 lab=emitp}
C {lab_pin.sym} 380 200 0 0 {name=l13 lab=nbias}
C {lab_pin.sym} 420 230 0 1 {name=l14 lab=gnd}
C {lab_pin.sym} 420 200 0 1 {name=l15 lab=gnd}
T {48 units of nref W/L at half the size: 4.7 mA a side, half the drain C of 10/2 units} 460 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=Mb model=sg13_hv_nmos spiceprefix=X w=5u l=1u ng=2 m=48}
C {lab_pin.sym} 820 170 0 1 {name=l16 lab=emitn}
C {lab_pin.sym} 780 200 0 0 {name=l17 lab=nbias}
C {lab_pin.sym} 820 230 0 1 {name=l18 lab=gnd}
C {lab_pin.sym} 820 200 0 1 {name=l19 lab=gnd}
T {48 units: as Ma} 860 190 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R2 model=rppd spiceprefix=X w=20u l=1.9u m=1 b=0 body=gnd}
C {lab_pin.sym} 0 370 0 1 {name=l20 lab=emitp}
C {lab_pin.sym} 0 430 0 1 {name=l21 lab=rfp}
T {28 ohm rppd back-termination: rppd moves 1 % from 27 to -40 C where rsil moves 21 %, so the match holds cold} 60 390 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=R3 model=rppd spiceprefix=X w=20u l=1.9u m=1 b=0 body=gnd}
C {lab_pin.sym} 400 370 0 1 {name=l22 lab=emitn}
C {lab_pin.sym} 400 430 0 1 {name=l23 lab=rfn}
T {28 ohm: as R2} 460 390 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 800 400 0 0 {name=C2 model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 800 370 0 1 {name=l24 lab=emitp}
C {lab_pin.sym} 800 430 0 1 {name=l25 lab=gnd}
T {wire load: emitter to sinks} 860 390 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C3 model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 0 570 0 1 {name=l26 lab=emitn}
C {lab_pin.sym} 0 630 0 1 {name=l27 lab=gnd}
T {wire load: as C2} 60 590 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=C4 model=cparasitic spiceprefix=X C=30f}
C {lab_pin.sym} 400 570 0 1 {name=l28 lab=rfp}
C {lab_pin.sym} 400 630 0 1 {name=l29 lab=gnd}
T {wire load: output route} 460 590 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=C5 model=cparasitic spiceprefix=X C=30f}
C {lab_pin.sym} 800 570 0 1 {name=l30 lab=rfn}
C {lab_pin.sym} 800 630 0 1 {name=l31 lab=gnd}
T {wire load: as C4} 860 590 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=C6 model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 0 770 0 1 {name=l32 lab=coll}
C {lab_pin.sym} 0 830 0 1 {name=l33 lab=gnd}
T {wire load: collector} 60 790 0 0 0.25 0.25 {}
