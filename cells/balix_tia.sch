v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vcc}
C {iopin.sym} -400 40 0 0 {name=p1 lab=gnd}
C {ipin.sym} -400 80 0 0 {name=p2 lab=tinp}
C {ipin.sym} -400 120 0 0 {name=p3 lab=tinn}
C {ipin.sym} -400 160 0 0 {name=p4 lab=nbias}
C {opin.sym} -400 200 0 0 {name=p5 lab=outp}
C {opin.sym} -400 240 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 280 0 0 {name=p7 lab=fbp}
C {ipin.sym} -400 320 0 0 {name=p8 lab=fbn}
C {opin.sym} -400 400 0 0 {name=p10 lab=nref}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=1"}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=bp}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=gnd}
T {Nx=4: 3.7 mA, gm well above 1/Rc} 60 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=1"}
C {lab_pin.sym} 420 -30 0 1 {name=l4 lab=outn}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=bn}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l7 lab=gnd}
T {Nx=4: as Q1} 460 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=Mt model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=2 m=75}
C {lab_pin.sym} 820 -30 0 1 {name=l8 lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=nref}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=gnd}
C {lab_pin.sym} 820 0 0 1 {name=l11 lab=gnd}
T {75 nref units: 2 x 3.7 mA, so the signal is a smaller part of the bias (IM3)} 860 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 0 200 0 0 {name=R1 model=rsil spiceprefix=X w=2u l=96u m=1 b=0 body=gnd}
C {lab_pin.sym} 0 170 0 1 {name=l12 lab=vcc}
C {lab_pin.sym} 0 230 0 1 {name=l13 lab=outp}
T {333 ohm kept with the larger tail: 1.4 V drop, a ratio of Vbe(Qr); the load sets the gain} 60 190 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 400 200 0 0 {name=R2 model=rsil spiceprefix=X w=2u l=96u m=1 b=0 body=gnd}
C {lab_pin.sym} 400 170 0 1 {name=l14 lab=vcc}
C {lab_pin.sym} 400 230 0 1 {name=l15 lab=outn}
T {333 ohm: as R1} 460 190 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 800 200 0 0 {name=R3 model=rsil spiceprefix=X w=0.5u l=56.2u m=1 b=0 body=gnd}
C {lab_pin.sym} 800 170 0 1 {name=l16 lab=fbp}
C {lab_pin.sym} 800 230 0 1 {name=l17 lab=bp}
T {Rf 775 ohm, narrow for low parasitic C} 860 190 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 0 400 0 0 {name=R4 model=rsil spiceprefix=X w=0.5u l=56.2u m=1 b=0 body=gnd}
C {lab_pin.sym} 0 370 0 1 {name=l18 lab=fbn}
C {lab_pin.sym} 0 430 0 1 {name=l19 lab=bn}
T {Rf: as R3} 60 390 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=C7 model=cap_cmim spiceprefix=X w=45u l=45u m=1}
C {lab_pin.sym} 400 370 0 1 {name=l20 lab=tinp}
C {lab_pin.sym} 400 430 0 1 {name=l21 lab=bp}
T {3 pF coupling: lets the CE bias sit 0.5 V below the quad collectors} 460 390 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=C8 model=cap_cmim spiceprefix=X w=45u l=45u m=1}
C {lab_pin.sym} 800 370 0 1 {name=l22 lab=tinn}
C {lab_pin.sym} 800 430 0 1 {name=l23 lab=bn}
T {3 pF: as C7} 860 390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=Mp model=sg13_hv_pmos spiceprefix=X w=10u l=0.5u ng=2 m=120}
C {lab_pin.sym} 20 570 0 1 {name=l24 lab=vcc}
C {lab_pin.sym} -20 600 0 0 {name=l25 lab=pgate}
C {lab_pin.sym} 20 630 0 1 {name=l26 lab=tinp}
C {lab_pin.sym} 20 600 0 1 {name=l27 lab=vcc}
T {1200 um at L=0.5: 5.5 mA at 0.33 V overdrive, ss -40 C} 60 590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=Mn model=sg13_hv_pmos spiceprefix=X w=10u l=0.5u ng=2 m=120}
C {lab_pin.sym} 420 570 0 1 {name=l28 lab=vcc}
C {lab_pin.sym} 380 600 0 0 {name=l29 lab=pgate}
C {lab_pin.sym} 420 630 0 1 {name=l30 lab=tinn}
C {lab_pin.sym} 420 600 0 1 {name=l31 lab=vcc}
T {as Mp, shares pgate} 460 590 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 400 1000 0 0 {name=C3 model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 400 970 0 1 {name=l42 lab=outp}
C {lab_pin.sym} 400 1030 0 1 {name=l43 lab=gnd}
T {wire load: collector to follower} 460 990 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 800 1000 0 0 {name=C4 model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 800 970 0 1 {name=l44 lab=outn}
C {lab_pin.sym} 800 1030 0 1 {name=l45 lab=gnd}
T {wire load: as C3} 860 990 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C5 model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 0 1170 0 1 {name=l46 lab=tail}
C {lab_pin.sym} 0 1230 0 1 {name=l47 lab=gnd}
T {wire load: tail} 60 1190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=Mn0 model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=2 m=1}
C {lab_pin.sym} 820 1170 0 1 {name=l50 lab=ri}
C {lab_pin.sym} 780 1200 0 0 {name=l51 lab=nbias}
C {lab_pin.sym} 820 1230 0 1 {name=l52 lab=gnd}
C {lab_pin.sym} 820 1200 0 1 {name=l53 lab=gnd}
T {nbias unit: Qr bias, rising with T against Vbe} 860 1190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=Mi0 model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=4 m=1}
C {lab_pin.sym} 20 1370 0 1 {name=l54 lab=vcc}
C {lab_pin.sym} -20 1400 0 0 {name=l55 lab=ri}
C {lab_pin.sym} 20 1430 0 1 {name=l56 lab=ri}
C {lab_pin.sym} 20 1400 0 1 {name=l57 lab=vcc}
T {mirror diode} 60 1390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1400 0 0 {name=Mi model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=4 m=1}
C {lab_pin.sym} 420 1370 0 1 {name=l58 lab=vcc}
C {lab_pin.sym} 380 1400 0 0 {name=l59 lab=ri}
C {lab_pin.sym} 420 1430 0 1 {name=l60 lab=rc}
C {lab_pin.sym} 420 1400 0 1 {name=l61 lab=vcc}
T {1:1 into Qr} 460 1390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1400 0 0 {name=Mc model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=2 m=1}
C {lab_pin.sym} 820 1370 0 1 {name=l62 lab=rc}
C {lab_pin.sym} 780 1400 0 0 {name=l63 lab=rc}
C {lab_pin.sym} 820 1430 0 1 {name=l64 lab=rq}
C {lab_pin.sym} 820 1400 0 1 {name=l65 lab=gnd}
T {level shift: Qr Vce near Vbe, not 2 Vbe} 860 1390 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 1600 0 0 {name=Qr model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=1"}
C {lab_pin.sym} 20 1570 0 1 {name=l66 lab=rq}
C {lab_pin.sym} -20 1600 0 0 {name=l67 lab=rb}
C {lab_pin.sym} 20 1630 0 1 {name=l68 lab=gnd}
C {lab_pin.sym} 20 1600 0 1 {name=l69 lab=gnd}
T {Vbe reference for every drop} 60 1590 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 400 1600 0 0 {name=Rr model=rsil spiceprefix=X w=0.5u l=303u m=1 b=0 body=gnd}
C {lab_pin.sym} 400 1570 0 1 {name=l70 lab=rb}
C {lab_pin.sym} 400 1630 0 1 {name=l71 lab=gnd}
T {4.25k: Iref = Vbe(Qr)/Rr, same rsil as the loads} 460 1590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1600 0 0 {name=Mf model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=2 m=1}
C {lab_pin.sym} 820 1570 0 1 {name=l72 lab=rp}
C {lab_pin.sym} 780 1600 0 0 {name=l73 lab=rc}
C {lab_pin.sym} 820 1630 0 1 {name=l74 lab=rb}
C {lab_pin.sym} 820 1600 0 1 {name=l75 lab=gnd}
T {follower: carries Iref} 860 1590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=Mr model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=4 m=1}
C {lab_pin.sym} 20 1770 0 1 {name=l76 lab=vcc}
C {lab_pin.sym} -20 1800 0 0 {name=l77 lab=rp}
C {lab_pin.sym} 20 1830 0 1 {name=l78 lab=rp}
C {lab_pin.sym} 20 1800 0 1 {name=l79 lab=vcc}
T {mirror diode} 60 1790 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1800 0 0 {name=Mm model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=4 m=1}
C {lab_pin.sym} 420 1770 0 1 {name=l80 lab=vcc}
C {lab_pin.sym} 380 1800 0 0 {name=l81 lab=rp}
C {lab_pin.sym} 420 1830 0 1 {name=l82 lab=nref}
C {lab_pin.sym} 420 1800 0 1 {name=l83 lab=vcc}
T {1:1: Iref into the nref diode} 460 1790 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1800 0 0 {name=Md model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=2 m=2}
C {lab_pin.sym} 820 1770 0 1 {name=l84 lab=nref}
C {lab_pin.sym} 780 1800 0 0 {name=l85 lab=nref}
C {lab_pin.sym} 820 1830 0 1 {name=l86 lab=gnd}
C {lab_pin.sym} 820 1800 0 1 {name=l87 lab=gnd}
T {2 units: Iref/2 per nref unit} 860 1790 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=Rsa model=rppd spiceprefix=X w=1u l=77u m=1 b=0 body=gnd}
C {lab_pin.sym} 0 1970 0 1 {name=l88 lab=tinp}
C {lab_pin.sym} 0 2030 0 1 {name=l89 lab=tcm}
T {20k: quad collector common mode} 60 1990 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 400 2000 0 0 {name=Rsb model=rppd spiceprefix=X w=1u l=77u m=1 b=0 body=gnd}
C {lab_pin.sym} 400 1970 0 1 {name=l90 lab=tinn}
C {lab_pin.sym} 400 2030 0 1 {name=l91 lab=tcm}
T {20k: as Rsa} 460 1990 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 800 2000 0 0 {name=Rv model=rsil spiceprefix=X w=0.5u l=190u m=1 b=0 body=gnd}
C {lab_pin.sym} 800 1970 0 1 {name=l92 lab=vcc}
C {lab_pin.sym} 800 2030 0 1 {name=l93 lab=vref}
T {2.7k: vref = vcc - 0.5 V, a ratio of Vbe(Qr)} 860 1990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2200 0 0 {name=Mv model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=2 m=2}
C {lab_pin.sym} 20 2170 0 1 {name=l94 lab=vref}
C {lab_pin.sym} -20 2200 0 0 {name=l95 lab=nref}
C {lab_pin.sym} 20 2230 0 1 {name=l96 lab=gnd}
C {lab_pin.sym} 20 2200 0 1 {name=l97 lab=gnd}
T {2 nref units: Iref} 60 2190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2200 0 0 {name=Ma model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {lab_pin.sym} 420 2170 0 1 {name=l98 lab=da}
C {lab_pin.sym} 380 2200 0 0 {name=l99 lab=tcm}
C {lab_pin.sym} 420 2230 0 1 {name=l100 lab=ts}
C {lab_pin.sym} 420 2200 0 1 {name=l101 lab=gnd}
T {tin sense, low gm for a slow loop} 460 2190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2200 0 0 {name=Mb model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {lab_pin.sym} 820 2170 0 1 {name=l102 lab=pgate}
C {lab_pin.sym} 780 2200 0 0 {name=l103 lab=vref}
C {lab_pin.sym} 820 2230 0 1 {name=l104 lab=ts}
C {lab_pin.sym} 820 2200 0 1 {name=l105 lab=gnd}
T {reference side} 860 2190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=Mla model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {lab_pin.sym} 20 2370 0 1 {name=l106 lab=vcc}
C {lab_pin.sym} -20 2400 0 0 {name=l107 lab=da}
C {lab_pin.sym} 20 2430 0 1 {name=l108 lab=da}
C {lab_pin.sym} 20 2400 0 1 {name=l109 lab=vcc}
T {mirror load} 60 2390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2400 0 0 {name=Mlb model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {lab_pin.sym} 420 2370 0 1 {name=l110 lab=vcc}
C {lab_pin.sym} 380 2400 0 0 {name=l111 lab=da}
C {lab_pin.sym} 420 2430 0 1 {name=l112 lab=pgate}
C {lab_pin.sym} 420 2400 0 1 {name=l113 lab=vcc}
T {mirror load, output} 460 2390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2400 0 0 {name=Ms model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {lab_pin.sym} 820 2370 0 1 {name=l114 lab=ts}
C {lab_pin.sym} 780 2400 0 0 {name=l115 lab=nbias}
C {lab_pin.sym} 820 2430 0 1 {name=l116 lab=gnd}
C {lab_pin.sym} 820 2400 0 1 {name=l117 lab=gnd}
T {tail, a tenth of an nbias unit} 860 2390 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 2600 0 0 {name=Cc model=cap_cmim spiceprefix=X w=36u l=36u m=1}
C {lab_pin.sym} 0 2570 0 1 {name=l118 lab=pgate}
C {lab_pin.sym} 0 2630 0 1 {name=l119 lab=vcc}
T {2 pF: dominant pole of the common-mode loop} 60 2590 0 0 0.25 0.25 {}
