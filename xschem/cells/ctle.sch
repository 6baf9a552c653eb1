v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle.sch  degenerated CML equalizer with boost code} 0 -320 0 0 0.4 0.4 {}
C {ipin.sym} 0 -240 0 0 {name=p1 lab=INP}
C {ipin.sym} 0 -210 0 0 {name=p2 lab=INN}
C {opin.sym} 0 -180 0 0 {name=p3 lab=OUTP}
C {opin.sym} 0 -150 0 0 {name=p4 lab=OUTN}
C {ipin.sym} 0 -120 0 0 {name=p5 lab=B0}
C {ipin.sym} 0 -90 0 0 {name=p6 lab=B1}
C {ipin.sym} 0 -60 0 0 {name=p7 lab=B2}
C {iopin.sym} 0 -30 0 0 {name=p8 lab=VBN}
C {iopin.sym} 0 0 0 0 {name=p9 lab=VDD}
C {iopin.sym} 0 30 0 0 {name=p10 lab=VSS}

T {loads} 160 0 0 0 0.3 0.3 {}
C {res.sym} 200 120 0 0 {name=R1 value="\{155*res_scale\}" m=1}
C {lab_pin.sym} 200 90 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 200 150 0 0 {name=l2 lab=OUTP}
T {low enough that full steering leaves the pair saturated at ss_cold} 215 110 0 0 0.2 0.2 {}
C {res.sym} 1100 120 0 0 {name=R2 value="\{155*res_scale\}" m=1}
C {lab_pin.sym} 1100 90 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 1100 150 0 0 {name=l4 lab=OUTN}
C {capa.sym} 2000 120 0 0 {name=C1 value="\{25f*cap_scale\}" m=1}
C {lab_pin.sym} 2000 90 0 0 {name=l5 lab=OUTP}
C {lab_pin.sym} 2000 150 0 0 {name=l6 lab=VSS}
T {pulls the code 7 peak down to about 8 GHz at tt} 2015 110 0 0 0.2 0.2 {}
C {capa.sym} 2900 120 0 0 {name=C2 value="\{25f*cap_scale\}" m=1}
C {lab_pin.sym} 2900 90 0 0 {name=l7 lab=OUTN}
C {lab_pin.sym} 2900 150 0 0 {name=l8 lab=VSS}

T {input pair and split tails} 160 280 0 0 0.3 0.3 {}
C {nfet.sym} 200 400 0 0 {name=N1 l=20n nfin=1400}
C {lab_pin.sym} 220 370 0 0 {name=l9 lab=OUTN}
C {lab_pin.sym} 180 400 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 220 430 0 0 {name=l11 lab=SP}
C {lab_pin.sym} 220 400 0 0 {name=l12 lab=VSS}
T {wide pair keeps Vgs low, so the tails stay saturated at ss_cold on a 0.43 V input} 240 390 0 0 0.2 0.2 {}
C {nfet.sym} 1100 400 0 0 {name=N2 l=20n nfin=1400}
C {lab_pin.sym} 1120 370 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} 1080 400 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 1120 430 0 0 {name=l15 lab=SN}
C {lab_pin.sym} 1120 400 0 0 {name=l16 lab=VSS}
C {nfet.sym} 200 560 0 0 {name=N3 l=20n nfin=172}
C {lab_pin.sym} 220 530 0 0 {name=l17 lab=SP}
C {lab_pin.sym} 180 560 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 220 590 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 220 560 0 0 {name=l20 lab=VSS}
T {1 mA a side from VBN, 2.0 mA in all at tt} 240 550 0 0 0.2 0.2 {}
C {nfet.sym} 1100 560 0 0 {name=N4 l=20n nfin=172}
C {lab_pin.sym} 1120 530 0 0 {name=l21 lab=SN}
C {lab_pin.sym} 1080 560 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 1120 590 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1120 560 0 0 {name=l24 lab=VSS}

T {degeneration} 160 720 0 0 0.3 0.3 {}
C {capa.sym} 200 840 0 0 {name=C3 value="\{1.2p*cap_scale\}" m=1}
C {lab_pin.sym} 200 810 0 0 {name=l25 lab=SP}
C {lab_pin.sym} 200 870 0 0 {name=l26 lab=SN}
T {fixed, so the zero falls as the code adds resistance (0.8 GHz at code 7)} 215 830 0 0 0.2 0.2 {}
C {res.sym} 200 1000 0 0 {name=R3 value="\{96*res_scale\}" m=1}
C {lab_pin.sym} 200 970 0 0 {name=l27 lab=SP}
C {lab_pin.sym} 200 1030 0 0 {name=l28 lab=X1}
T {B2 weight, 4 x 24 ohm} 215 990 0 0 0.2 0.2 {}
C {res.sym} 1100 1000 0 0 {name=R4 value="\{48*res_scale\}" m=1}
C {lab_pin.sym} 1100 970 0 0 {name=l29 lab=X1}
C {lab_pin.sym} 1100 1030 0 0 {name=l30 lab=X2}
T {B1 weight} 1115 990 0 0 0.2 0.2 {}
C {res.sym} 2000 1000 0 0 {name=R5 value="\{24*res_scale\}" m=1}
C {lab_pin.sym} 2000 970 0 0 {name=l31 lab=X2}
C {lab_pin.sym} 2000 1030 0 0 {name=l32 lab=SN}
T {B0 weight, 168 ohm in all keeps the far tail saturated at full input} 2015 990 0 0 0.2 0.2 {}
C {nfet.sym} 200 1160 0 0 {name=N5 l=20n nfin=1200}
C {lab_pin.sym} 220 1130 0 0 {name=l33 lab=SP}
C {lab_pin.sym} 180 1160 0 0 {name=l34 lab=B2B}
C {lab_pin.sym} 220 1190 0 0 {name=l35 lab=X1}
C {lab_pin.sym} 220 1160 0 0 {name=l36 lab=VSS}
T {about 6 ohm on at tt, so code 0 stays flat} 240 1150 0 0 0.2 0.2 {}
C {nfet.sym} 1100 1160 0 0 {name=N6 l=20n nfin=1200}
C {lab_pin.sym} 1120 1130 0 0 {name=l37 lab=X1}
C {lab_pin.sym} 1080 1160 0 0 {name=l38 lab=B1B}
C {lab_pin.sym} 1120 1190 0 0 {name=l39 lab=X2}
C {lab_pin.sym} 1120 1160 0 0 {name=l40 lab=VSS}
C {nfet.sym} 2000 1160 0 0 {name=N7 l=20n nfin=1200}
C {lab_pin.sym} 2020 1130 0 0 {name=l41 lab=X2}
C {lab_pin.sym} 1980 1160 0 0 {name=l42 lab=B0B}
C {lab_pin.sym} 2020 1190 0 0 {name=l43 lab=SN}
C {lab_pin.sym} 2020 1160 0 0 {name=l44 lab=VSS}

