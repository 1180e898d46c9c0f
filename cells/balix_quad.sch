v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 1960 -480 0 1 {name=pvcc lab=vcc}
C {iopin.sym} 1960 520 0 1 {name=pgnd lab=gnd}
C {ipin.sym} 1960 300 0 1 {name=pnbias lab=nbias}
C {ipin.sym} -1560 100 0 0 {name=plop lab=lop}
C {ipin.sym} -1560 -200 0 0 {name=plon lab=lon}
C {ipin.sym} -330 600 3 0 {name=pqep lab=qep}
C {ipin.sym} 330 600 3 0 {name=pqen lab=qen}
C {opin.sym} -330 -640 3 0 {name=ptinp lab=tinp}
C {opin.sym} 330 -640 3 0 {name=ptinn lab=tinn}
C {sg13g2_pr/npn13G2.sym} -460 0 0 0 {name=Q1[23:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -200 0 0 1 {name=Q2[23:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q3[23:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 460 0 0 1 {name=Q4[23:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -310 300 0 1 {name=QC1[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 310 300 0 0 {name=QC2[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/cap_cmim.sym} -1380 100 3 0 {name=C1 model=cap_cmim spiceprefix=X w=52u l=52u m=1}
C {sg13g2_pr/cap_cmim.sym} -1380 -200 3 0 {name=C2 model=cap_cmim spiceprefix=X w=52u l=52u m=1}
C {sg13g2_pr/rsil.sym} -1200 170 0 0 {name=R1 model=rsil spiceprefix=X w=2u l=18.4u m=1 b=0 body=gnd}
C {sg13g2_pr/rsil.sym} -1200 -270 2 0 {name=R2 model=rsil spiceprefix=X w=2u l=18.4u m=1 b=0 body=gnd}
C {sg13g2_pr/rsil.sym} -1060 100 3 0 {name=R9 model=rsil spiceprefix=X w=2u l=35.9u m=1 b=0 body=gnd}
C {sg13g2_pr/rsil.sym} -1060 -200 3 0 {name=R10 model=rsil spiceprefix=X w=2u l=35.9u m=1 b=0 body=gnd}
C {sg13g2_pr/rsil.sym} -900 170 0 0 {name=R11 model=rsil spiceprefix=X w=2u l=19.3u m=1 b=0 body=gnd}
C {sg13g2_pr/rsil.sym} -900 -270 2 0 {name=R12 model=rsil spiceprefix=X w=2u l=19.3u m=1 b=0 body=gnd}
C {sg13g2_pr/rhigh.sym} 840 0 0 0 {name=R3 model=rhigh spiceprefix=X w=1u l=23.6u m=1 b=0 body=gnd}
C {sg13g2_pr/rhigh.sym} 740 0 0 0 {name=R4 model=rhigh spiceprefix=X w=1u l=23.6u m=1 b=0 body=gnd}
C {sg13g2_pr/rhigh.sym} 790 140 0 0 {name=R5 model=rhigh spiceprefix=X w=1u l=7.3u m=1 b=0 body=gnd}
C {sg13g2_pr/rhigh.sym} 790 300 0 0 {name=R6 model=rhigh spiceprefix=X w=1u l=34.6u m=1 b=0 body=gnd}
C {sg13g2_pr/npn13G2.sym} 1000 -160 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1200 -160 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1200 -20 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1220 -360 0 0 {name=R7 model=rppd spiceprefix=X w=2u l=15u m=1 b=0 body=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=2 m=4}
C {sg13g2_pr/npn13G2.sym} 1540 -100 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1740 -160 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1740 -20 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1760 -360 0 0 {name=R8 model=rppd spiceprefix=X w=2u l=22.7u m=1 b=0 body=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 200 0 0 {name=M2 model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=2 m=4}
C {sg13g2_pr/cap_cmim.sym} 1320 -365 2 0 {name=C3[2:0] model=cap_cmim spiceprefix=X w=75u l=75u m=1}
C {sg13g2_pr/cap_cmim.sym} 1400 -365 2 0 {name=C4[2:0] model=cap_cmim spiceprefix=X w=75u l=75u m=1}
C {sg13g2_pr/cap_cmim.sym} 1880 -365 2 0 {name=C5 model=cap_cmim spiceprefix=X w=52u l=52u m=1}
C {sg13g2_pr/cap_cmim.sym} 660 120 0 0 {name=C6 model=cap_cmim spiceprefix=X w=20u l=20u m=1}
C {sg13g2_pr/cap_cmim.sym} 660 280 0 0 {name=C7 model=cap_cmim spiceprefix=X w=20u l=20u m=1}
C {sg13g2_pr/npn13G2.sym} 1000 -330 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1540 -360 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1540 -240 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rhigh.sym} 900 -370 0 0 {name=R13 model=rhigh spiceprefix=X w=1u l=8.1u m=1 b=0 body=gnd}
C {sg13g2_pr/rhigh.sym} 900 -270 0 0 {name=R14 model=rhigh spiceprefix=X w=1u l=20.2u m=1 b=0 body=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 -150 0 0 {name=Mb5 model=sg13_hv_nmos spiceprefix=X w=5u l=2u ng=1 m=1}
C {gnd.sym} 880 -120 0 0 {name=l105 lab=gnd global=false}
C {lab_pin.sym} 840 -150 0 0 {name=l106 lab=nbias}
C {lab_wire.sym} 940 -330 0 0 {name=l107 lab=b11}
N 900 -400 900 -480 {}
N 900 -480 1020 -480 {}
N 900 -340 900 -330 {}
N 900 -330 900 -300 {}
N 900 -330 980 -330 {}
N 900 -240 1020 -240 {}
N 880 -180 880 -240 {}
N 880 -240 900 -240 {}
N 880 -150 880 -120 {}
N 1320 -395 1320 -480 {}
N 1320 -335 1320 -250 {}
N 1400 -395 1400 -480 {}
N 1400 -335 1400 -250 {}
N 1880 -395 1880 -480 {}
N 1880 -335 1880 -250 {}
N -440 0 -410 0 {}
C {gnd.sym} -410 0 0 0 {name=l58 lab=gnd global=false}
N -220 0 -250 0 {}
C {gnd.sym} -250 0 0 0 {name=l60 lab=gnd global=false}
N 220 0 250 0 {}
C {gnd.sym} 250 0 0 0 {name=l62 lab=gnd global=false}
N 440 0 410 0 {}
C {gnd.sym} 410 0 0 0 {name=l64 lab=gnd global=false}
N -330 300 -360 300 {}
C {gnd.sym} -360 300 0 0 {name=l66 lab=gnd global=false}
N 330 300 360 300 {}
C {gnd.sym} 360 300 0 0 {name=l68 lab=gnd global=false}
N 1020 -160 1050 -160 {}
C {gnd.sym} 1050 -160 0 0 {name=l70 lab=gnd global=false}
N 1220 -160 1250 -160 {}
C {gnd.sym} 1250 -160 0 0 {name=l72 lab=gnd global=false}
N 1220 -20 1250 -20 {}
C {gnd.sym} 1250 -20 0 0 {name=l74 lab=gnd global=false}
N 1020 -330 1050 -330 {}
C {gnd.sym} 1050 -330 0 0 {name=l76 lab=gnd global=false}
N 1560 -360 1590 -360 {}
C {gnd.sym} 1590 -360 0 0 {name=l78 lab=gnd global=false}
N 1560 -240 1590 -240 {}
C {gnd.sym} 1590 -240 0 0 {name=l80 lab=gnd global=false}
N 1560 -100 1590 -100 {}
C {gnd.sym} 1590 -100 0 0 {name=l82 lab=gnd global=false}
N 1760 -160 1790 -160 {}
C {gnd.sym} 1790 -160 0 0 {name=l84 lab=gnd global=false}
N 1760 -20 1790 -20 {}
C {gnd.sym} 1790 -20 0 0 {name=l86 lab=gnd global=false}
C {vdd.sym} 660 150 2 0 {name=l90 lab=vcc global=false}
C {vdd.sym} 660 310 2 0 {name=l91 lab=vcc global=false}
N 1020 200 1020 230 {}
C {gnd.sym} 1020 230 0 0 {name=l99 lab=gnd global=false}
N 1560 200 1560 230 {}
C {gnd.sym} 1560 230 0 0 {name=l101 lab=gnd global=false}
C {gnd.sym} 790 330 0 0 {name=l102 lab=gnd global=false}
N 1960 520 1900 520 {}
C {gnd.sym} 1900 520 0 0 {name=l104 lab=gnd global=false}
N -520 -120 -440 -120 {}
N -440 -120 -330 -120 {}
N -330 -120 220 -120 {}
N 220 -120 840 -120 {}
N 840 -120 840 -30 {}
N -440 -30 -440 -120 {}
N 220 -30 220 -120 {}
N -220 -30 -220 -80 {}
N -220 -80 330 -80 {}
N 330 -80 440 -80 {}
N 440 -80 560 -80 {}
N 560 -80 740 -80 {}
N 740 -80 740 -30 {}
N 440 -30 440 -80 {}
N -330 -120 -330 -640 {}
N 330 -80 330 -640 {}
N -440 30 -440 80 {}
N -440 80 -400 80 {}
N -400 80 -330 80 {}
N -330 80 -220 80 {}
N -220 80 -220 30 {}
N 220 30 220 80 {}
N 220 80 330 80 {}
N 330 80 400 80 {}
N 400 80 440 80 {}
N 440 80 440 30 {}
N -330 80 -330 270 {}
N 330 80 330 270 {}
N -330 330 -330 600 {}
N 330 330 330 600 {}
N -290 300 0 300 {}
N 0 300 290 300 {}
N -1560 100 -1410 100 {}
N -1350 100 -1200 100 {}
N -1200 100 -1090 100 {}
N -1200 100 -1200 140 {}
N -1030 100 -900 100 {}
N -900 100 -780 100 {}
N -780 100 -560 100 {}
N -560 100 -560 0 {}
N -560 0 -480 0 {}
N -900 100 -900 140 {}
N -560 100 -560 220 {}
N -560 220 560 220 {}
N 560 220 560 0 {}
N 560 0 480 0 {}
N -1560 -200 -1410 -200 {}
N -1350 -200 -1200 -200 {}
N -1200 -200 -1090 -200 {}
N -1200 -200 -1200 -240 {}
N -1030 -200 -900 -200 {}
N -900 -200 -780 -200 {}
N -780 -200 -620 -200 {}
N -620 -200 -620 -60 {}
N -620 -60 0 -60 {}
N 0 -60 0 0 {}
N -180 0 0 0 {}
N 0 0 180 0 {}
N -900 -200 -900 -240 {}
N -1200 200 -1200 260 {}
N -1200 260 -900 260 {}
N -900 260 -900 200 {}
N -1200 260 -1480 260 {}
N -1480 260 -1480 -420 {}
N -1480 -420 -1200 -420 {}
N -1200 -420 -900 -420 {}
N -900 -420 1100 -420 {}
N 1100 -420 1100 -250 {}
N 1100 -250 1220 -250 {}
N -1200 -300 -1200 -420 {}
N -900 -300 -900 -420 {}
N 1220 -330 1220 -250 {}
N 1220 -250 1220 -190 {}
N 1220 -250 1320 -250 {}
N 1320 -250 1400 -250 {}
N 1180 -160 1180 -190 {}
N 1180 -190 1220 -190 {}
N 1180 -20 1180 -50 {}
N 1180 -50 1220 -50 {}
N 1220 -130 1220 -50 {}
N 740 30 740 60 {}
N 740 60 790 60 {}
N 790 60 840 60 {}
N 840 60 840 30 {}
N 740 60 660 60 {}
N 660 60 660 90 {}
N 790 60 790 110 {}
N 840 60 940 60 {}
N 940 60 940 -160 {}
N 940 -160 980 -160 {}
N 790 170 790 240 {}
N 790 240 790 270 {}
N 790 240 660 240 {}
N 660 240 660 250 {}
N 790 240 880 240 {}
N 880 240 880 380 {}
N 880 380 1440 380 {}
N 1440 380 1440 -100 {}
N 1440 -100 1520 -100 {}
N 1960 -480 1880 -480 {}
N 1880 -480 1760 -480 {}
N 1760 -480 1560 -480 {}
N 1560 -480 1400 -480 {}
N 1400 -480 1320 -480 {}
N 1320 -480 1220 -480 {}
N 1220 -480 1020 -480 {}
N 1020 -360 1020 -480 {}
N 1020 -300 1020 -240 {}
N 1020 -240 1020 -190 {}
N 1020 -130 1020 60 {}
N 1020 60 1020 170 {}
N 1220 10 1220 60 {}
N 1220 60 1020 60 {}
N 1220 -390 1220 -480 {}
N 1560 -390 1560 -480 {}
N 1520 -360 1520 -390 {}
N 1520 -390 1560 -390 {}
N 1560 -330 1560 -270 {}
N 1520 -240 1520 -270 {}
N 1520 -270 1560 -270 {}
N 1560 -210 1560 -130 {}
N 1560 -70 1560 60 {}
N 1560 60 1560 170 {}
N 1760 10 1760 60 {}
N 1760 60 1560 60 {}
N 1720 -160 1720 -190 {}
N 1720 -190 1760 -190 {}
N 1720 -20 1720 -50 {}
N 1720 -50 1760 -50 {}
N 1760 -130 1760 -50 {}
N 1760 -390 1760 -480 {}
N 1760 -330 1760 -250 {}
N 1760 -250 1760 -190 {}
N 1760 -250 1820 -250 {}
N 1820 -250 1880 -250 {}
N 1820 -250 1820 440 {}
N 1820 440 0 440 {}
N 0 440 0 300 {}
N 1960 300 1500 300 {}
N 1500 300 1500 200 {}
N 1500 200 1520 200 {}
N 1500 300 960 300 {}
N 960 300 960 200 {}
N 960 200 980 200 {}
T {Q1-Q4: 24 separate Nx=1 units a device,
so the area draw averages as 1/sqrt(N)} -640 -330 0 0 0.25 0.25 {}
T {QC1, QC2: 2 units a side (1.7 mA a unit at tt)
keep the TCA drains off ep and en; each unit's
area-drawn collector capacitance adds LO} -560 360 0 0 0.25 0.25 {}
T {C1, C2: 4 pF,
16 ohm at 2.42 GHz} -1460 -60 0 0 0.25 0.25 {}
T {R9, R10: 130 ohm
series arm} -1130 -10 0 0 0.25 0.25 {}
T {R1, R2: 67 ohm, with R9
and R11 the LO sees 50 ohm} -1290 320 0 0 0.25 0.25 {}
T {R11, R12: 70 ohm shunt arm:
0.35 of the LO on the bases,
base bias from vlob} -990 320 0 0 0.25 0.25 {}
T {R3, R4: 35k
collector common
mode sense} 600 -20 0 0 0.25 0.25 {}
T {R5: 11k, tap1 at 0.78
of tin: quad emitters} 850 95 0 0 0.25 0.25 {}
T {R6: 52k, tap2 at 0.645
of tin: TCA drains} 700 345 0 0 0.25 0.25 {}
T {C6, C7:
0.6 pF to vcc,
2LO off the taps} 540 160 0 0 0.25 0.25 {}
T {Q5: follower,
one Vbe
under tap1} 870 -230 0 0 0.25 0.25 {}
T {Q11, R13, R14: 1.4 Vbe drop,
Q5 Vce 0.6 to 0.8 V, Q11 1.4 Vbe} 620 -460 0 0 0.25 0.25 {}
T {Mb5: half an nbias unit
keeps the drop with Q5 off} 620 -200 0 0 0.25 0.25 {}
T {Q6, Q7: vlob is
tap1 plus a Vbe} 1230 -110 0 0 0.25 0.25 {}
T {R7: 2k feed} 1240 -400 0 0 0.25 0.25 {}
T {M1: 4 nbias units,
follower sink} 1050 240 0 0 0.25 0.25 {}
T {C3, C4: 3 x 8.3 pF each
to vcc (the largest MIM the
kit allows), LO return;
vlob rises with the supply} 1290 -230 0 0 0.25 0.25 {}
T {Q8: follower,
one Vbe
under tap2} 1400 -60 0 0 0.25 0.25 {}
T {Q12, Q13: collector
diodes, Q8 Vce 0.7
to 0.9 V at 3.6 V} 1370 -420 0 0 0.25 0.25 {}
T {Q9, Q10: cascode
emitters at tap2} 1600 80 0 0 0.25 0.25 {}
T {R8: 3k feed} 1780 -400 0 0 0.25 0.25 {}
T {M2: as M1} 1590 240 0 0 0.25 0.25 {}
T {C5: 4 pF to vcc,
cascode base
return} 1890 -330 0 0 0.25 0.25 {}
T {Switching quad, npn cascode, LO attenuator, and the vlob and cascode base levels made from the quad collector level} -1560 -720 0 0 0.35 0.35 {}
C {lab_wire.sym} -1290 100 0 0 {name=l282 lab=ltp}
C {lab_wire.sym} -1290 -200 0 0 {name=l283 lab=ltn}
C {lab_wire.sym} -700 100 0 0 {name=l284 lab=basep}
C {lab_wire.sym} -700 -200 0 0 {name=l285 lab=basen}
C {lab_wire.sym} -280 80 0 0 {name=l286 lab=ep}
C {lab_wire.sym} 280 80 0 1 {name=l287 lab=en}
C {lab_wire.sym} -100 300 0 0 {name=l288 lab=vcasb}
C {lab_wire.sym} -1350 260 0 0 {name=l289 lab=vlob}
C {lab_wire.sym} 700 60 0 0 {name=l290 lab=tap1}
C {lab_wire.sym} 720 240 0 0 {name=l291 lab=tap2}
C {lab_wire.sym} 1020 -250 0 0 {name=l292 lab=c5}
C {lab_wire.sym} 1120 60 0 0 {name=l293 lab=fl}
C {lab_wire.sym} 1220 -90 0 0 {name=l294 lab=dl}
C {lab_wire.sym} 1560 -175 0 0 {name=l295 lab=c8}
C {lab_wire.sym} 1560 -300 0 0 {name=l296 lab=c8a}
C {lab_wire.sym} 1660 60 0 0 {name=l297 lab=fc}
C {lab_wire.sym} 1760 -90 0 0 {name=l298 lab=dc}
