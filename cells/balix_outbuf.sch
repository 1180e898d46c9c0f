v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -720 -460 0 1 {name=p0 lab=vcc}
C {iopin.sym} -720 170 0 1 {name=p1 lab=gnd}
C {ipin.sym} -720 -210 0 0 {name=p2 lab=inp}
C {ipin.sym} 720 -210 0 1 {name=p3 lab=inn}
C {ipin.sym} -360 20 0 0 {name=p4 lab=nbias}
C {opin.sym} -440 140 1 0 {name=p5 lab=rfp}
C {opin.sym} 440 140 1 0 {name=p6 lab=rfn}
C {sg13g2_pr/npn13G2.sym} -280 -210 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=1"}
C {sg13g2_pr/npn13G2.sym} 280 -210 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=1"}
C {sg13g2_pr/rsil.sym} 0 -390 0 1 {name=R1 model=rsil spiceprefix=X w=12u l=197u m=1 b=0 body=gnd}
C {sg13g2_pr/cap_cmim.sym} 370 -280 0 1 {name=C1 model=cap_cmim spiceprefix=X w=58u l=58u m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 20 0 0 {name=Ma model=sg13_hv_nmos spiceprefix=X w=5u l=1u ng=2 m=48}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 20 0 1 {name=Mb model=sg13_hv_nmos spiceprefix=X w=5u l=1u ng=2 m=48}
C {sg13g2_pr/rppd.sym} -440 -30 0 1 {name=R2 model=rppd spiceprefix=X w=20u l=1.9u m=1 b=0 body=gnd}
C {sg13g2_pr/rppd.sym} 440 -30 0 0 {name=R3 model=rppd spiceprefix=X w=20u l=1.9u m=1 b=0 body=gnd}
C {sg13g2_pr/cap_cpara.sym} -140 -80 0 0 {name=C2 model=cparasitic spiceprefix=X C=20f}
C {sg13g2_pr/cap_cpara.sym} 140 -80 0 1 {name=C3 model=cparasitic spiceprefix=X C=20f}
C {sg13g2_pr/cap_cpara.sym} -550 70 0 0 {name=C4 model=cparasitic spiceprefix=X C=30f}
C {sg13g2_pr/cap_cpara.sym} 550 70 0 1 {name=C5 model=cparasitic spiceprefix=X C=30f}
C {sg13g2_pr/cap_cpara.sym} -370 -280 0 0 {name=C6 model=cparasitic spiceprefix=X C=20f}
N -720 -460 0 -460 {}
N 0 -460 0 -420 {}
N 0 -360 0 -320 {}
N -260 -320 -260 -240 {}
N -260 -320 0 -320 {}
N 0 -320 260 -320 {}
N 260 -320 260 -240 {}
N -370 -320 -260 -320 {}
N -370 -320 -370 -310 {}
N 260 -320 370 -320 {}
N 370 -320 370 -310 {}
N -260 -210 -180 -210 {}
N -260 -180 -260 -110 {}
N -260 -110 -260 -90 {}
N -260 -90 -260 -10 {}
N -440 -90 -260 -90 {}
N -440 -90 -440 -60 {}
N -260 -110 -140 -110 {}
N -260 20 -260 50 {}
N -260 50 -260 80 {}
N -440 0 -440 40 {}
N -440 40 -440 140 {}
N -550 40 -440 40 {}
N 180 -210 260 -210 {}
N 260 -180 260 -110 {}
N 260 -110 260 -90 {}
N 260 -90 260 -10 {}
N 260 -90 440 -90 {}
N 440 -90 440 -60 {}
N 140 -110 260 -110 {}
N 260 20 260 50 {}
N 260 50 260 80 {}
N 440 0 440 40 {}
N 440 40 440 140 {}
N 440 40 550 40 {}
N -720 -210 -300 -210 {}
N 300 -210 720 -210 {}
N -360 20 -300 20 {}
N 300 20 360 20 {}
N -720 170 -660 170 {}
C {gnd.sym} 370 -250 0 0 {name=g1 lab=gnd global=false}
C {gnd.sym} -370 -250 0 0 {name=g2 lab=gnd global=false}
C {lab_wire.sym} -150 -320 0 0 {name=l3 lab=coll}
C {gnd.sym} -180 -210 0 0 {name=g4 lab=gnd global=false}
C {gnd.sym} -140 -50 0 0 {name=g5 lab=gnd global=false}
C {gnd.sym} -260 80 0 0 {name=g6 lab=gnd global=false}
C {gnd.sym} -550 100 0 0 {name=g7 lab=gnd global=false}
C {gnd.sym} 180 -210 0 0 {name=g8 lab=gnd global=false}
C {gnd.sym} 140 -50 0 0 {name=g9 lab=gnd global=false}
C {gnd.sym} 260 80 0 0 {name=g10 lab=gnd global=false}
C {gnd.sym} 550 100 0 0 {name=g11 lab=gnd global=false}
C {lab_wire.sym} -360 -90 0 0 {name=l12 lab=emitp}
C {lab_wire.sym} 360 -90 0 1 {name=l13 lab=emitn}
C {lab_pin.sym} 360 20 0 1 {name=l14 lab=nbias}
C {gnd.sym} -660 170 0 0 {name=g15 lab=gnd global=false}
T {Output buffer: emitter followers on nbias sinks, one shared collector load, rppd back-termination} -720 -560 0 0 0.35 0.35 {}
T {115 ohm: 1.1 V at 9.4 mA,
a ratio of Vbe(Qr),
so Vce is about 1.0 V} 30 -440 0 0 0.25 0.25 {}
T {5 pF bypass,
13 ohm at 2.44 GHz} 390 -370 0 0 0.25 0.25 {}
T {wire load,
collector} -490 -300 0 0 0.25 0.25 {}
T {Nx=8: 4.7 mA plus the load
peak stays under the Kirk
knee, so the sink clips first} -700 -190 0 0 0.25 0.25 {}
T {as Q1} 320 -190 0 0 0.25 0.25 {}
T {48 units, nref W/L at half
the size: 4.7 mA a side with
half the drain C of 10/2 units} -230 100 0 0 0.25 0.25 {}
T {as Ma} 320 100 0 0 0.25 0.25 {}
T {28 ohm back-termination. rppd
moves 1 % from 27 to -40 C
where rsil moves 21 %, so
the match holds cold} -700 -100 0 0 0.25 0.25 {}
T {as R2} 490 -90 0 0 0.25 0.25 {}
T {wire load,
emitter} -240 -95 0 0 0.25 0.25 {}
T {as C2} 170 -95 0 0 0.25 0.25 {}
T {wire load,
output route} -690 60 0 0 0.25 0.25 {}
T {as C4} 580 100 0 0 0.25 0.25 {}
