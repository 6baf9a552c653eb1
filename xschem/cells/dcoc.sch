v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcoc.sch  offset loop filter and injection} 0 -320 0 0 0.4 0.4 {}
C {ipin.sym} 0 -240 0 0 {name=p1 lab=SENP}
C {ipin.sym} 0 -210 0 0 {name=p2 lab=SENN}
C {opin.sym} 0 -180 0 0 {name=p3 lab=INJP}
C {opin.sym} 0 -150 0 0 {name=p4 lab=INJN}
C {ipin.sym} 0 -120 0 0 {name=p5 lab=EN}
C {iopin.sym} 0 -90 0 0 {name=p6 lab=VBN}
C {iopin.sym} 0 -60 0 0 {name=p7 lab=VDD}
C {iopin.sym} 0 -30 0 0 {name=p8 lab=VSS}

T {low-pass filter} 120 -120 0 0 0.3 0.3 {}
C {res.sym} 160 0 0 0 {name=R1 value="\{0.84Meg*res_scale\}" m=1}
C {lab_pin.sym} 160 -30 0 0 {name=l1 lab=SENP}
C {lab_pin.sym} 160 30 0 0 {name=l2 lab=FP}
T {with C1 the filter pole, loop corner near 0.45 MHz} 175 -10 0 0 0.2 0.2 {}
C {res.sym} 160 120 0 0 {name=R2 value="\{0.84Meg*res_scale\}" m=1}
C {lab_pin.sym} 160 90 0 0 {name=l3 lab=SENN}
C {lab_pin.sym} 160 150 0 0 {name=l4 lab=FN}
T {matches the other side} 175 110 0 0 0.2 0.2 {}
C {capa.sym} 160 240 0 0 {name=C1 value="\{5p*cap_scale\}" m=1}
C {lab_pin.sym} 160 210 0 0 {name=l5 lab=FP}
C {lab_pin.sym} 160 270 0 0 {name=l6 lab=VSS}
T {ideal filter capacitor} 175 230 0 0 0.2 0.2 {}
C {capa.sym} 160 360 0 0 {name=C2 value="\{5p*cap_scale\}" m=1}
C {lab_pin.sym} 160 330 0 0 {name=l7 lab=FN}
C {lab_pin.sym} 160 390 0 0 {name=l8 lab=VSS}
T {matches the other side} 175 350 0 0 0.2 0.2 {}

T {preamplifier} 680 -120 0 0 0.3 0.3 {}
C {nfet.sym} 720 0 0 0 {name=N1 l=20n nfin=256}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=AN}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=FP}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=TP1P}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VSS}
T {256 fins a side set the loop offset near 1.8 mV sigma} 760 -10 0 0 0.2 0.2 {}
C {nfet.sym} 720 120 0 0 {name=N2 l=20n nfin=256}
C {lab_pin.sym} 740 90 0 0 {name=l13 lab=AP}
C {lab_pin.sym} 700 120 0 0 {name=l14 lab=FN}
C {lab_pin.sym} 740 150 0 0 {name=l15 lab=TP1N}
C {lab_pin.sym} 740 120 0 0 {name=l16 lab=VSS}
T {matches the other side} 760 110 0 0 0.2 0.2 {}
C {res.sym} 720 240 0 0 {name=R3 value="\{1.5k*res_scale\}" m=1}
C {lab_pin.sym} 720 210 0 0 {name=l17 lab=TP1P}
C {lab_pin.sym} 720 270 0 0 {name=l18 lab=TP1}
T {shared tail keeps tail mismatch out of the loop offset} 735 230 0 0 0.2 0.2 {}
C {res.sym} 720 360 0 0 {name=R4 value="\{1.5k*res_scale\}" m=1}
C {lab_pin.sym} 720 330 0 0 {name=l19 lab=TP1N}
C {lab_pin.sym} 720 390 0 0 {name=l20 lab=TP1}
T {matches the other side} 735 350 0 0 0.2 0.2 {}
C {nfet.sym} 720 480 0 0 {name=N3 l=20n nfin=4}
C {lab_pin.sym} 740 450 0 0 {name=l21 lab=TP1}
C {lab_pin.sym} 700 480 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 740 510 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 740 480 0 0 {name=l24 lab=VSS}
T {4 fins, 11 uA a side} 760 470 0 0 0.2 0.2 {}
C {res.sym} 720 600 0 0 {name=R5 value="\{13.4k*res_scale\}" m=1}
C {lab_pin.sym} 720 570 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 720 630 0 0 {name=l26 lab=AP}
T {0.15 V drop keeps the pair out of triode} 735 590 0 0 0.2 0.2 {}
C {res.sym} 720 720 0 0 {name=R6 value="\{13.4k*res_scale\}" m=1}
C {lab_pin.sym} 720 690 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 720 750 0 0 {name=l28 lab=AN}
T {matches the other side} 735 710 0 0 0.2 0.2 {}
C {capa.sym} 720 840 0 0 {name=C18 value="\{0.3p*cap_scale\}" m=1}
C {lab_pin.sym} 720 810 0 0 {name=l99 lab=AP}
C {lab_pin.sym} 720 870 0 0 {name=l100 lab=VSS}
T {outweighs the 1.6 fF Cgd of N4 from n0, pole near 39 MHz, 48x the top loop corner} 735 830 0 0 0.2 0.2 {}
C {capa.sym} 720 960 0 0 {name=C19 value="\{0.3p*cap_scale\}" m=1}
C {lab_pin.sym} 720 930 0 0 {name=l101 lab=AN}
C {lab_pin.sym} 720 990 0 0 {name=l102 lab=VSS}
T {matches the other side} 735 950 0 0 0.2 0.2 {}

