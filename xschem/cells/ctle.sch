v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle.sch  degenerated CML equalizer with boost code} 0 -480 0 0 0.4 0.4 {}
C {ipin.sym} 0 -100 0 0 {name=p1 lab=INP}
C {ipin.sym} 0 520 0 0 {name=p2 lab=INN}
C {opin.sym} 1200 -200 0 0 {name=p3 lab=OUTP}
C {opin.sym} 1200 -240 0 0 {name=p4 lab=OUTN}
C {ipin.sym} 0 680 0 0 {name=p5 lab=B0}
C {ipin.sym} 0 880 0 0 {name=p6 lab=B1}
C {ipin.sym} 0 1080 0 0 {name=p7 lab=B2}
C {iopin.sym} 0 460 0 1 {name=p8 lab=VBN}
C {iopin.sym} 0 -360 0 1 {name=p9 lab=VDD}
C {iopin.sym} 0 1200 0 1 {name=p10 lab=VSS}

T {loads} 560 -330 0 0 0.3 0.3 {}
N 0 -360 360 -360 {lab=VDD}
N 360 -360 840 -360 {lab=VDD}
N 360 -360 360 -330 {lab=VDD}
N 840 -360 840 -330 {lab=VDD}
C {res.sym} 360 -300 0 0 {name=R2 value="\{155*res_scale\}" m=1}
C {res.sym} 840 -300 0 0 {name=R1 value="\{155*res_scale\}" m=1}
T {low enough that full steering leaves
the pair saturated at ss_cold} 960 -330 0 0 0.2 0.2 {}
N 360 -270 360 -240 {lab=OUTN}
N 360 -240 360 -130 {lab=OUTN}
N 220 -240 360 -240 {lab=OUTN}
N 360 -240 1200 -240 {lab=OUTN}
N 840 -270 840 -200 {lab=OUTP}
N 840 -200 840 -130 {lab=OUTP}
N 840 -200 1000 -200 {lab=OUTP}
N 1000 -200 1200 -200 {lab=OUTP}
C {capa.sym} 220 -210 0 0 {name=C2 value="\{25f*cap_scale\}" m=1}
C {lab_pin.sym} 220 -180 0 0 {name=l1 lab=VSS}
C {capa.sym} 1000 -170 0 0 {name=C1 value="\{25f*cap_scale\}" m=1}
C {lab_pin.sym} 1000 -140 0 0 {name=l2 lab=VSS}
T {pulls the code 7 peak down
to about 8 GHz at tt} 1015 -120 0 0 0.2 0.2 {}

T {input pair and split tails} 450 -160 0 0 0.3 0.3 {}
N 0 -100 320 -100 {lab=INP}
C {nfet.sym} 340 -100 0 0 {name=N1 l=20n nfin=1400}
C {lab_pin.sym} 360 -100 0 1 {name=l3 lab=VSS}
T {wide pair keeps Vgs low, so the tails
stay saturated at ss_cold on a 0.43 V input} 20 -80 0 0 0.2 0.2 {}
N 0 520 940 520 {lab=INN}
N 940 520 940 -100 {lab=INN}
N 880 -100 940 -100 {lab=INN}
C {nfet.sym} 860 -100 0 1 {name=N2 l=20n nfin=1400}
C {lab_pin.sym} 840 -100 0 0 {name=l4 lab=VSS}

