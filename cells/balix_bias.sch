v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -240 0 0 0 {name=p0 lab=vcc}
C {ipin.sym} -240 620 0 0 {name=p1 lab=gnd}
C {opin.sym} 900 250 0 0 {name=p2 lab=nbias}
C {opin.sym} 2390 330 1 0 {name=p3 lab=ntail}
C {opin.sym} 2900 220 0 0 {name=p5 lab=vifcm}
C {opin.sym} 1500 250 0 0 {name=p6 lab=ntaildrv}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 320 0 0 {name=MB1 model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=2 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 320 0 1 {name=MB2 model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=2 m=4}
C {sg13g2_pr/rppd.sym} 560 460 0 0 {name=RB model=rppd spiceprefix=X w=1u l=9.3u m=1 b=0 body=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 100 0 0 {name=MB3 model=sg13_hv_pmos spiceprefix=X w=10u l=2u ng=2 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 100 0 1 {name=MB4 model=sg13_hv_pmos spiceprefix=X w=10u l=2u ng=2 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 100 0 0 {name=MS1 model=sg13_hv_pmos spiceprefix=X w=1u l=20u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 320 0 0 {name=MS2 model=sg13_hv_nmos spiceprefix=X w=4u l=1u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 320 0 0 {name=MS3 model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 100 0 0 {name=M5R model=sg13_hv_nmos spiceprefix=X w=200u l=1u ng=8 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 320 0 0 {name=M7R model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=2 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 320 0 0 {name=M1R model=sg13_hv_nmos spiceprefix=X w=68u l=15.6u ng=2 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 320 0 0 {name=M3R model=sg13_hv_nmos spiceprefix=X w=48u l=11u ng=2 m=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 100 0 0 {name=MQ model=sg13_hv_pmos spiceprefix=X w=4u l=4u ng=1 m=54}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 100 0 1 {name=MQ0 model=sg13_hv_pmos spiceprefix=X w=4u l=4u ng=1 m=4}
C {sg13g2_pr/cap_cmim.sym} 2280 460 0 0 {name=C1 model=cap_cmim spiceprefix=X w=80u l=80u m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 320 0 0 {name=MF model=sg13_hv_pmos spiceprefix=X w=200u l=1u ng=8 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 100 0 0 {name=MFU model=sg13_hv_pmos spiceprefix=X w=10u l=2u ng=2 m=2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 100 0 0 {name=MD1 model=sg13_hv_pmos spiceprefix=X w=4u l=4u ng=1 m=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 320 0 0 {name=MD2 model=sg13_hv_nmos spiceprefix=X w=1u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 100 0 0 {name=MD3 model=sg13_hv_pmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2820 100 0 0 {name=MD4 model=sg13_hv_pmos spiceprefix=X w=4u l=1u ng=1 m=1}
N -240 0 0 0 {}
N 0 0 560 0 {}
N 560 0 840 0 {}
N 840 0 1140 0 {}
N 1140 0 1440 0 {}
N 1440 0 1720 0 {}
N 1720 0 2000 0 {}
N 2000 0 2280 0 {}
N 2280 0 2560 0 {}
N 2560 0 2840 0 {}
N -240 620 0 620 {}
N 0 620 240 620 {}
N 240 620 560 620 {}
N 560 620 840 620 {}
N 840 620 1140 620 {}
N 1140 620 1440 620 {}
N 1440 620 1720 620 {}
N 1720 620 2000 620 {}
N 2000 620 2280 620 {}
N 2280 620 2560 620 {}
N 2560 620 2840 620 {}
N 0 70 0 100 {}
N 0 0 0 70 {}
N 840 70 840 100 {}
N 840 0 840 70 {}
N 560 70 560 100 {}
N 560 0 560 70 {}
N 1720 70 1720 100 {}
N 1720 0 1720 70 {}
N 1440 70 1440 100 {}
N 1440 0 1440 70 {}
N 2560 70 2560 100 {}
N 2560 0 2560 70 {}
N 2000 70 2000 100 {}
N 2000 0 2000 70 {}
N 2280 70 2280 100 {}
N 2280 0 2280 70 {}
N 2840 70 2840 100 {}
N 2840 0 2840 70 {}
N 0 320 0 350 {}
N 0 350 0 620 {}
N 240 320 240 350 {}
N 240 350 240 620 {}
N 840 320 840 350 {}
N 840 350 840 620 {}
N 1140 320 1140 350 {}
N 1140 350 1140 620 {}
N 1720 320 1720 350 {}
N 1720 350 1720 620 {}
N 1440 320 1440 350 {}
N 1440 350 1440 620 {}
N 2000 320 2000 350 {}
N 2000 350 2000 620 {}
N -80 100 -40 100 {}
N 0 130 0 270 {}
N 0 270 0 290 {}
N -80 320 -40 320 {}
N 0 270 180 270 {}
N 180 270 180 320 {}
N 180 320 200 320 {}
N 240 240 240 290 {}
N 240 240 560 240 {}
N 600 100 620 100 {}
N 620 100 800 100 {}
N 620 100 620 220 {}
N 560 220 620 220 {}
N 560 130 560 220 {}
N 560 220 560 240 {}
N 560 240 560 290 {}
N 600 320 780 320 {}
N 780 320 800 320 {}
N 780 220 780 320 {}
N 780 220 840 220 {}
N 840 130 840 220 {}
N 840 220 840 250 {}
N 840 250 840 290 {}
N 840 250 900 250 {}
N 560 350 560 430 {}
N 560 490 560 620 {}
N 470 320 560 320 {}
N 1140 0 1140 70 {}
N 1140 100 1230 100 {}
N 1060 100 1100 100 {}
N 1140 130 1140 250 {}
N 1140 250 1140 290 {}
N 1060 320 1100 320 {}
N 1140 250 1380 250 {}
N 1380 250 1380 320 {}
N 1380 320 1400 320 {}
N 1440 130 1440 250 {}
N 1440 250 1440 290 {}
N 1440 250 1500 250 {}
N 1480 100 1660 100 {}
N 1660 100 1680 100 {}
N 1660 100 1660 220 {}
N 1660 220 1720 220 {}
N 1720 130 1720 220 {}
N 1720 220 1720 250 {}
N 1720 250 1720 290 {}
N 1640 320 1680 320 {}
N 1720 250 1940 250 {}
N 1940 100 1940 250 {}
N 1940 100 1960 100 {}
N 2000 130 2000 250 {}
N 2000 250 2000 290 {}
N 1920 320 1960 320 {}
N 2000 250 2220 250 {}
N 2220 100 2220 250 {}
N 2220 100 2240 100 {}
N 2280 130 2280 250 {}
N 2280 250 2280 430 {}
N 2280 490 2280 620 {}
N 2280 250 2390 250 {}
N 2390 250 2500 250 {}
N 2500 250 2500 320 {}
N 2500 320 2520 320 {}
N 2390 250 2390 330 {}
N 2480 100 2520 100 {}
N 2560 130 2560 220 {}
N 2560 220 2560 290 {}
N 2560 290 2560 320 {}
N 2560 350 2560 620 {}
N 2840 130 2840 220 {}
N 2560 220 2840 220 {}
N 2840 220 2900 220 {}
N 2760 100 2800 100 {}
C {gnd.sym} -80 100 0 0 {name=g1 lab=gnd global=false}
C {lab_pin.sym} -80 320 0 0 {name=l2 lab=nbias}
C {lab_wire.sym} 60 270 0 0 {name=l3 lab=sx}
C {lab_wire.sym} 320 240 0 0 {name=l4 lab=pg}
C {lab_wire.sym} 560 420 0 0 {name=l5 lab=nrs}
C {gnd.sym} 470 320 0 0 {name=g6 lab=gnd global=false}
C {gnd.sym} 1230 100 0 0 {name=g7 lab=gnd global=false}
C {lab_pin.sym} 1060 100 0 0 {name=l8 lab=vifcm}
C {lab_pin.sym} 1060 320 0 0 {name=l9 lab=nbias}
C {lab_wire.sym} 1200 250 0 0 {name=l10 lab=g3r}
C {lab_pin.sym} 1640 320 0 0 {name=l11 lab=vifcm}
C {lab_wire.sym} 1780 250 0 0 {name=l12 lab=d1r}
C {lab_pin.sym} 1920 320 0 0 {name=l13 lab=nbias}
C {lab_wire.sym} 2060 250 0 0 {name=l14 lab=det}
C {lab_pin.sym} 2480 100 0 0 {name=l15 lab=pg}
C {lab_pin.sym} 2760 100 0 0 {name=l16 lab=det}
T {Bias: nbias reference with its start-up, and the TCA replica loop that sets vifcm} -240 -160 0 0 0.35 0.35 {}
T {weak pull-up,
few uA} 10 138 0 0 0.25 0.25 {}
T {holds sx at gnd
once nbias is up} 10 358 0 0 0.25 0.25 {}
T {kicks the mirror only
while sx is high} 250 358 0 0 0.25 0.25 {}
T {mirror diode} 550 138 0 1 0.25 0.25 {}
T {1:1 mirror} 850 138 0 0 0.25 0.25 {}
T {K = 4 units
of the diode} 550 358 0 1 0.25 0.25 {}
T {nbias unit,
100 uA at tt} 850 358 0 0 0.25 0.25 {}
T {2.45 kohm sets
100 uA with K = 4} 540 440 0 1 0.25 0.25 {}
T {unit of M5,
same VB} 1150 138 0 0 0.25 0.25 {}
T {nbias unit,
M5 unit current} 1150 358 0 0 0.25 0.25 {}
T {4 units: 4 I(M1R)/N
into M3R} 1430 138 0 1 0.25 0.25 {}
T {4 units of M3
against MQ0} 1450 358 0 0 0.25 0.25 {}
T {N = 54 units:
A0 = VB/(sqrt(N)-1)} 1730 138 0 0 0.25 0.25 {}
T {unit of M1, source
grounded as in the TCA} 1730 358 0 0 0.25 0.25 {}
T {8 units: I(M1R)/7
against MD2} 2010 138 0 0 0.25 0.25 {}
T {10 uA: det low
while the replica
is off} 2010 358 0 0 0.25 0.25 {}
T {loop kick, off
once det is high} 2290 138 0 0 0.25 0.25 {}
T {10 pF: dominant pole
of the replica loop} 2300 510 0 0 0.25 0.25 {}
T {2 mirror units:
follower current} 2570 138 0 0 0.25 0.25 {}
T {follower, drives vifcm
and the IF bias network} 2570 358 0 0 0.25 0.25 {}
T {lifts vifcm out of
the zero state, off
once det is high} 2850 138 0 0 0.25 0.25 {}