T {injection pair} 120 1380 0 0 0.3 0.3 {}
C {nfet.sym} 160 1500 0 0 {name=N4 l=20n nfin=144}
C {lab_pin.sym} 180 1470 0 0 {name=l29 lab=INJP}
C {lab_pin.sym} 140 1500 0 0 {name=l30 lab=AP}
C {lab_pin.sym} 180 1530 0 0 {name=l31 lab=TIP}
C {lab_pin.sym} 180 1500 0 0 {name=l32 lab=VSS}
T {144 fins, twice the input pair at the same density} 200 1490 0 0 0.2 0.2 {}
C {nfet.sym} 160 1620 0 0 {name=N5 l=20n nfin=144}
C {lab_pin.sym} 180 1590 0 0 {name=l33 lab=INJN}
C {lab_pin.sym} 140 1620 0 0 {name=l34 lab=AN}
C {lab_pin.sym} 180 1650 0 0 {name=l35 lab=TIN}
C {lab_pin.sym} 180 1620 0 0 {name=l36 lab=VSS}
T {matches the other side} 200 1610 0 0 0.2 0.2 {}
C {res.sym} 160 1740 0 0 {name=R7 value="\{250*res_scale\}" m=1}
C {lab_pin.sym} 160 1710 0 0 {name=l37 lab=TIP}
C {lab_pin.sym} 160 1770 0 0 {name=l38 lab=TI}
T {degeneration as in the input pair, 34 mV drop} 175 1730 0 0 0.2 0.2 {}
C {res.sym} 160 1860 0 0 {name=R8 value="\{250*res_scale\}" m=1}
C {lab_pin.sym} 160 1830 0 0 {name=l39 lab=TIN}
C {lab_pin.sym} 160 1890 0 0 {name=l40 lab=TI}
T {matches the other side} 175 1850 0 0 0.2 0.2 {}
C {nfet.sym} 160 1980 0 0 {name=N6 l=20n nfin=96}
C {lab_pin.sym} 180 1950 0 0 {name=l41 lab=TI}
C {lab_pin.sym} 140 1980 0 0 {name=l42 lab=EN}
C {lab_pin.sym} 180 2010 0 0 {name=l43 lab=TS}
C {lab_pin.sym} 180 1980 0 0 {name=l44 lab=VSS}
T {96 fins above the tail, so the tail stays an exact mirror} 200 1970 0 0 0.2 0.2 {}
C {nfet.sym} 160 2100 0 0 {name=N7 l=20n nfin=48}
C {lab_pin.sym} 180 2070 0 0 {name=l45 lab=TS}
C {lab_pin.sym} 140 2100 0 0 {name=l46 lab=VBN}
C {lab_pin.sym} 180 2130 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 180 2100 0 0 {name=l48 lab=VSS}
T {48 fins give 134 uA a side} 200 2090 0 0 0.2 0.2 {}