N 360 -70 360 40 {lab=SP}
N 360 40 360 120 {lab=SP}
N 360 120 360 260 {lab=SP}
N 360 260 360 340 {lab=SP}
N 840 -70 840 40 {lab=SN}
N 840 40 840 120 {lab=SN}
N 840 120 840 260 {lab=SN}
N 840 260 840 340 {lab=SN}
C {lab_pin.sym} 360 340 0 0 {name=l5 lab=SP}
C {lab_pin.sym} 840 340 0 1 {name=l6 lab=SN}
C {nfet.sym} 340 370 0 0 {name=N3 l=20n nfin=172}
C {lab_pin.sym} 360 370 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 360 400 0 0 {name=l8 lab=VSS}
T {1 mA a side from VBN,
2.0 mA in all at tt} 20 360 0 0 0.2 0.2 {}
C {nfet.sym} 860 370 0 1 {name=N4 l=20n nfin=172}
C {lab_pin.sym} 840 370 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 840 400 0 1 {name=l10 lab=VSS}
N 0 460 320 460 {lab=VBN}
N 320 370 320 460 {lab=VBN}
N 320 460 880 460 {lab=VBN}
N 880 370 880 460 {lab=VBN}

T {degeneration} 550 -60 0 0 0.3 0.3 {}
C {nfet.sym} 440 20 3 1 {name=N5 l=20n nfin=1200}
C {lab_pin.sym} 440 0 0 0 {name=l11 lab=B2B}
C {lab_pin.sym} 440 40 0 0 {name=l12 lab=VSS}
T {about 6 ohm on at tt,
so code 0 stays flat} 345 10 0 1 0.2 0.2 {}
C {nfet.sym} 600 20 3 1 {name=N6 l=20n nfin=1200}
C {lab_pin.sym} 600 0 0 0 {name=l13 lab=B1B}
C {lab_pin.sym} 600 40 0 0 {name=l14 lab=VSS}
C {nfet.sym} 760 20 3 1 {name=N7 l=20n nfin=1200}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=B0B}
C {lab_pin.sym} 760 40 0 0 {name=l16 lab=VSS}
N 360 40 410 40 {lab=SP}
N 470 40 520 40 {lab=X1}
N 520 40 570 40 {lab=X1}
N 630 40 680 40 {lab=X2}
N 680 40 730 40 {lab=X2}
N 790 40 840 40 {lab=SN}
N 520 40 520 120 {lab=X1}
N 680 40 680 120 {lab=X2}
C {lab_pin.sym} 520 120 0 1 {name=l17 lab=X1}
C {lab_pin.sym} 680 120 0 1 {name=l18 lab=X2}
C {res.sym} 440 120 3 0 {name=R3 value="\{96*res_scale\}" m=1}
T {B2 weight, 4 x 24 ohm} 380 190 0 0 0.2 0.2 {}
C {res.sym} 600 120 3 0 {name=R4 value="\{48*res_scale\}" m=1}
T {B1 weight} 560 190 0 0 0.2 0.2 {}
C {res.sym} 760 120 3 0 {name=R5 value="\{24*res_scale\}" m=1}
T {B0 weight, 168 ohm in all
keeps the far tail
saturated at full input} 700 190 0 0 0.2 0.2 {}
N 360 120 410 120 {lab=SP}
N 470 120 520 120 {lab=X1}
N 520 120 570 120 {lab=X1}
N 630 120 680 120 {lab=X2}
N 680 120 730 120 {lab=X2}
N 790 120 840 120 {lab=SN}
C {capa.sym} 600 260 3 0 {name=C3 value="\{1.2p*cap_scale\}" m=1}
N 360 260 570 260 {lab=SP}
N 630 260 840 260 {lab=SN}
T {fixed, so the zero falls as the code
adds resistance (0.8 GHz at code 7)} 380 280 0 0 0.2 0.2 {}

T {code inverters} 20 600 0 0 0.3 0.3 {}
N 0 680 160 680 {lab=B0}
N 160 640 160 680 {lab=B0}
N 160 680 160 720 {lab=B0}
N 160 640 180 640 {lab=B0}
N 160 720 180 720 {lab=B0}
C {pfet.sym} 200 640 2 1 {name=N8 l=20n nfin=2}
C {lab_pin.sym} 220 610 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 220 640 0 1 {name=l20 lab=VDD}
C {nfet.sym} 200 720 0 0 {name=N9 l=20n nfin=1}
C {lab_pin.sym} 220 750 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 220 720 0 1 {name=l22 lab=VSS}
N 220 670 220 680 {lab=B0B}
N 220 680 220 690 {lab=B0B}
N 220 680 300 680 {lab=B0B}
C {lab_pin.sym} 300 680 0 1 {name=l23 lab=B0B}
T {static, sized only to
hold the switch gate} 300 618 0 0 0.2 0.2 {}

