v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1120 -560 0 0 {name=pvcc lab=vcc}
C {ipin.sym} -1120 400 0 0 {name=pgnd lab=gnd}
C {ipin.sym} -1120 -400 0 0 {name=pgp lab=gp}
C {ipin.sym} 1120 -400 0 1 {name=pgn lab=gn}
C {ipin.sym} -1120 -100 0 0 {name=pnbias lab=nbias}
C {opin.sym} -440 -680 3 0 {name=pqep lab=qep}
C {opin.sym} 440 -680 3 0 {name=pqen lab=qen}
C {sg13g2_pr/sg13_hv_nmos.sym} -640 200 0 0 {name=M1[15:0] model=sg13_hv_nmos spiceprefix=X w=68u l=15.6u ng=2 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 200 0 1 {name=M2[15:0] model=sg13_hv_nmos spiceprefix=X w=68u l=15.6u ng=2 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 200 0 0 {name=M3[15:0] model=sg13_hv_nmos spiceprefix=X w=48u l=11u ng=2 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 200 0 1 {name=M4[15:0] model=sg13_hv_nmos spiceprefix=X w=48u l=11u ng=2 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -920 -400 0 0 {name=M5[3:0] model=sg13_hv_nmos spiceprefix=X w=200u l=1u ng=8 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -400 0 1 {name=M6[3:0] model=sg13_hv_nmos spiceprefix=X w=200u l=1u ng=8 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -920 -100 0 0 {name=M7 model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=2 m=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -100 0 1 {name=M8 model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=2 m=4}
N -1120 -560 -900 -560 {lab=vcc}
N -900 -560 900 -560 {lab=vcc}
N -900 -430 -900 -560 {}
N 900 -430 900 -560 {}
N -1120 400 -900 400 {}
N -900 400 -620 400 {}
N -620 400 -260 400 {}
N -260 400 260 400 {}
N 260 400 620 400 {}
N 620 400 900 400 {}
N -620 200 -620 230 {}
N -620 230 -620 400 {}
N 620 200 620 230 {}
N 620 230 620 400 {}
N -260 200 -260 230 {}
N -260 230 -260 400 {}
N 260 200 260 230 {}
N 260 230 260 400 {}
N -900 -100 -900 -70 {}
N -900 -70 -900 400 {}
N 900 -100 900 -70 {}
N 900 -70 900 400 {}
N -900 -400 -810 -400 {}
C {gnd.sym} -810 -400 0 0 {name=l48 lab=gnd global=false}
N 900 -400 810 -400 {}
C {gnd.sym} 810 -400 0 0 {name=l50 lab=gnd global=false}
N -1120 -400 -1020 -400 {}
N -1020 -400 -940 -400 {}
N -1020 -400 -1020 200 {}
N -1020 200 -660 200 {}
N 1120 -400 1020 -400 {}
N 1020 -400 940 -400 {}
N 1020 -400 1020 200 {}
N 1020 200 660 200 {}
N -1120 -100 -1070 -100 {}
N -1070 -100 -940 -100 {}
N -1070 -100 -1070 480 {}
N -1070 480 1070 480 {}
N 1070 480 1070 -100 {}
N 1070 -100 940 -100 {}
N -900 -370 -900 -250 {}
N -900 -250 -900 -130 {}
N -900 -250 -800 -250 {}
N -800 -250 -720 -250 {}
N -720 -250 -720 110 {}
N -720 110 -320 110 {}
N -320 110 -320 200 {}
N -320 200 -300 200 {}
N 900 -370 900 -250 {}
N 900 -250 900 -130 {}
N 900 -250 800 -250 {}
N 800 -250 720 -250 {}
N 720 -250 720 110 {}
N 720 110 320 110 {}
N 320 110 320 200 {}
N 320 200 300 200 {}
C {lab_wire.sym} -760 -250 0 0 {name=l90 lab=g3p}
C {lab_wire.sym} 760 -250 0 1 {name=l91 lab=g3n}
N -620 170 -620 -100 {}
N -620 -100 -520 -100 {}
N -520 -100 -440 -100 {}
N -440 -100 260 -100 {}
N 260 170 260 -100 {}
N -260 170 -260 -40 {}
N -260 -40 440 -40 {}
N 440 -40 520 -40 {}
N 520 -40 620 -40 {}
N 620 170 620 -40 {}
N -440 -100 -440 -680 {}
N 440 -40 440 -680 {}
T {16 units, 17000 um2:
input offset; long L
keeps square law
at 1 V overdrive} -740 245 0 0 0.25 0.25 {}
T {as M1} 510 245 0 0 0.25 0.25 {}
T {16 units: W/L of M1
at half the gate, so
the follower pole
stays off the IF} -350 245 0 0 0.25 0.25 {}
T {as M3,
drain on qep} 200 245 0 0 0.25 0.25 {}
T {4 units: VB = 0.85 V
at 100 uA a unit} -860 -470 0 0 0.25 0.25 {}
T {as M5} 700 -470 0 0 0.25 0.25 {}
T {4 nbias units:
0.4 mA sink} -780 -90 0 0 0.25 0.25 {}
T {as M7} 670 -90 0 0 0.25 0.25 {}
T {Bias-offset transconductor: drains crossed, M1 with M4 and M2 with M3} -1120 -760 0 0 0.35 0.35 {}