T {idle current while disabled} 680 1380 0 0 0.3 0.3 {}
C {nfet.sym} 720 1500 0 0 {name=N8 l=20n nfin=48}
C {lab_pin.sym} 740 1470 0 0 {name=l49 lab=INJP}
C {lab_pin.sym} 700 1500 0 0 {name=l50 lab=ENB}
C {lab_pin.sym} 740 1530 0 0 {name=l51 lab=TD}
C {lab_pin.sym} 740 1500 0 0 {name=l52 lab=VSS}
T {take the tail current while EN is low so n0 keeps its bias} 760 1490 0 0 0.2 0.2 {}
C {nfet.sym} 720 1620 0 0 {name=N9 l=20n nfin=48}
C {lab_pin.sym} 740 1590 0 0 {name=l53 lab=INJN}
C {lab_pin.sym} 700 1620 0 0 {name=l54 lab=ENB}
C {lab_pin.sym} 740 1650 0 0 {name=l55 lab=TD}
C {lab_pin.sym} 740 1620 0 0 {name=l56 lab=VSS}
T {matches the other side} 760 1610 0 0 0.2 0.2 {}
C {nfet.sym} 720 1740 0 0 {name=N10 l=20n nfin=48}
C {lab_pin.sym} 740 1710 0 0 {name=l57 lab=TD}
C {lab_pin.sym} 700 1740 0 0 {name=l58 lab=VBN}
C {lab_pin.sym} 740 1770 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 740 1740 0 0 {name=l60 lab=VSS}
T {48 fins, same current as the injection tail} 760 1730 0 0 0.2 0.2 {}
C {pfet.sym} 720 1860 0 0 {name=N11 l=20n nfin=1}
C {lab_pin.sym} 740 1830 0 0 {name=l61 lab=ENB}
C {lab_pin.sym} 700 1860 0 0 {name=l62 lab=EN}
C {lab_pin.sym} 740 1890 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 740 1860 0 0 {name=l64 lab=VDD}
T {1 fin, static EN level} 760 1850 0 0 0.2 0.2 {}
C {nfet.sym} 720 1980 0 0 {name=N12 l=20n nfin=1}
C {lab_pin.sym} 740 1950 0 0 {name=l65 lab=ENB}
C {lab_pin.sym} 700 1980 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 740 2010 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 740 1980 0 0 {name=l68 lab=VSS}
T {1 fin, static EN level} 760 1970 0 0 0.2 0.2 {}

T {wire loads} 1240 1380 0 0 0.3 0.3 {}
C {capa.sym} 1280 1500 0 0 {name=C3 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1280 1470 0 0 {name=l69 lab=FP}
C {lab_pin.sym} 1280 1530 0 0 {name=l70 lab=VSS}
C {capa.sym} 1280 1620 0 0 {name=C4 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1280 1590 0 0 {name=l71 lab=FN}
C {lab_pin.sym} 1280 1650 0 0 {name=l72 lab=VSS}
C {capa.sym} 1280 1740 0 0 {name=C5 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1280 1710 0 0 {name=l73 lab=AP}
C {lab_pin.sym} 1280 1770 0 0 {name=l74 lab=VSS}
C {capa.sym} 1280 1860 0 0 {name=C6 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1280 1830 0 0 {name=l75 lab=AN}
C {lab_pin.sym} 1280 1890 0 0 {name=l76 lab=VSS}
C {capa.sym} 1280 1980 0 0 {name=C7 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1280 1950 0 0 {name=l77 lab=TP1P}
C {lab_pin.sym} 1280 2010 0 0 {name=l78 lab=VSS}
C {capa.sym} 1280 2100 0 0 {name=C8 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1280 2070 0 0 {name=l79 lab=TP1N}
C {lab_pin.sym} 1280 2130 0 0 {name=l80 lab=VSS}
C {capa.sym} 1280 2220 0 0 {name=C9 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1280 2190 0 0 {name=l81 lab=TP1}
C {lab_pin.sym} 1280 2250 0 0 {name=l82 lab=VSS}
C {capa.sym} 1280 2340 0 0 {name=C10 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1280 2310 0 0 {name=l83 lab=TIP}
C {lab_pin.sym} 1280 2370 0 0 {name=l84 lab=VSS}
C {capa.sym} 1280 2460 0 0 {name=C11 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1280 2430 0 0 {name=l85 lab=TIN}
C {lab_pin.sym} 1280 2490 0 0 {name=l86 lab=VSS}
C {capa.sym} 1280 2580 0 0 {name=C12 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1280 2550 0 0 {name=l87 lab=TI}
C {lab_pin.sym} 1280 2610 0 0 {name=l88 lab=VSS}

C {capa.sym} 1840 1500 0 0 {name=C13 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1840 1470 0 0 {name=l89 lab=TS}
C {lab_pin.sym} 1840 1530 0 0 {name=l90 lab=VSS}
C {capa.sym} 1840 1620 0 0 {name=C14 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1840 1590 0 0 {name=l91 lab=TD}
C {lab_pin.sym} 1840 1650 0 0 {name=l92 lab=VSS}
C {capa.sym} 1840 1740 0 0 {name=C15 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1840 1710 0 0 {name=l93 lab=ENB}
C {lab_pin.sym} 1840 1770 0 0 {name=l94 lab=VSS}
C {capa.sym} 1840 1860 0 0 {name=C16 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1840 1830 0 0 {name=l95 lab=INJP}
C {lab_pin.sym} 1840 1890 0 0 {name=l96 lab=VSS}
C {capa.sym} 1840 1980 0 0 {name=C17 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1840 1950 0 0 {name=l97 lab=INJN}
C {lab_pin.sym} 1840 2010 0 0 {name=l98 lab=VSS}