N 0 880 160 880 {lab=B1}
N 160 840 160 880 {lab=B1}
N 160 880 160 920 {lab=B1}
N 160 840 180 840 {lab=B1}
N 160 920 180 920 {lab=B1}
C {pfet.sym} 200 840 2 1 {name=N10 l=20n nfin=2}
C {lab_pin.sym} 220 810 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 220 840 0 1 {name=l25 lab=VDD}
C {nfet.sym} 200 920 0 0 {name=N11 l=20n nfin=1}
C {lab_pin.sym} 220 950 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 220 920 0 1 {name=l27 lab=VSS}
N 220 870 220 880 {lab=B1B}
N 220 880 220 890 {lab=B1B}
N 220 880 300 880 {lab=B1B}
C {lab_pin.sym} 300 880 0 1 {name=l28 lab=B1B}

N 0 1080 160 1080 {lab=B2}
N 160 1040 160 1080 {lab=B2}
N 160 1080 160 1120 {lab=B2}
N 160 1040 180 1040 {lab=B2}
N 160 1120 180 1120 {lab=B2}
C {pfet.sym} 200 1040 2 1 {name=N12 l=20n nfin=2}
C {lab_pin.sym} 220 1010 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 220 1040 0 1 {name=l30 lab=VDD}
C {nfet.sym} 200 1120 0 0 {name=N13 l=20n nfin=1}
C {lab_pin.sym} 220 1150 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 220 1120 0 1 {name=l32 lab=VSS}
N 220 1070 220 1080 {lab=B2B}
N 220 1080 220 1090 {lab=B2B}
N 220 1080 300 1080 {lab=B2B}
C {lab_pin.sym} 300 1080 0 1 {name=l33 lab=B2B}

T {wire loads} 500 600 0 0 0.3 0.3 {}
C {capa.sym} 520 720 0 0 {name=C4 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 520 690 0 0 {name=l34 lab=OUTP}
C {lab_pin.sym} 520 750 0 0 {name=l35 lab=VSS}
C {capa.sym} 660 720 0 0 {name=C5 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 660 690 0 0 {name=l36 lab=OUTN}
C {lab_pin.sym} 660 750 0 0 {name=l37 lab=VSS}
C {capa.sym} 800 720 0 0 {name=C6 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 800 690 0 0 {name=l38 lab=SP}
C {lab_pin.sym} 800 750 0 0 {name=l39 lab=VSS}
C {capa.sym} 940 720 0 0 {name=C7 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 940 690 0 0 {name=l40 lab=SN}
C {lab_pin.sym} 940 750 0 0 {name=l41 lab=VSS}
C {capa.sym} 1080 720 0 0 {name=C8 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1080 690 0 0 {name=l42 lab=X1}
C {lab_pin.sym} 1080 750 0 0 {name=l43 lab=VSS}
C {capa.sym} 520 900 0 0 {name=C9 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 520 870 0 0 {name=l44 lab=X2}
C {lab_pin.sym} 520 930 0 0 {name=l45 lab=VSS}
C {capa.sym} 660 900 0 0 {name=C10 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 660 870 0 0 {name=l46 lab=B0B}
C {lab_pin.sym} 660 930 0 0 {name=l47 lab=VSS}
C {capa.sym} 800 900 0 0 {name=C11 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 800 870 0 0 {name=l48 lab=B1B}
C {lab_pin.sym} 800 930 0 0 {name=l49 lab=VSS}
C {capa.sym} 940 900 0 0 {name=C12 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 940 870 0 0 {name=l50 lab=B2B}
C {lab_pin.sym} 940 930 0 0 {name=l51 lab=VSS}
