v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vcc}
C {iopin.sym} -400 40 0 0 {name=p1 lab=gnd}
C {ipin.sym} -400 80 0 0 {name=p2 lab=nbias}
C {ipin.sym} -400 120 0 0 {name=p3 lab=lop}
C {ipin.sym} -400 160 0 0 {name=p4 lab=lon}
C {ipin.sym} -400 200 0 0 {name=p5 lab=qep}
C {ipin.sym} -400 240 0 0 {name=p6 lab=qen}
C {opin.sym} -400 280 0 0 {name=p7 lab=tinp}
C {opin.sym} -400 320 0 0 {name=p8 lab=tinn}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tinp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=basep}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ep}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
T {16 separate units: the area draw averages as 1/sqrt(N)} 60 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q2[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=tinn}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=basen}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=ep}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=gnd}
T {16 units, pair on ep} 60 190 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Q3[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=tinp}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=basen}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=en}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=gnd}
T {16 units, pair on en} 60 390 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=Q4[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=tinn}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=basep}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=en}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=gnd}
T {16 units} 60 590 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=QC1[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=ep}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=vcasb}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=qep}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=gnd}
T {2 units: keeps the TCA drain capacitance off ep} 60 790 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 1000 0 0 {name=QC2[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=en}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=vcasb}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=qen}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=gnd}
T {2 units: as QC1} 60 990 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C1 model=cap_cmim spiceprefix=X w=52u l=52u m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l25 lab=lop}
C {lab_pin.sym} 0 1230 0 1 {name=l26 lab=ltp}
T {4 pF: 16 ohm at 2.42 GHz} 60 1190 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=C2 model=cap_cmim spiceprefix=X w=52u l=52u m=1}
C {lab_pin.sym} 0 1370 0 1 {name=l27 lab=lon}
C {lab_pin.sym} 0 1430 0 1 {name=l28 lab=ltn}
T {4 pF: as C1} 60 1390 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 0 1600 0 0 {name=R1 model=rsil spiceprefix=X w=2u l=18.4u m=1 b=0 body=gnd}
C {lab_pin.sym} 0 1570 0 1 {name=l29 lab=ltp}
C {lab_pin.sym} 0 1630 0 1 {name=l30 lab=vlob}
T {67 ohm: with R9 and R11 the LO sees 50 ohm} 60 1590 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 0 1800 0 0 {name=R2 model=rsil spiceprefix=X w=2u l=18.4u m=1 b=0 body=gnd}
C {lab_pin.sym} 0 1770 0 1 {name=l31 lab=ltn}
C {lab_pin.sym} 0 1830 0 1 {name=l32 lab=vlob}
T {as R1} 60 1790 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 0 2000 0 0 {name=R9 model=rsil spiceprefix=X w=2u l=35.9u m=1 b=0 body=gnd}
C {lab_pin.sym} 0 1970 0 1 {name=l33 lab=ltp}
C {lab_pin.sym} 0 2030 0 1 {name=l34 lab=basep}
T {130 ohm series arm of the LO attenuator} 60 1990 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 0 2200 0 0 {name=R10 model=rsil spiceprefix=X w=2u l=35.9u m=1 b=0 body=gnd}
C {lab_pin.sym} 0 2170 0 1 {name=l35 lab=ltn}
C {lab_pin.sym} 0 2230 0 1 {name=l36 lab=basen}
T {as R9} 60 2190 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 0 2400 0 0 {name=R11 model=rsil spiceprefix=X w=2u l=19.3u m=1 b=0 body=gnd}
C {lab_pin.sym} 0 2370 0 1 {name=l37 lab=basep}
C {lab_pin.sym} 0 2430 0 1 {name=l38 lab=vlob}
T {70 ohm shunt arm, base bias from vlob} 60 2390 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 0 2600 0 0 {name=R12 model=rsil spiceprefix=X w=2u l=19.3u m=1 b=0 body=gnd}
C {lab_pin.sym} 0 2570 0 1 {name=l39 lab=basen}
C {lab_pin.sym} 0 2630 0 1 {name=l40 lab=vlob}
T {as R11} 60 2590 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R3 model=rhigh spiceprefix=X w=1u l=23.6u m=1 b=0 body=gnd}
C {lab_pin.sym} 600 -30 0 1 {name=l41 lab=tinp}
C {lab_pin.sym} 600 30 0 1 {name=l42 lab=tap1}
T {35k: collector common-mode sense} 660 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 600 200 0 0 {name=R4 model=rhigh spiceprefix=X w=1u l=23.6u m=1 b=0 body=gnd}
C {lab_pin.sym} 600 170 0 1 {name=l43 lab=tinn}
C {lab_pin.sym} 600 230 0 1 {name=l44 lab=tap1}
T {35k: as R3} 660 190 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 600 400 0 0 {name=R5 model=rhigh spiceprefix=X w=1u l=7.3u m=1 b=0 body=gnd}
C {lab_pin.sym} 600 370 0 1 {name=l45 lab=tap1}
C {lab_pin.sym} 600 430 0 1 {name=l46 lab=tap2}
T {11k: tap1 at 0.78 of tin sets the quad emitters} 660 390 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 600 600 0 0 {name=R6 model=rhigh spiceprefix=X w=1u l=34.6u m=1 b=0 body=gnd}
C {lab_pin.sym} 600 570 0 1 {name=l47 lab=tap2}
C {lab_pin.sym} 600 630 0 1 {name=l48 lab=gnd}
T {52k: tap2 at 0.645 of tin sets the TCA drains} 660 590 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 600 800 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 770 0 1 {name=l49 lab=c5}
C {lab_pin.sym} 580 800 0 0 {name=l50 lab=tap1}
C {lab_pin.sym} 620 830 0 1 {name=l51 lab=fl}
C {lab_pin.sym} 620 800 0 1 {name=l52 lab=gnd}
T {follower, one Vbe below tap1} 660 790 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 600 1000 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 970 0 1 {name=l53 lab=vlob}
C {lab_pin.sym} 580 1000 0 0 {name=l54 lab=vlob}
C {lab_pin.sym} 620 1030 0 1 {name=l55 lab=dl}
C {lab_pin.sym} 620 1000 0 1 {name=l56 lab=gnd}
T {two diodes up: vlob is tap1 plus a Vbe} 660 990 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 600 1200 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1170 0 1 {name=l57 lab=dl}
C {lab_pin.sym} 580 1200 0 0 {name=l58 lab=dl}
C {lab_pin.sym} 620 1230 0 1 {name=l59 lab=fl}
C {lab_pin.sym} 620 1200 0 1 {name=l60 lab=gnd}
T {second diode} 660 1190 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 1400 0 0 {name=R7 model=rppd spiceprefix=X w=2u l=15u m=1 b=0 body=gnd}
C {lab_pin.sym} 600 1370 0 1 {name=l61 lab=vcc}
C {lab_pin.sym} 600 1430 0 1 {name=l62 lab=vlob}
T {2k feed: the diodes shunt what the quad bases do not take} 660 1390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1600 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=2 m=4}
C {lab_pin.sym} 620 1570 0 1 {name=l63 lab=fl}
C {lab_pin.sym} 580 1600 0 0 {name=l64 lab=nbias}
C {lab_pin.sym} 620 1630 0 1 {name=l65 lab=gnd}
C {lab_pin.sym} 620 1600 0 1 {name=l66 lab=gnd}
T {4 nbias units: follower sink, above the 2k feed current} 660 1590 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l67 lab=c8}
C {lab_pin.sym} 1180 0 0 0 {name=l68 lab=tap2}
C {lab_pin.sym} 1220 30 0 1 {name=l69 lab=fc}
C {lab_pin.sym} 1220 0 0 1 {name=l70 lab=gnd}
T {follower, one Vbe below tap2} 1260 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 170 0 1 {name=l71 lab=vcasb}
C {lab_pin.sym} 1180 200 0 0 {name=l72 lab=vcasb}
C {lab_pin.sym} 1220 230 0 1 {name=l73 lab=dc}
C {lab_pin.sym} 1220 200 0 1 {name=l74 lab=gnd}
T {two diodes up: cascode emitters at tap2} 1260 190 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1200 400 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 370 0 1 {name=l75 lab=dc}
C {lab_pin.sym} 1180 400 0 0 {name=l76 lab=dc}
C {lab_pin.sym} 1220 430 0 1 {name=l77 lab=fc}
C {lab_pin.sym} 1220 400 0 1 {name=l78 lab=gnd}
T {second diode} 1260 390 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R8 model=rppd spiceprefix=X w=2u l=22.7u m=1 b=0 body=gnd}
C {lab_pin.sym} 1200 570 0 1 {name=l79 lab=vcc}
C {lab_pin.sym} 1200 630 0 1 {name=l80 lab=vcasb}
T {3k feed} 1260 590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=M2 model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=2 m=4}
C {lab_pin.sym} 1220 770 0 1 {name=l81 lab=fc}
C {lab_pin.sym} 1180 800 0 0 {name=l82 lab=nbias}
C {lab_pin.sym} 1220 830 0 1 {name=l83 lab=gnd}
C {lab_pin.sym} 1220 800 0 1 {name=l84 lab=gnd}
T {4 nbias units: follower sink} 1260 790 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=C3 model=cap_cmim spiceprefix=X w=52u l=52u m=1}
C {lab_pin.sym} 1200 970 0 1 {name=l85 lab=vlob}
C {lab_pin.sym} 1200 1030 0 1 {name=l86 lab=gnd}
T {4 pF: LO termination return} 1260 990 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=C4 model=cap_cmim spiceprefix=X w=52u l=52u m=1}
C {lab_pin.sym} 1200 1170 0 1 {name=l87 lab=vlob}
C {lab_pin.sym} 1200 1230 0 1 {name=l88 lab=gnd}
T {4 pF: as C3} 1260 1190 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1400 0 0 {name=C5 model=cap_cmim spiceprefix=X w=37u l=37u m=1}
C {lab_pin.sym} 1200 1370 0 1 {name=l89 lab=vcasb}
C {lab_pin.sym} 1200 1430 0 1 {name=l90 lab=gnd}
T {2 pF: cascode base return} 1260 1390 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1600 0 0 {name=C6 model=cap_cmim spiceprefix=X w=20u l=20u m=1}
C {lab_pin.sym} 1200 1570 0 1 {name=l91 lab=tap1}
C {lab_pin.sym} 1200 1630 0 1 {name=l92 lab=gnd}
T {0.6 pF: keeps the 2LO common mode of tin off vlob} 1260 1590 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=C7 model=cap_cmim spiceprefix=X w=20u l=20u m=1}
C {lab_pin.sym} 1200 1770 0 1 {name=l93 lab=tap2}
C {lab_pin.sym} 1200 1830 0 1 {name=l94 lab=gnd}
T {0.6 pF: as C6} 1260 1790 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 -30 0 1 {name=l107 lab=vcc}
C {lab_pin.sym} 2380 0 0 0 {name=l108 lab=vcc}
C {lab_pin.sym} 2420 30 0 1 {name=l109 lab=c5}
C {lab_pin.sym} 2420 0 0 1 {name=l110 lab=gnd}
T {collector diode of Q5: its Vce is 0.22 vcc + 0.39 V, 1.2 V at 3.6 V} 2460 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 2400 200 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 170 0 1 {name=l111 lab=vcc}
C {lab_pin.sym} 2380 200 0 0 {name=l112 lab=vcc}
C {lab_pin.sym} 2420 230 0 1 {name=l113 lab=c8a}
C {lab_pin.sym} 2420 200 0 1 {name=l114 lab=gnd}
T {first collector diode of Q8} 2460 190 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 2400 400 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 370 0 1 {name=l115 lab=c8a}
C {lab_pin.sym} 2380 400 0 0 {name=l116 lab=c8a}
C {lab_pin.sym} 2420 430 0 1 {name=l117 lab=c8}
C {lab_pin.sym} 2420 400 0 1 {name=l118 lab=gnd}
T {second diode: Q8 Vce is 0.36 vcc + 0.32 V less a Vbe, 0.7 to 0.9 V at 3.6 V} 2460 390 0 0 0.25 0.25 {}
