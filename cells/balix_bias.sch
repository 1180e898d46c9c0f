v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=vcc}
C {ipin.sym} -400 40 0 0 {name=p1 lab=gnd}
C {opin.sym} -400 80 0 0 {name=p2 lab=nbias}
C {opin.sym} -400 120 0 0 {name=p3 lab=ntail}
C {opin.sym} -400 200 0 0 {name=p5 lab=vifcm}
C {opin.sym} -400 240 0 0 {name=p6 lab=ntaildrv}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB1 model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=2 m=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=gnd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
T {the nbias unit itself, 100 uA at tt} 60 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MB2 model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=2 m=4}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=pg}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=nrs}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=gnd}
T {K = 4 units of the diode} 60 190 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RB model=rppd spiceprefix=X w=1u l=9.3u m=1 b=0 body=gnd}
C {lab_pin.sym} 0 370 0 1 {name=l9 lab=nrs}
C {lab_pin.sym} 0 430 0 1 {name=l10 lab=gnd}
T {2.45 kohm sets 100 uA with K = 4} 60 390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MB3 model=sg13_hv_pmos spiceprefix=X w=10u l=2u ng=2 m=1}
C {lab_pin.sym} 20 630 0 1 {name=l11 lab=nbias}
C {lab_pin.sym} -20 600 0 0 {name=l12 lab=pg}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=vcc}
C {lab_pin.sym} 20 600 0 1 {name=l14 lab=vcc}
T {1:1 mirror} 60 590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MB4 model=sg13_hv_pmos spiceprefix=X w=10u l=2u ng=2 m=1}
C {lab_pin.sym} 20 830 0 1 {name=l15 lab=pg}
C {lab_pin.sym} -20 800 0 0 {name=l16 lab=pg}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=vcc}
C {lab_pin.sym} 20 800 0 1 {name=l18 lab=vcc}
T {mirror diode} 60 790 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MS1 model=sg13_hv_pmos spiceprefix=X w=1u l=20u ng=1 m=1}
C {lab_pin.sym} 20 1030 0 1 {name=l19 lab=sx}
C {lab_pin.sym} -20 1000 0 0 {name=l20 lab=gnd}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=vcc}
C {lab_pin.sym} 20 1000 0 1 {name=l22 lab=vcc}
T {weak pull-up, few uA} 60 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MS2 model=sg13_hv_nmos spiceprefix=X w=4u l=1u ng=1 m=1}
C {lab_pin.sym} 20 1170 0 1 {name=l23 lab=sx}
C {lab_pin.sym} -20 1200 0 0 {name=l24 lab=nbias}
C {lab_pin.sym} 20 1230 0 1 {name=l25 lab=gnd}
C {lab_pin.sym} 20 1200 0 1 {name=l26 lab=gnd}
T {holds sx at gnd once nbias is up} 60 1190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=MS3 model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 20 1370 0 1 {name=l27 lab=pg}
C {lab_pin.sym} -20 1400 0 0 {name=l28 lab=sx}
C {lab_pin.sym} 20 1430 0 1 {name=l29 lab=gnd}
C {lab_pin.sym} 20 1400 0 1 {name=l30 lab=gnd}
T {kicks the mirror only while sx is high} 60 1390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M5R model=sg13_hv_nmos spiceprefix=X w=200u l=1u ng=8 m=1}
C {lab_pin.sym} 420 -30 0 1 {name=l31 lab=vcc}
C {lab_pin.sym} 380 0 0 0 {name=l32 lab=vifcm}
C {lab_pin.sym} 420 30 0 1 {name=l33 lab=g3r}
C {lab_pin.sym} 420 0 0 1 {name=l34 lab=gnd}
T {unit of M5: same VB} 460 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M7R model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=2 m=1}
C {lab_pin.sym} 420 170 0 1 {name=l35 lab=g3r}
C {lab_pin.sym} 380 200 0 0 {name=l36 lab=nbias}
C {lab_pin.sym} 420 230 0 1 {name=l37 lab=gnd}
C {lab_pin.sym} 420 200 0 1 {name=l38 lab=gnd}
T {nbias unit, M5 unit current} 460 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=M1R model=sg13_hv_nmos spiceprefix=X w=68u l=15.6u ng=2 m=1}
C {lab_pin.sym} 420 370 0 1 {name=l101 lab=d1r}
C {lab_pin.sym} 380 400 0 0 {name=l102 lab=vifcm}
C {lab_pin.sym} 420 430 0 1 {name=l103 lab=gnd}
C {lab_pin.sym} 420 400 0 1 {name=l104 lab=gnd}
T {unit of M1, source grounded like the TCA} 460 390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=M3R model=sg13_hv_nmos spiceprefix=X w=48u l=11u ng=2 m=4}
C {lab_pin.sym} 420 570 0 1 {name=l105 lab=ntaildrv}
C {lab_pin.sym} 380 600 0 0 {name=l106 lab=g3r}
C {lab_pin.sym} 420 630 0 1 {name=l107 lab=gnd}
C {lab_pin.sym} 420 600 0 1 {name=l108 lab=gnd}
T {4 units of M3 against MQ0} 460 590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=MQ model=sg13_hv_pmos spiceprefix=X w=4u l=4u ng=1 m=54}
C {lab_pin.sym} 420 830 0 1 {name=l109 lab=d1r}
C {lab_pin.sym} 380 800 0 0 {name=l110 lab=d1r}
C {lab_pin.sym} 420 770 0 1 {name=l111 lab=vcc}
C {lab_pin.sym} 420 800 0 1 {name=l112 lab=vcc}
T {N = 54 units: A0 = VB/(sqrt(N)-1)} 460 790 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1000 0 0 {name=MQ0 model=sg13_hv_pmos spiceprefix=X w=4u l=4u ng=1 m=4}
C {lab_pin.sym} 420 1030 0 1 {name=l113 lab=ntaildrv}
C {lab_pin.sym} 380 1000 0 0 {name=l114 lab=d1r}
C {lab_pin.sym} 420 970 0 1 {name=l115 lab=vcc}
C {lab_pin.sym} 420 1000 0 1 {name=l116 lab=vcc}
T {4 units: 4 I(M1R)/N into M3R} 460 990 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=C1 model=cap_cmim spiceprefix=X w=80u l=80u m=1}
C {lab_pin.sym} 400 1170 0 1 {name=l117 lab=ntail}
C {lab_pin.sym} 400 1230 0 1 {name=l118 lab=gnd}
T {10 pF: dominant pole of the replica loop} 460 1190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1400 0 0 {name=MF model=sg13_hv_pmos spiceprefix=X w=200u l=1u ng=8 m=1}
C {lab_pin.sym} 420 1430 0 1 {name=l119 lab=gnd}
C {lab_pin.sym} 380 1400 0 0 {name=l120 lab=ntail}
C {lab_pin.sym} 420 1370 0 1 {name=l121 lab=vifcm}
C {lab_pin.sym} 420 1400 0 1 {name=l122 lab=vifcm}
T {follower: drives vifcm and the IF bias network} 460 1390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MFU model=sg13_hv_pmos spiceprefix=X w=10u l=2u ng=2 m=2}
C {lab_pin.sym} 820 30 0 1 {name=l123 lab=vifcm}
C {lab_pin.sym} 780 0 0 0 {name=l124 lab=pg}
C {lab_pin.sym} 820 -30 0 1 {name=l125 lab=vcc}
C {lab_pin.sym} 820 0 0 1 {name=l126 lab=vcc}
T {2 mirror units: follower current} 860 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MD1 model=sg13_hv_pmos spiceprefix=X w=4u l=4u ng=1 m=8}
C {lab_pin.sym} 820 230 0 1 {name=l127 lab=det}
C {lab_pin.sym} 780 200 0 0 {name=l128 lab=d1r}
C {lab_pin.sym} 820 170 0 1 {name=l129 lab=vcc}
C {lab_pin.sym} 820 200 0 1 {name=l130 lab=vcc}
T {8 units: I(M1R)/7 against MD2} 860 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MD2 model=sg13_hv_nmos spiceprefix=X w=1u l=2u ng=1 m=1}
C {lab_pin.sym} 820 370 0 1 {name=l131 lab=det}
C {lab_pin.sym} 780 400 0 0 {name=l132 lab=nbias}
C {lab_pin.sym} 820 430 0 1 {name=l133 lab=gnd}
C {lab_pin.sym} 820 400 0 1 {name=l134 lab=gnd}
T {10 uA: det low while replica is off} 860 390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MD3 model=sg13_hv_pmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {lab_pin.sym} 820 630 0 1 {name=l135 lab=ntail}
C {lab_pin.sym} 780 600 0 0 {name=l136 lab=det}
C {lab_pin.sym} 820 570 0 1 {name=l137 lab=vcc}
C {lab_pin.sym} 820 600 0 1 {name=l138 lab=vcc}
T {loop kick, off once det is high} 860 590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 800 0 0 {name=MD4 model=sg13_hv_pmos spiceprefix=X w=4u l=1u ng=1 m=1}
C {lab_pin.sym} 820 830 0 1 {name=l139 lab=vifcm}
C {lab_pin.sym} 780 800 0 0 {name=l140 lab=det}
C {lab_pin.sym} 820 770 0 1 {name=l141 lab=vcc}
C {lab_pin.sym} 820 800 0 1 {name=l142 lab=vcc}
T {lifts vifcm out of the zero state, off once det is high} 860 790 0 0 0.25 0.25 {}
