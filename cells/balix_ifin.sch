v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=gnd}
C {ipin.sym} -400 40 0 0 {name=p1 lab=ifp}
C {ipin.sym} -400 80 0 0 {name=p2 lab=ifn}
C {ipin.sym} -400 120 0 0 {name=p3 lab=vifcm}
C {opin.sym} -400 160 0 0 {name=p4 lab=gp}
C {opin.sym} -400 200 0 0 {name=p5 lab=gn}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1[27:0] model=cap_cmim spiceprefix=X w=70u l=70u m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=ifp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=gp}
T {28 x 7.4 pF: about 4x the 50 pF gate of M1 and M5} 60 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C2[27:0] model=cap_cmim spiceprefix=X w=70u l=70u m=1}
C {lab_pin.sym} 0 170 0 1 {name=l3 lab=ifn}
C {lab_pin.sym} 0 230 0 1 {name=l4 lab=gn}
T {28 x 7.4 pF: about 4x the 50 pF gate of M2 and M6} 60 190 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R1 model=rppd spiceprefix=X w=2u l=9u m=1 b=0 body=gnd}
C {lab_pin.sym} 0 370 0 1 {name=l5 lab=gp}
C {lab_pin.sym} 0 430 0 1 {name=l6 lab=vifcm}
T {1.2 kohm: 0.4 dB loss on 50 ohm, 150 ns high-pass} 60 390 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R2 model=rppd spiceprefix=X w=2u l=9u m=1 b=0 body=gnd}
C {lab_pin.sym} 0 570 0 1 {name=l7 lab=gn}
C {lab_pin.sym} 0 630 0 1 {name=l8 lab=vifcm}
T {1.2 kohm: 0.4 dB loss on 50 ohm, 150 ns high-pass} 60 590 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=C3 model=cparasitic spiceprefix=X C=40f}
C {lab_pin.sym} 800 -30 0 1 {name=l51 lab=gp}
C {lab_pin.sym} 800 30 0 1 {name=l52 lab=gnd}
T {wire load, M1 gate bus} 860 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 800 200 0 0 {name=C4 model=cparasitic spiceprefix=X C=40f}
C {lab_pin.sym} 800 170 0 1 {name=l53 lab=gn}
C {lab_pin.sym} 800 230 0 1 {name=l54 lab=gnd}
T {wire load, M2 gate bus} 860 190 0 0 0.25 0.25 {}