T {code inverters} 160 1320 0 0 0.3 0.3 {}
C {pfet.sym} 200 1440 0 0 {name=N8 l=20n nfin=2}
C {lab_pin.sym} 220 1410 0 0 {name=l45 lab=B0B}
C {lab_pin.sym} 180 1440 0 0 {name=l46 lab=B0}
C {lab_pin.sym} 220 1470 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 220 1440 0 0 {name=l48 lab=VDD}
T {static, sized only to hold the switch gate} 240 1430 0 0 0.2 0.2 {}
C {nfet.sym} 200 1600 0 0 {name=N9 l=20n nfin=1}
C {lab_pin.sym} 220 1570 0 0 {name=l49 lab=B0B}
C {lab_pin.sym} 180 1600 0 0 {name=l50 lab=B0}
C {lab_pin.sym} 220 1630 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 220 1600 0 0 {name=l52 lab=VSS}
C {pfet.sym} 1100 1440 0 0 {name=N10 l=20n nfin=2}
C {lab_pin.sym} 1120 1410 0 0 {name=l53 lab=B1B}
C {lab_pin.sym} 1080 1440 0 0 {name=l54 lab=B1}
C {lab_pin.sym} 1120 1470 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1120 1440 0 0 {name=l56 lab=VDD}
C {nfet.sym} 1100 1600 0 0 {name=N11 l=20n nfin=1}
C {lab_pin.sym} 1120 1570 0 0 {name=l57 lab=B1B}
C {lab_pin.sym} 1080 1600 0 0 {name=l58 lab=B1}
C {lab_pin.sym} 1120 1630 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1120 1600 0 0 {name=l60 lab=VSS}
C {pfet.sym} 2000 1440 0 0 {name=N12 l=20n nfin=2}
C {lab_pin.sym} 2020 1410 0 0 {name=l61 lab=B2B}
C {lab_pin.sym} 1980 1440 0 0 {name=l62 lab=B2}
C {lab_pin.sym} 2020 1470 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 2020 1440 0 0 {name=l64 lab=VDD}
C {nfet.sym} 2000 1600 0 0 {name=N13 l=20n nfin=1}
C {lab_pin.sym} 2020 1570 0 0 {name=l65 lab=B2B}
C {lab_pin.sym} 1980 1600 0 0 {name=l66 lab=B2}
C {lab_pin.sym} 2020 1630 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 2020 1600 0 0 {name=l68 lab=VSS}

T {wire loads} 160 1760 0 0 0.3 0.3 {}
C {capa.sym} 200 1880 0 0 {name=C4 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 200 1850 0 0 {name=l69 lab=OUTP}
C {lab_pin.sym} 200 1910 0 0 {name=l70 lab=VSS}
C {capa.sym} 400 1880 0 0 {name=C5 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 400 1850 0 0 {name=l71 lab=OUTN}
C {lab_pin.sym} 400 1910 0 0 {name=l72 lab=VSS}
C {capa.sym} 600 1880 0 0 {name=C6 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 600 1850 0 0 {name=l73 lab=SP}
C {lab_pin.sym} 600 1910 0 0 {name=l74 lab=VSS}
C {capa.sym} 800 1880 0 0 {name=C7 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 800 1850 0 0 {name=l75 lab=SN}
C {lab_pin.sym} 800 1910 0 0 {name=l76 lab=VSS}
C {capa.sym} 1000 1880 0 0 {name=C8 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1000 1850 0 0 {name=l77 lab=X1}
C {lab_pin.sym} 1000 1910 0 0 {name=l78 lab=VSS}
C {capa.sym} 1200 1880 0 0 {name=C9 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1200 1850 0 0 {name=l79 lab=X2}
C {lab_pin.sym} 1200 1910 0 0 {name=l80 lab=VSS}
C {capa.sym} 1400 1880 0 0 {name=C10 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1400 1850 0 0 {name=l81 lab=B0B}
C {lab_pin.sym} 1400 1910 0 0 {name=l82 lab=VSS}
C {capa.sym} 1600 1880 0 0 {name=C11 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1600 1850 0 0 {name=l83 lab=B1B}
C {lab_pin.sym} 1600 1910 0 0 {name=l84 lab=VSS}
C {capa.sym} 1800 1880 0 0 {name=C12 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1800 1850 0 0 {name=l85 lab=B2B}
C {lab_pin.sym} 1800 1910 0 0 {name=l86 lab=VSS}
