v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -760 0 1 {name=p0 lab=vcc}
C {iopin.sym} -1200 620 0 1 {name=p1 lab=gnd}
C {ipin.sym} -1100 -480 0 0 {name=p2 lab=tinp}
C {ipin.sym} 1100 -480 0 1 {name=p3 lab=tinn}
C {ipin.sym} -1100 320 0 0 {name=p4 lab=nbias}
C {opin.sym} -140 -560 0 0 {name=p5 lab=outp}
C {opin.sym} 140 -560 0 1 {name=p6 lab=outn}
C {ipin.sym} -690 -640 0 0 {name=p7 lab=fbp}
C {ipin.sym} 690 -640 0 1 {name=p8 lab=fbn}
C {opin.sym} 0 400 1 0 {name=p10 lab=nref}
C {sg13g2_pr/npn13G2.sym} -360 -320 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=1"}
C {sg13g2_pr/npn13G2.sym} 360 -320 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=4 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=1"}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -170 0 0 {name=Mt model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=2 m=75}
C {sg13g2_pr/rsil.sym} -340 -700 0 1 {name=R1 model=rsil spiceprefix=X w=2u l=96u m=1 b=0 body=gnd}
C {sg13g2_pr/rsil.sym} 340 -700 0 0 {name=R2 model=rsil spiceprefix=X w=2u l=96u m=1 b=0 body=gnd}
C {sg13g2_pr/rsil.sym} -580 -460 0 1 {name=R3 model=rsil spiceprefix=X w=0.5u l=56.2u m=1 b=0 body=gnd}
C {sg13g2_pr/rsil.sym} 580 -460 0 0 {name=R4 model=rsil spiceprefix=X w=0.5u l=56.2u m=1 b=0 body=gnd}
C {sg13g2_pr/cap_cmim.sym} -820 -380 0 0 {name=C7 model=cap_cmim spiceprefix=X w=45u l=45u m=1}
C {sg13g2_pr/cap_cmim.sym} 820 -380 0 1 {name=C8 model=cap_cmim spiceprefix=X w=45u l=45u m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -840 -600 0 0 {name=Mp model=sg13_hv_pmos spiceprefix=X w=10u l=0.5u ng=2 m=120}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -600 0 1 {name=Mn model=sg13_hv_pmos spiceprefix=X w=10u l=0.5u ng=2 m=120}
C {sg13g2_pr/cap_cpara.sym} -260 -530 0 0 {name=C3 model=cparasitic spiceprefix=X C=20f}
C {sg13g2_pr/cap_cpara.sym} 260 -530 0 1 {name=C4 model=cparasitic spiceprefix=X C=20f}
C {sg13g2_pr/cap_cpara.sym} 140 -210 0 0 {name=C5 model=cparasitic spiceprefix=X C=20f}
C {sg13g2_pr/sg13_hv_nmos.sym} -1020 320 0 0 {name=Mn0 model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=2 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -980 100 0 1 {name=Mi0 model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=4 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -720 100 0 0 {name=Mi model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=4 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -680 320 0 1 {name=Mc model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=2 m=1}
C {sg13g2_pr/npn13G2.sym} -680 480 0 1 {name=Qr model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=1"}
C {sg13g2_pr/rsil.sym} -400 540 0 1 {name=Rr model=rsil spiceprefix=X w=0.5u l=303u m=1 b=0 body=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 320 0 0 {name=Mf model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=2 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -380 100 0 1 {name=Mr model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=4 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 100 0 0 {name=Mm model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=4 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 320 0 1 {name=Md model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=2 m=2}
C {sg13g2_pr/rppd.sym} 200 160 0 0 {name=Rsa model=rppd spiceprefix=X w=1u l=77u m=1 b=0 body=gnd}
C {sg13g2_pr/rppd.sym} 200 500 2 1 {name=Rsb model=rppd spiceprefix=X w=1u l=77u m=1 b=0 body=gnd}
C {sg13g2_pr/rsil.sym} 1380 110 0 0 {name=Rv model=rsil spiceprefix=X w=0.5u l=190u m=1 b=0 body=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 320 0 1 {name=Mv model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=2 m=2}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 320 0 0 {name=Ma model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 320 0 1 {name=Mb model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 100 0 1 {name=Mla model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 100 0 0 {name=Mlb model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 590 520 0 0 {name=Ms model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {sg13g2_pr/cap_cmim.sym} 1100 250 0 0 {name=Cc model=cap_cmim spiceprefix=X w=36u l=36u m=1}
C {gnd.sym} 1100 280 0 0 {name=l90 lab=gnd global=false}
C {sg13g2_pr/npn13G2.sym} -100 -400 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=1"}
C {sg13g2_pr/npn13G2.sym} 100 -400 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=2 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=1"}
C {sg13g2_pr/rppd.sym} -180 -430 0 1 {name=R5 model=rppd spiceprefix=X w=1u l=32u m=1 b=0 body=gnd}
C {sg13g2_pr/rppd.sym} 180 -430 0 0 {name=R6 model=rppd spiceprefix=X w=1u l=32u m=1 b=0 body=gnd}
C {sg13g2_pr/rhigh.sym} -180 -330 0 1 {name=R7 model=rhigh spiceprefix=X w=1u l=7u m=1 b=0 body=gnd}
C {sg13g2_pr/rhigh.sym} 180 -330 0 0 {name=R8 model=rhigh spiceprefix=X w=1u l=7u m=1 b=0 body=gnd}
C {sg13g2_pr/cap_cmim.sym} -280 -430 0 0 {name=C9 model=cap_cmim spiceprefix=X w=3.7u l=3.7u m=1}
C {sg13g2_pr/cap_cmim.sym} 280 -430 0 1 {name=C10 model=cap_cmim spiceprefix=X w=3.7u l=3.7u m=1}
N -1200 -760 -820 -760 {}
N -820 -760 -340 -760 {}
N -340 -760 340 -760 {}
N 340 -760 820 -760 {}
N -820 -760 -820 -630 {}
N -820 -630 -820 -600 {}
N -820 -570 -820 -480 {}
N -820 -480 -820 -410 {}
N -1100 -480 -820 -480 {}
N -900 -600 -860 -600 {}
N -820 -350 -820 -320 {}
N -820 -320 -580 -320 {}
N -580 -320 -380 -320 {}
N -580 -430 -580 -320 {}
N -690 -640 -580 -640 {}
N -580 -640 -580 -490 {}
N -340 -760 -340 -730 {}
N -340 -670 -340 -560 {}
N -340 -560 -340 -470 {}
N -340 -470 -340 -350 {}
N -340 -560 -260 -560 {}
N -260 -560 -140 -560 {}
N -340 -320 -260 -320 {}
N -340 -290 -340 -240 {}
N -340 -240 -180 -240 {}
N -180 -240 -80 -240 {}
N -80 -240 0 -240 {}
N 820 -760 820 -630 {}
N 820 -630 820 -600 {}
N 820 -570 820 -480 {}
N 820 -480 820 -410 {}
N 820 -480 1100 -480 {}
N 860 -600 900 -600 {}
N 820 -350 820 -320 {}
N 580 -320 820 -320 {}
N 380 -320 580 -320 {}
N 580 -430 580 -320 {}
N 580 -640 690 -640 {}
N 580 -640 580 -490 {}
N 340 -760 340 -730 {}
N 340 -670 340 -560 {}
N 340 -560 340 -470 {}
N 340 -470 340 -350 {}
N 140 -560 260 -560 {}
N 260 -560 340 -560 {}
N 260 -320 340 -320 {}
N 340 -290 340 -240 {}
N 0 -240 80 -240 {}
N 80 -240 140 -240 {}
N 140 -240 180 -240 {}
N 180 -240 340 -240 {}
N 0 -240 0 -200 {}
N 0 -170 0 -140 {}
N 0 -140 0 -110 {}
N -80 -170 -40 -170 {}
N -1200 -760 -1200 0 {}
N -1200 0 -1000 0 {}
N -1000 0 -700 0 {}
N -700 0 -400 0 {}
N -400 0 -100 0 {}
N -100 0 460 0 {}
N 460 0 760 0 {}
N 760 0 960 0 {}
N 960 0 1380 0 {}
N -1200 620 -1000 620 {}
N -1000 620 -700 620 {}
N -700 620 -400 620 {}
N -400 620 -100 620 {}
N -100 620 610 620 {}
N 610 620 1380 620 {}
N -1000 70 -1000 100 {}
N -1000 0 -1000 70 {}
N -700 70 -700 100 {}
N -700 0 -700 70 {}
N -400 70 -400 100 {}
N -400 0 -400 70 {}
N -100 70 -100 100 {}
N -100 0 -100 70 {}
N 460 70 460 100 {}
N 460 0 460 70 {}
N 760 70 760 100 {}
N 760 0 760 70 {}
N -1000 320 -1000 350 {}
N -1000 350 -1000 620 {}
N -100 320 -100 350 {}
N -100 350 -100 620 {}
N 1380 320 1380 350 {}
N 1380 350 1380 620 {}
N 610 520 610 550 {}
N 610 550 610 620 {}
N -960 100 -940 100 {}
N -940 100 -740 100 {}
N -940 100 -940 220 {}
N -1000 220 -940 220 {}
N -360 100 -340 100 {}
N -340 100 -140 100 {}
N -340 100 -340 220 {}
N -400 220 -340 220 {}
N 500 100 520 100 {}
N 520 100 720 100 {}
N 520 100 520 220 {}
N 460 220 520 220 {}
N -1000 130 -1000 220 {}
N -1000 220 -1000 290 {}
N -700 130 -700 220 {}
N -700 220 -700 290 {}
N -400 130 -400 220 {}
N -400 220 -400 290 {}
N -100 130 -100 220 {}
N -100 220 -100 290 {}
N -660 320 -640 320 {}
N -640 320 -440 320 {}
N -640 220 -640 320 {}
N -700 220 -640 220 {}
N -700 350 -700 450 {}
N -790 320 -700 320 {}
N -400 320 -310 320 {}
N -700 510 -700 620 {}
N -780 480 -700 480 {}
N -400 350 -400 480 {}
N -400 480 -400 510 {}
N -660 480 -400 480 {}
N -400 570 -400 620 {}
N -60 320 -40 320 {}
N -40 320 0 320 {}
N 0 320 0 400 {}
N -40 220 -40 320 {}
N -100 220 -40 220 {}
N -1100 320 -1040 320 {}
N 200 60 200 130 {}
N 200 190 200 320 {}
N 200 320 200 470 {}
N 200 530 200 570 {}
N 200 320 420 320 {}
N 460 130 460 220 {}
N 460 220 460 290 {}
N 760 130 760 220 {}
N 760 220 760 290 {}
N 760 220 1100 220 {}
N 460 350 460 440 {}
N 460 440 610 440 {}
N 610 440 760 440 {}
N 760 350 760 440 {}
N 610 440 610 490 {}
N 460 320 550 320 {}
N 670 320 760 320 {}
N 530 520 570 520 {}
N 1380 0 1380 80 {}
N 1380 140 1380 220 {}
N 1380 220 1380 290 {}
N 1280 220 1380 220 {}
N 1280 220 1280 320 {}
N 800 320 1280 320 {}
N 1420 320 1460 320 {}
N -340 -470 -280 -470 {}
N -280 -470 -180 -470 {}
N -180 -470 -80 -470 {}
N -280 -470 -280 -460 {}
N -180 -470 -180 -460 {}
N -80 -470 -80 -430 {}
N -280 -400 -180 -400 {}
N -180 -400 -120 -400 {}
N -180 -400 -180 -360 {}
N -180 -300 -180 -240 {}
N -80 -370 -80 -240 {}
N -80 -400 -40 -400 {}
N 340 -470 280 -470 {}
N 280 -470 180 -470 {}
N 180 -470 80 -470 {}
N 280 -470 280 -460 {}
N 180 -470 180 -460 {}
N 80 -470 80 -430 {}
N 280 -400 180 -400 {}
N 180 -400 120 -400 {}
N 180 -400 180 -360 {}
N 180 -300 180 -240 {}
N 80 -370 80 -240 {}
N 80 -400 40 -400 {}
C {lab_pin.sym} -900 -600 0 0 {name=l1 lab=pgate}
C {gnd.sym} -260 -500 0 0 {name=g2 lab=gnd global=false}
C {gnd.sym} -260 -320 0 0 {name=g3 lab=gnd global=false}
C {lab_pin.sym} 900 -600 0 1 {name=l4 lab=pgate}
C {gnd.sym} 260 -500 0 0 {name=g5 lab=gnd global=false}
C {gnd.sym} 260 -320 0 0 {name=g6 lab=gnd global=false}
C {lab_wire.sym} -500 -320 0 0 {name=l7 lab=bp}
C {lab_wire.sym} 500 -320 0 1 {name=l8 lab=bn}
C {gnd.sym} 140 -180 0 0 {name=g9 lab=gnd global=false}
C {gnd.sym} 0 -110 0 0 {name=g10 lab=gnd global=false}
C {lab_pin.sym} -80 -170 0 0 {name=l11 lab=nref}
C {lab_wire.sym} -220 -240 0 0 {name=l12 lab=tail}
C {lab_wire.sym} -970 220 0 0 {name=l13 lab=ri}
C {lab_wire.sym} -370 220 0 0 {name=l14 lab=rp}
C {lab_wire.sym} -670 220 0 0 {name=l15 lab=rc}
C {lab_wire.sym} -700 420 0 0 {name=l16 lab=rq}
C {gnd.sym} -790 320 0 0 {name=g17 lab=gnd global=false}
C {gnd.sym} -310 320 0 0 {name=g18 lab=gnd global=false}
C {gnd.sym} -780 480 0 0 {name=g19 lab=gnd global=false}
C {lab_wire.sym} -500 480 0 0 {name=l20 lab=rb}
C {lab_pin.sym} 200 60 0 0 {name=l21 lab=tinp}
C {lab_pin.sym} 200 570 0 0 {name=l22 lab=tinn}
C {lab_wire.sym} 280 320 0 0 {name=l23 lab=tcm}
C {lab_wire.sym} 490 220 0 0 {name=l24 lab=da}
C {lab_wire.sym} 820 220 0 0 {name=l25 lab=pgate}
C {lab_wire.sym} 640 440 0 0 {name=l26 lab=ts}
C {gnd.sym} 550 320 0 0 {name=g27 lab=gnd global=false}
C {gnd.sym} 670 320 0 0 {name=g28 lab=gnd global=false}
C {lab_pin.sym} 530 520 0 0 {name=l29 lab=nbias}
C {lab_wire.sym} 1300 220 0 0 {name=l30 lab=vref}
C {lab_pin.sym} 1460 320 0 1 {name=l31 lab=nref}
C {gnd.sym} -40 -400 0 0 {name=g32 lab=gnd global=false}
C {gnd.sym} 40 -400 0 0 {name=g33 lab=gnd global=false}
C {lab_wire.sym} -150 -400 0 0 {name=l34 lab=clampp}
C {lab_wire.sym} 150 -400 0 1 {name=l35 lab=clampn}
T {TIA: shunt-feedback CE pair with Vce clamps, PMOS sources on the quad collectors, their common-mode loop, and the Vbe reference for nref} -1100 -860 0 0 0.35 0.35 {}
T {1200 um at L=0.5:
5.5 mA at 0.33 V
overdrive, ss -40 C} -810 -555 0 0 0.25 0.25 {}
T {as Mp,
shares pgate} 810 -555 0 1 0.25 0.25 {}
T {3 pF coupling lets
the CE bias sit 0.5 V
below the quad collectors} -840 -350 0 1 0.25 0.25 {}
T {as C7} 840 -350 0 0 0.25 0.25 {}
T {Rf 775 ohm, narrow
for low parasitic C} -595 -400 0 1 0.25 0.25 {}
T {as R3} 595 -400 0 0 0.25 0.25 {}
T {333 ohm kept with the
larger tail: 1.4 V drop,
a ratio of Vbe(Qr).
The load sets the gain.} -325 -740 0 0 0.25 0.25 {}
T {as R1} 325 -740 0 1 0.25 0.25 {}
T {wire load, collector
to follower} -230 -508 0 0 0.25 0.25 {}
T {as C3} 230 -508 0 1 0.25 0.25 {}
T {Nx=4: 3.7 mA, gm
well above 1/Rc} -320 -290 0 0 0.25 0.25 {}
T {as Q1} 320 -290 0 1 0.25 0.25 {}
T {75 nref units: 2 x 3.7 mA,
so the signal is a smaller
part of the bias (IM3)} -60 -150 0 1 0.25 0.25 {}
T {wire load,
tail} 210 -230 0 0 0.25 0.25 {}
T {mirror diode} -1010 138 0 1 0.25 0.25 {}
T {1:1 into Qr} -690 138 0 0 0.25 0.25 {}
T {mirror diode} -410 138 0 1 0.25 0.25 {}
T {1:1, Iref into
the nref diode} -90 138 0 0 0.25 0.25 {}
T {mirror load} 450 138 0 1 0.25 0.25 {}
T {mirror load,
output} 770 138 0 0 0.25 0.25 {}
T {nbias unit: Qr bias,
rising with T
against Vbe} -990 365 0 0 0.25 0.25 {}
T {level shift: Qr Vce
near Vbe, not 2 Vbe} -710 365 0 1 0.25 0.25 {}
T {follower,
carries Iref} -390 365 0 0 0.25 0.25 {}
T {2 units: Iref/2
per nref unit} -110 365 0 1 0.25 0.25 {}
T {Vbe reference
for every drop} -730 520 0 1 0.25 0.25 {}
T {4.25k: Iref = Vbe(Qr)/Rr,
same rsil as the loads} -380 520 0 0 0.25 0.25 {}
T {20k: quad collector
common mode} 220 60 0 0 0.25 0.25 {}
T {as Rsa} 220 560 0 0 0.25 0.25 {}
T {tin sense, low gm
for a slow loop} 470 365 0 0 0.25 0.25 {}
T {reference side} 750 365 0 1 0.25 0.25 {}
T {tail, a tenth of
an nbias unit} 700 490 0 0 0.25 0.25 {}
T {2 pF to gnd: dominant pole
of the common-mode loop; the
gate starts low, so the sources
hold tin up through power-up} 960 100 0 0 0.25 0.25 {}
T {2.7k: vref = vcc - 0.5 V,
a ratio of Vbe(Qr)} 1400 20 0 0 0.25 0.25 {}
T {2 nref units: Iref} 1410 350 0 0 0.25 0.25 {}
T {Vce clamp,
Nx=2 for
2 mA peaks} -75 -365 0 0 0.25 0.25 {}
T {as Q3} 75 -365 0 1 0.25 0.25 {}
T {8.3k rppd,
ratio 1.8} -170 -455 0 0 0.25 0.25 {}
T {as R5} 170 -455 0 1 0.25 0.25 {}
T {10k rhigh,
falling with
T: the clamp
stays near
1.45 V} -170 -355 0 0 0.25 0.25 {}
T {as R7} 170 -355 0 1 0.25 0.25 {}
T {20 fF:
ratio
held at
2.4 GHz} -290 -455 0 1 0.25 0.25 {}
T {as C9} 290 -455 0 0 0.25 0.25 {}
