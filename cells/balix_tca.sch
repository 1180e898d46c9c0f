v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=vcc}
C {ipin.sym} -400 40 0 0 {name=p1 lab=gnd}
C {ipin.sym} -400 80 0 0 {name=p2 lab=gp}
C {ipin.sym} -400 120 0 0 {name=p3 lab=gn}
C {ipin.sym} -400 160 0 0 {name=p4 lab=nbias}
C {opin.sym} -400 200 0 0 {name=p5 lab=qep}
C {opin.sym} -400 240 0 0 {name=p6 lab=qen}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=M1[15:0] model=sg13_hv_nmos spiceprefix=X w=68u l=15.6u ng=2 m=1}
C {lab_pin.sym} 20 770 0 1 {name=l9 lab=qep}
C {lab_pin.sym} -20 800 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 20 830 0 1 {name=l11 lab=gnd}
C {lab_pin.sym} 20 800 0 1 {name=l12 lab=gnd}
T {16 units, W/L 4.4, 17000 um2: offset averaging, long L against mobility loss} 60 790 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=M2[15:0] model=sg13_hv_nmos spiceprefix=X w=68u l=15.6u ng=2 m=1}
C {lab_pin.sym} 20 970 0 1 {name=l13 lab=qen}
C {lab_pin.sym} -20 1000 0 0 {name=l14 lab=gn}
C {lab_pin.sym} 20 1030 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 20 1000 0 1 {name=l16 lab=gnd}
T {16 units, same k as M1} 60 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=M3[15:0] model=sg13_hv_nmos spiceprefix=X w=48u l=11u ng=2 m=1}
C {lab_pin.sym} 20 1170 0 1 {name=l17 lab=qen}
C {lab_pin.sym} -20 1200 0 0 {name=l18 lab=g3p}
C {lab_pin.sym} 20 1230 0 1 {name=l19 lab=gnd}
C {lab_pin.sym} 20 1200 0 1 {name=l20 lab=gnd}
T {16 units, W/L of M1 at half its gate: keeps the follower pole off the IF} 60 1190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=M4[15:0] model=sg13_hv_nmos spiceprefix=X w=48u l=11u ng=2 m=1}
C {lab_pin.sym} 20 1370 0 1 {name=l21 lab=qep}
C {lab_pin.sym} -20 1400 0 0 {name=l22 lab=g3n}
C {lab_pin.sym} 20 1430 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 20 1400 0 1 {name=l24 lab=gnd}
T {16 units, as M3, crossed to qep} 60 1390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M5[3:0] model=sg13_hv_nmos spiceprefix=X w=200u l=1u ng=8 m=1}
C {lab_pin.sym} 420 -30 0 1 {name=l25 lab=vcc}
C {lab_pin.sym} 380 0 0 0 {name=l26 lab=gp}
C {lab_pin.sym} 420 30 0 1 {name=l27 lab=g3p}
C {lab_pin.sym} 420 0 0 1 {name=l28 lab=gnd}
T {4 x 200 um2 follower: VB 0.85 V at 100 uA a unit} 460 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M6[3:0] model=sg13_hv_nmos spiceprefix=X w=200u l=1u ng=8 m=1}
C {lab_pin.sym} 420 170 0 1 {name=l29 lab=vcc}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=gn}
C {lab_pin.sym} 420 230 0 1 {name=l31 lab=g3n}
C {lab_pin.sym} 420 200 0 1 {name=l32 lab=gnd}
T {4 x 200 um2 follower: VB 0.85 V at 100 uA a unit} 460 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=M7 model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=2 m=4}
C {lab_pin.sym} 420 370 0 1 {name=l33 lab=g3p}
C {lab_pin.sym} 380 400 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 420 430 0 1 {name=l35 lab=gnd}
C {lab_pin.sym} 420 400 0 1 {name=l36 lab=gnd}
T {4 nbias units: 0.4 mA follower sink} 460 390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=M8 model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=2 m=4}
C {lab_pin.sym} 420 570 0 1 {name=l37 lab=g3n}
C {lab_pin.sym} 380 600 0 0 {name=l38 lab=nbias}
C {lab_pin.sym} 420 630 0 1 {name=l39 lab=gnd}
C {lab_pin.sym} 420 600 0 1 {name=l40 lab=gnd}
T {4 nbias units: 0.4 mA follower sink} 460 590 0 0 0.25 0.25 {}

