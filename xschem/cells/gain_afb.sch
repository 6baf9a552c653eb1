v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain_afb.sch  third-order interleaving active feedback gain stage} 0 -320 0 0 0.4 0.4 {}
T {Interleaving active feedback after "4-channel, 40 Gb/s front-end amplifier for parallel optical receiver in 0.18 um CMOS", section 2.2} 0 -285 0 0 0.25 0.25 {}
C {ipin.sym} 0 -240 0 0 {name=p1 lab=INP}
C {ipin.sym} 0 -210 0 0 {name=p2 lab=INN}
C {opin.sym} 0 -180 0 0 {name=p3 lab=OUTP}
C {opin.sym} 0 -150 0 0 {name=p4 lab=OUTN}
C {iopin.sym} 0 -120 0 0 {name=p5 lab=INJP}
C {iopin.sym} 0 -90 0 0 {name=p6 lab=INJN}
C {ipin.sym} 0 -60 0 0 {name=p7 lab=CAL}
C {iopin.sym} 0 -30 0 0 {name=p8 lab=VBN}
C {iopin.sym} 0 0 0 0 {name=p9 lab=VDD}
C {iopin.sym} 0 30 0 0 {name=p10 lab=VSS}

T {input pair into n0} 120 -120 0 0 0.3 0.3 {}
C {nfet.sym} 160 0 0 0 {name=N1 l=20n nfin=144}
C {lab_pin.sym} 180 -30 0 0 {name=l1 lab=INJN}
C {lab_pin.sym} 140 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 180 30 0 0 {name=l3 lab=TINP}
C {lab_pin.sym} 180 0 0 0 {name=l4 lab=VSS}
T {144 fins at 0.5 uA a fin for offset and headroom} 200 -10 0 0 0.2 0.2 {}
C {nfet.sym} 160 120 0 0 {name=N2 l=20n nfin=144}
C {lab_pin.sym} 180 90 0 0 {name=l5 lab=INJP}
C {lab_pin.sym} 140 120 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 180 150 0 0 {name=l7 lab=TINN}
C {lab_pin.sym} 180 120 0 0 {name=l8 lab=VSS}
T {matches the other side} 200 110 0 0 0.2 0.2 {}
C {res.sym} 160 240 0 0 {name=R1 value="\{250*res_scale\}" m=1}
C {lab_pin.sym} 160 210 0 0 {name=l9 lab=TINP}
C {lab_pin.sym} 160 270 0 0 {name=l10 lab=TIN}
T {sets G and linear range, 17 mV drop} 175 230 0 0 0.2 0.2 {}
C {res.sym} 160 360 0 0 {name=R2 value="\{250*res_scale\}" m=1}
C {lab_pin.sym} 160 330 0 0 {name=l11 lab=TINN}
C {lab_pin.sym} 160 390 0 0 {name=l12 lab=TIN}
T {matches the other side} 175 350 0 0 0.2 0.2 {}
C {nfet.sym} 160 480 0 0 {name=N3 l=20n nfin=24}
C {lab_pin.sym} 180 450 0 0 {name=l13 lab=TIN}
C {lab_pin.sym} 140 480 0 0 {name=l14 lab=GIN}
C {lab_pin.sym} 180 510 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 180 480 0 0 {name=l16 lab=VSS}
T {24 fins give 67 uA a side} 200 470 0 0 0.2 0.2 {}
C {res.sym} 160 600 0 0 {name=R3 value="\{810*res_scale\}" m=1}
C {lab_pin.sym} 160 570 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 160 630 0 0 {name=l18 lab=INJP}
T {0.19 V drop with input, feedback and dcoc currents} 175 590 0 0 0.2 0.2 {}
C {res.sym} 160 720 0 0 {name=R4 value="\{810*res_scale\}" m=1}
C {lab_pin.sym} 160 690 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 160 750 0 0 {name=l20 lab=INJN}
T {matches the other side} 175 710 0 0 0.2 0.2 {}

T {calibration steering} 680 -120 0 0 0.3 0.3 {}
C {nfet.sym} 720 0 0 0 {name=N4 l=20n nfin=16}
C {lab_pin.sym} 740 -30 0 0 {name=l21 lab=INP}
C {lab_pin.sym} 700 0 0 0 {name=l22 lab=CAL}
C {lab_pin.sym} 740 30 0 0 {name=l23 lab=INN}
C {lab_pin.sym} 740 0 0 0 {name=l24 lab=VSS}
T {16 fins, weak at 0.5 V, so the tails are steered too} 760 -10 0 0 0.2 0.2 {}
C {nfet.sym} 720 120 0 0 {name=N5 l=20n nfin=24}
C {lab_pin.sym} 740 90 0 0 {name=l25 lab=INJP}
C {lab_pin.sym} 700 120 0 0 {name=l26 lab=CAL}
C {lab_pin.sym} 740 150 0 0 {name=l27 lab=TDUMP}
C {lab_pin.sym} 740 120 0 0 {name=l28 lab=VSS}
T {24 fins take the input current while CAL is high} 760 110 0 0 0.2 0.2 {}
C {nfet.sym} 720 240 0 0 {name=N6 l=20n nfin=24}
C {lab_pin.sym} 740 210 0 0 {name=l29 lab=INJN}
C {lab_pin.sym} 700 240 0 0 {name=l30 lab=CAL}
C {lab_pin.sym} 740 270 0 0 {name=l31 lab=TDUMP}
C {lab_pin.sym} 740 240 0 0 {name=l32 lab=VSS}
T {matches the other side} 760 230 0 0 0.2 0.2 {}
C {nfet.sym} 720 360 0 0 {name=N7 l=20n nfin=24}
C {lab_pin.sym} 740 330 0 0 {name=l33 lab=TDUMP}
C {lab_pin.sym} 700 360 0 0 {name=l34 lab=GDUMP}
C {lab_pin.sym} 740 390 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 740 360 0 0 {name=l36 lab=VSS}
T {24 fins, same current as the input tail} 760 350 0 0 0.2 0.2 {}
C {nfet.sym} 720 480 0 0 {name=N8 l=20n nfin=1}
C {lab_pin.sym} 740 450 0 0 {name=l37 lab=VBN}
C {lab_pin.sym} 700 480 0 0 {name=l38 lab=CALB}
C {lab_pin.sym} 740 510 0 0 {name=l39 lab=GIN}
C {lab_pin.sym} 740 480 0 0 {name=l40 lab=VSS}
T {1 fin passes VBN to the active tail gate} 760 470 0 0 0.2 0.2 {}
C {nfet.sym} 720 600 0 0 {name=N9 l=20n nfin=1}
C {lab_pin.sym} 740 570 0 0 {name=l41 lab=GIN}
C {lab_pin.sym} 700 600 0 0 {name=l42 lab=CAL}
C {lab_pin.sym} 740 630 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 740 600 0 0 {name=l44 lab=VSS}
T {1 fin holds the idle tail off} 760 590 0 0 0.2 0.2 {}
C {nfet.sym} 720 720 0 0 {name=N10 l=20n nfin=1}
C {lab_pin.sym} 740 690 0 0 {name=l45 lab=VBN}
C {lab_pin.sym} 700 720 0 0 {name=l46 lab=CAL}
C {lab_pin.sym} 740 750 0 0 {name=l47 lab=GDUMP}
C {lab_pin.sym} 740 720 0 0 {name=l48 lab=VSS}
T {1 fin passes VBN to the active tail gate} 760 710 0 0 0.2 0.2 {}
C {nfet.sym} 720 840 0 0 {name=N11 l=20n nfin=1}
C {lab_pin.sym} 740 810 0 0 {name=l49 lab=GDUMP}
C {lab_pin.sym} 700 840 0 0 {name=l50 lab=CALB}
C {lab_pin.sym} 740 870 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 740 840 0 0 {name=l52 lab=VSS}
T {1 fin holds the idle tail off} 760 830 0 0 0.2 0.2 {}
C {pfet.sym} 720 960 0 0 {name=N12 l=20n nfin=1}
C {lab_pin.sym} 740 930 0 0 {name=l53 lab=CALB}
C {lab_pin.sym} 700 960 0 0 {name=l54 lab=CAL}
C {lab_pin.sym} 740 990 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 740 960 0 0 {name=l56 lab=VDD}
T {1 fin, static CAL level} 760 950 0 0 0.2 0.2 {}
C {nfet.sym} 720 1080 0 0 {name=N13 l=20n nfin=1}
C {lab_pin.sym} 740 1050 0 0 {name=l57 lab=CALB}
C {lab_pin.sym} 700 1080 0 0 {name=l58 lab=CAL}
C {lab_pin.sym} 740 1110 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 740 1080 0 0 {name=l60 lab=VSS}
T {1 fin, static CAL level} 760 1070 0 0 0.2 0.2 {}

T {feedback n2 to n0} 1240 -120 0 0 0.3 0.3 {}
C {nfet.sym} 1280 0 0 0 {name=N14 l=20n nfin=48}
C {lab_pin.sym} 1300 -30 0 0 {name=l61 lab=INJP}
C {lab_pin.sym} 1260 0 0 0 {name=l62 lab=N2P}
C {lab_pin.sym} 1300 30 0 0 {name=l63 lab=TF0P}
C {lab_pin.sym} 1300 0 0 0 {name=l64 lab=VSS}
T {48 fins keep the tails above 0.15 V at full swing} 1320 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1280 120 0 0 {name=N15 l=20n nfin=48}
C {lab_pin.sym} 1300 90 0 0 {name=l65 lab=INJN}
C {lab_pin.sym} 1260 120 0 0 {name=l66 lab=N2N}
C {lab_pin.sym} 1300 150 0 0 {name=l67 lab=TF0N}
C {lab_pin.sym} 1300 120 0 0 {name=l68 lab=VSS}
T {matches the other side} 1320 110 0 0 0.2 0.2 {}
C {nfet.sym} 1280 240 0 0 {name=N16 l=20n nfin=6}
C {lab_pin.sym} 1300 210 0 0 {name=l69 lab=TF0P}
C {lab_pin.sym} 1260 240 0 0 {name=l70 lab=VBN}
C {lab_pin.sym} 1300 270 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1300 240 0 0 {name=l72 lab=VSS}
T {6 fins, 34 uA a side} 1320 230 0 0 0.2 0.2 {}
C {nfet.sym} 1280 360 0 0 {name=N17 l=20n nfin=6}
C {lab_pin.sym} 1300 330 0 0 {name=l73 lab=TF0N}
C {lab_pin.sym} 1260 360 0 0 {name=l74 lab=VBN}
C {lab_pin.sym} 1300 390 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1300 360 0 0 {name=l76 lab=VSS}
T {matches the other side} 1320 350 0 0 0.2 0.2 {}
C {res.sym} 1280 480 0 0 {name=R5 value="\{7k*res_scale\}" m=1}
C {lab_pin.sym} 1280 450 0 0 {name=l77 lab=TF0P}
C {lab_pin.sym} 1280 510 0 0 {name=l78 lab=TF0N}
T {sets Af into n0 and holds it over corners} 1295 470 0 0 0.2 0.2 {}

T {stage n0 to n1} 1800 -120 0 0 0.3 0.3 {}
C {nfet.sym} 1840 0 0 0 {name=N18 l=20n nfin=72}
C {lab_pin.sym} 1860 -30 0 0 {name=l79 lab=N1N}
C {lab_pin.sym} 1820 0 0 0 {name=l80 lab=INJP}
C {lab_pin.sym} 1860 30 0 0 {name=l81 lab=T1P}
C {lab_pin.sym} 1860 0 0 0 {name=l82 lab=VSS}
T {72 fins at 0.9 uA a fin} 1880 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1840 120 0 0 {name=N19 l=20n nfin=72}
C {lab_pin.sym} 1860 90 0 0 {name=l83 lab=N1P}
C {lab_pin.sym} 1820 120 0 0 {name=l84 lab=INJN}
C {lab_pin.sym} 1860 150 0 0 {name=l85 lab=T1N}
C {lab_pin.sym} 1860 120 0 0 {name=l86 lab=VSS}
T {matches the other side} 1880 110 0 0 0.2 0.2 {}
C {res.sym} 1840 240 0 0 {name=R6 value="\{450*res_scale\}" m=1}
C {lab_pin.sym} 1840 210 0 0 {name=l87 lab=T1P}
C {lab_pin.sym} 1840 270 0 0 {name=l88 lab=T1}
T {sets A1, 30 mV drop} 1855 230 0 0 0.2 0.2 {}
C {res.sym} 1840 360 0 0 {name=R7 value="\{450*res_scale\}" m=1}
C {lab_pin.sym} 1840 330 0 0 {name=l89 lab=T1N}
C {lab_pin.sym} 1840 390 0 0 {name=l90 lab=T1}
T {matches the other side} 1855 350 0 0 0.2 0.2 {}
C {nfet.sym} 1840 480 0 0 {name=N20 l=20n nfin=24}
C {lab_pin.sym} 1860 450 0 0 {name=l91 lab=T1}
C {lab_pin.sym} 1820 480 0 0 {name=l92 lab=VBN}
C {lab_pin.sym} 1860 510 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 1860 480 0 0 {name=l94 lab=VSS}
T {24 fins give 67 uA a side} 1880 470 0 0 0.2 0.2 {}
C {res.sym} 1840 600 0 0 {name=R8 value="\{1.89k*res_scale\}" m=1}
C {lab_pin.sym} 1840 570 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 1840 630 0 0 {name=l96 lab=N1P}
T {0.19 V drop with forward and feedback currents} 1855 590 0 0 0.2 0.2 {}
C {res.sym} 1840 720 0 0 {name=R9 value="\{1.89k*res_scale\}" m=1}
C {lab_pin.sym} 1840 690 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1840 750 0 0 {name=l98 lab=N1N}
T {matches the other side} 1855 710 0 0 0.2 0.2 {}

T {feedback n3 to n1} 120 1380 0 0 0.3 0.3 {}
C {nfet.sym} 160 1500 0 0 {name=N21 l=20n nfin=72}
C {lab_pin.sym} 180 1470 0 0 {name=l99 lab=N1P}
C {lab_pin.sym} 140 1500 0 0 {name=l100 lab=OUTP}
C {lab_pin.sym} 180 1530 0 0 {name=l101 lab=TF1P}
C {lab_pin.sym} 180 1500 0 0 {name=l102 lab=VSS}
T {72 fins keep the tails above 0.15 V at full swing} 200 1490 0 0 0.2 0.2 {}
C {nfet.sym} 160 1620 0 0 {name=N22 l=20n nfin=72}
C {lab_pin.sym} 180 1590 0 0 {name=l103 lab=N1N}
C {lab_pin.sym} 140 1620 0 0 {name=l104 lab=OUTN}
C {lab_pin.sym} 180 1650 0 0 {name=l105 lab=TF1N}
C {lab_pin.sym} 180 1620 0 0 {name=l106 lab=VSS}
T {matches the other side} 200 1610 0 0 0.2 0.2 {}
C {nfet.sym} 160 1740 0 0 {name=N23 l=20n nfin=6}
C {lab_pin.sym} 180 1710 0 0 {name=l107 lab=TF1P}
C {lab_pin.sym} 140 1740 0 0 {name=l108 lab=VBN}
C {lab_pin.sym} 180 1770 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 180 1740 0 0 {name=l110 lab=VSS}
T {6 fins, 34 uA a side} 200 1730 0 0 0.2 0.2 {}
C {nfet.sym} 160 1860 0 0 {name=N24 l=20n nfin=6}
C {lab_pin.sym} 180 1830 0 0 {name=l111 lab=TF1N}
C {lab_pin.sym} 140 1860 0 0 {name=l112 lab=VBN}
C {lab_pin.sym} 180 1890 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 180 1860 0 0 {name=l114 lab=VSS}
T {matches the other side} 200 1850 0 0 0.2 0.2 {}
C {res.sym} 160 1980 0 0 {name=R10 value="\{10k*res_scale\}" m=1}
C {lab_pin.sym} 160 1950 0 0 {name=l115 lab=TF1P}
C {lab_pin.sym} 160 2010 0 0 {name=l116 lab=TF1N}
T {sets Af into n1 and holds it over corners} 175 1970 0 0 0.2 0.2 {}

T {stage n1 to n2} 680 1380 0 0 0.3 0.3 {}
C {nfet.sym} 720 1500 0 0 {name=N25 l=20n nfin=72}
C {lab_pin.sym} 740 1470 0 0 {name=l117 lab=N2N}
C {lab_pin.sym} 700 1500 0 0 {name=l118 lab=N1P}
C {lab_pin.sym} 740 1530 0 0 {name=l119 lab=T2P}
C {lab_pin.sym} 740 1500 0 0 {name=l120 lab=VSS}
T {72 fins at 0.9 uA a fin} 760 1490 0 0 0.2 0.2 {}
C {nfet.sym} 720 1620 0 0 {name=N26 l=20n nfin=72}
C {lab_pin.sym} 740 1590 0 0 {name=l121 lab=N2P}
C {lab_pin.sym} 700 1620 0 0 {name=l122 lab=N1N}
C {lab_pin.sym} 740 1650 0 0 {name=l123 lab=T2N}
C {lab_pin.sym} 740 1620 0 0 {name=l124 lab=VSS}
T {matches the other side} 760 1610 0 0 0.2 0.2 {}
C {res.sym} 720 1740 0 0 {name=R11 value="\{625*res_scale\}" m=1}
C {lab_pin.sym} 720 1710 0 0 {name=l125 lab=T2P}
C {lab_pin.sym} 720 1770 0 0 {name=l126 lab=T2}
T {sets A2, 42 mV drop} 735 1730 0 0 0.2 0.2 {}
C {res.sym} 720 1860 0 0 {name=R12 value="\{625*res_scale\}" m=1}
C {lab_pin.sym} 720 1830 0 0 {name=l127 lab=T2N}
C {lab_pin.sym} 720 1890 0 0 {name=l128 lab=T2}
T {matches the other side} 735 1850 0 0 0.2 0.2 {}
C {nfet.sym} 720 1980 0 0 {name=N27 l=20n nfin=24}
C {lab_pin.sym} 740 1950 0 0 {name=l129 lab=T2}
C {lab_pin.sym} 700 1980 0 0 {name=l130 lab=VBN}
C {lab_pin.sym} 740 2010 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 740 1980 0 0 {name=l132 lab=VSS}
T {24 fins give 67 uA a side} 760 1970 0 0 0.2 0.2 {}
C {res.sym} 720 2100 0 0 {name=R13 value="\{2.83k*res_scale\}" m=1}
C {lab_pin.sym} 720 2070 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 720 2130 0 0 {name=l134 lab=N2P}
T {0.19 V drop at 67 uA} 735 2090 0 0 0.2 0.2 {}
C {res.sym} 720 2220 0 0 {name=R14 value="\{2.83k*res_scale\}" m=1}
C {lab_pin.sym} 720 2190 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 720 2250 0 0 {name=l136 lab=N2N}
T {matches the other side} 735 2210 0 0 0.2 0.2 {}

T {stage n2 to n3} 1240 1380 0 0 0.3 0.3 {}
C {nfet.sym} 1280 1500 0 0 {name=N28 l=20n nfin=96}
C {lab_pin.sym} 1300 1470 0 0 {name=l137 lab=OUTN}
C {lab_pin.sym} 1260 1500 0 0 {name=l138 lab=N2P}
C {lab_pin.sym} 1300 1530 0 0 {name=l139 lab=T3P}
C {lab_pin.sym} 1300 1500 0 0 {name=l140 lab=VSS}
T {96 fins drive both summer input pairs} 1320 1490 0 0 0.2 0.2 {}
C {nfet.sym} 1280 1620 0 0 {name=N29 l=20n nfin=96}
C {lab_pin.sym} 1300 1590 0 0 {name=l141 lab=OUTP}
C {lab_pin.sym} 1260 1620 0 0 {name=l142 lab=N2N}
C {lab_pin.sym} 1300 1650 0 0 {name=l143 lab=T3N}
C {lab_pin.sym} 1300 1620 0 0 {name=l144 lab=VSS}
T {matches the other side} 1320 1610 0 0 0.2 0.2 {}
C {res.sym} 1280 1740 0 0 {name=R15 value="\{125*res_scale\}" m=1}
C {lab_pin.sym} 1280 1710 0 0 {name=l145 lab=T3P}
C {lab_pin.sym} 1280 1770 0 0 {name=l146 lab=T3}
T {sets A3, 17 mV drop} 1295 1730 0 0 0.2 0.2 {}
C {res.sym} 1280 1860 0 0 {name=R16 value="\{125*res_scale\}" m=1}
C {lab_pin.sym} 1280 1830 0 0 {name=l147 lab=T3N}
C {lab_pin.sym} 1280 1890 0 0 {name=l148 lab=T3}
T {matches the other side} 1295 1850 0 0 0.2 0.2 {}
C {nfet.sym} 1280 1980 0 0 {name=N30 l=20n nfin=48}
C {lab_pin.sym} 1300 1950 0 0 {name=l149 lab=T3}
C {lab_pin.sym} 1260 1980 0 0 {name=l150 lab=VBN}
C {lab_pin.sym} 1300 2010 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1300 1980 0 0 {name=l152 lab=VSS}
T {48 fins give 134 uA a side} 1320 1970 0 0 0.2 0.2 {}
C {res.sym} 1280 2100 0 0 {name=R17 value="\{1.42k*res_scale\}" m=1}
C {lab_pin.sym} 1280 2070 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 1280 2130 0 0 {name=l154 lab=OUTP}
T {0.19 V drop at 134 uA} 1295 2090 0 0 0.2 0.2 {}
C {res.sym} 1280 2220 0 0 {name=R18 value="\{1.42k*res_scale\}" m=1}
C {lab_pin.sym} 1280 2190 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 1280 2250 0 0 {name=l156 lab=OUTN}
T {matches the other side} 1295 2210 0 0 0.2 0.2 {}
C {res.sym} 1280 2340 0 0 {name=R19 value="\{2.5k*res_scale\}" m=1}
C {lab_pin.sym} 1280 2310 0 0 {name=l157 lab=OUTP}
C {lab_pin.sym} 1280 2370 0 0 {name=l158 lab=OUTN}
T {limits the output to 0.3 to 0.45 Vppd over corners} 1295 2330 0 0 0.2 0.2 {}

T {replica of the input pair} 2360 -120 0 0 0.3 0.3 {}
T {Never biased, with drains crossed. Under CAL the off pair still passes the CTLE output into n0 through its gate-drain} 2360 -95 0 0 0.2 0.2 {}
T {capacitance and by conducting at the signal peaks, because its source floats. The replica carries the same currents} 2360 -80 0 0 0.2 0.2 {}
T {into the opposite side.} 2360 -65 0 0 0.2 0.2 {}
C {nfet.sym} 2400 0 0 0 {name=N31 l=20n nfin=144}
C {lab_pin.sym} 2420 -30 0 0 {name=l215 lab=INJP}
C {lab_pin.sym} 2380 0 0 0 {name=l216 lab=INP}
C {lab_pin.sym} 2420 30 0 0 {name=l217 lab=TRP}
C {lab_pin.sym} 2420 0 0 0 {name=l218 lab=VSS}
T {144 fins copy N1, drain crossed} 2440 -10 0 0 0.2 0.2 {}
C {nfet.sym} 2400 120 0 0 {name=N32 l=20n nfin=144}
C {lab_pin.sym} 2420 90 0 0 {name=l219 lab=INJN}
C {lab_pin.sym} 2380 120 0 0 {name=l220 lab=INN}
C {lab_pin.sym} 2420 150 0 0 {name=l221 lab=TRN}
C {lab_pin.sym} 2420 120 0 0 {name=l222 lab=VSS}
T {matches the other side} 2440 110 0 0 0.2 0.2 {}
C {res.sym} 2400 240 0 0 {name=R20 value="\{250*res_scale\}" m=1}
C {lab_pin.sym} 2400 210 0 0 {name=l223 lab=TRP}
C {lab_pin.sym} 2400 270 0 0 {name=l224 lab=TR}
T {copies R1, so the sources move alike} 2415 230 0 0 0.2 0.2 {}
C {res.sym} 2400 360 0 0 {name=R21 value="\{250*res_scale\}" m=1}
C {lab_pin.sym} 2400 330 0 0 {name=l225 lab=TRN}
C {lab_pin.sym} 2400 390 0 0 {name=l226 lab=TR}
T {matches the other side} 2415 350 0 0 0.2 0.2 {}
C {nfet.sym} 2400 480 0 0 {name=N33 l=20n nfin=24}
C {lab_pin.sym} 2420 450 0 0 {name=l227 lab=TR}
C {lab_pin.sym} 2380 480 0 0 {name=l228 lab=VSS}
C {lab_pin.sym} 2420 510 0 0 {name=l229 lab=VSS}
C {lab_pin.sym} 2420 480 0 0 {name=l230 lab=VSS}
T {24 fins, always off, leaks as the idle tail N3} 2440 470 0 0 0.2 0.2 {}

T {wire loads} 1800 1380 0 0 0.3 0.3 {}
C {capa.sym} 1840 1500 0 0 {name=C1 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1840 1470 0 0 {name=l159 lab=INJP}
C {lab_pin.sym} 1840 1530 0 0 {name=l160 lab=VSS}
C {capa.sym} 1840 1620 0 0 {name=C2 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1840 1590 0 0 {name=l161 lab=INJN}
C {lab_pin.sym} 1840 1650 0 0 {name=l162 lab=VSS}
C {capa.sym} 1840 1740 0 0 {name=C3 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1840 1710 0 0 {name=l163 lab=N1P}
C {lab_pin.sym} 1840 1770 0 0 {name=l164 lab=VSS}
C {capa.sym} 1840 1860 0 0 {name=C4 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1840 1830 0 0 {name=l165 lab=N1N}
C {lab_pin.sym} 1840 1890 0 0 {name=l166 lab=VSS}
C {capa.sym} 1840 1980 0 0 {name=C5 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1840 1950 0 0 {name=l167 lab=N2P}
C {lab_pin.sym} 1840 2010 0 0 {name=l168 lab=VSS}
C {capa.sym} 1840 2100 0 0 {name=C6 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1840 2070 0 0 {name=l169 lab=N2N}
C {lab_pin.sym} 1840 2130 0 0 {name=l170 lab=VSS}
C {capa.sym} 1840 2220 0 0 {name=C7 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1840 2190 0 0 {name=l171 lab=OUTP}
C {lab_pin.sym} 1840 2250 0 0 {name=l172 lab=VSS}
C {capa.sym} 1840 2340 0 0 {name=C8 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1840 2310 0 0 {name=l173 lab=OUTN}
C {lab_pin.sym} 1840 2370 0 0 {name=l174 lab=VSS}
C {capa.sym} 1840 2460 0 0 {name=C9 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1840 2430 0 0 {name=l175 lab=GIN}
C {lab_pin.sym} 1840 2490 0 0 {name=l176 lab=VSS}
C {capa.sym} 1840 2580 0 0 {name=C10 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1840 2550 0 0 {name=l177 lab=GDUMP}
C {lab_pin.sym} 1840 2610 0 0 {name=l178 lab=VSS}
C {capa.sym} 1840 2700 0 0 {name=C11 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1840 2670 0 0 {name=l179 lab=CALB}
C {lab_pin.sym} 1840 2730 0 0 {name=l180 lab=VSS}
C {capa.sym} 1840 2820 0 0 {name=C12 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1840 2790 0 0 {name=l181 lab=TDUMP}
C {lab_pin.sym} 1840 2850 0 0 {name=l182 lab=VSS}

C {capa.sym} 2400 1500 0 0 {name=C13 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2400 1470 0 0 {name=l183 lab=TINP}
C {lab_pin.sym} 2400 1530 0 0 {name=l184 lab=VSS}
C {capa.sym} 2400 1620 0 0 {name=C14 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2400 1590 0 0 {name=l185 lab=TINN}
C {lab_pin.sym} 2400 1650 0 0 {name=l186 lab=VSS}
C {capa.sym} 2400 1740 0 0 {name=C15 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2400 1710 0 0 {name=l187 lab=TIN}
C {lab_pin.sym} 2400 1770 0 0 {name=l188 lab=VSS}
C {capa.sym} 2400 1860 0 0 {name=C16 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2400 1830 0 0 {name=l189 lab=TF0P}
C {lab_pin.sym} 2400 1890 0 0 {name=l190 lab=VSS}
C {capa.sym} 2400 1980 0 0 {name=C17 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2400 1950 0 0 {name=l191 lab=TF0N}
C {lab_pin.sym} 2400 2010 0 0 {name=l192 lab=VSS}
C {capa.sym} 2400 2100 0 0 {name=C18 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2400 2070 0 0 {name=l193 lab=T1P}
C {lab_pin.sym} 2400 2130 0 0 {name=l194 lab=VSS}
C {capa.sym} 2400 2220 0 0 {name=C19 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2400 2190 0 0 {name=l195 lab=T1N}
C {lab_pin.sym} 2400 2250 0 0 {name=l196 lab=VSS}
C {capa.sym} 2400 2340 0 0 {name=C20 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2400 2310 0 0 {name=l197 lab=T1}
C {lab_pin.sym} 2400 2370 0 0 {name=l198 lab=VSS}
C {capa.sym} 2400 2460 0 0 {name=C21 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2400 2430 0 0 {name=l199 lab=TF1P}
C {lab_pin.sym} 2400 2490 0 0 {name=l200 lab=VSS}
C {capa.sym} 2400 2580 0 0 {name=C22 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2400 2550 0 0 {name=l201 lab=TF1N}
C {lab_pin.sym} 2400 2610 0 0 {name=l202 lab=VSS}
C {capa.sym} 2400 2700 0 0 {name=C23 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2400 2670 0 0 {name=l203 lab=T2P}
C {lab_pin.sym} 2400 2730 0 0 {name=l204 lab=VSS}
C {capa.sym} 2400 2820 0 0 {name=C24 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2400 2790 0 0 {name=l205 lab=T2N}
C {lab_pin.sym} 2400 2850 0 0 {name=l206 lab=VSS}
C {capa.sym} 2400 2940 0 0 {name=C25 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2400 2910 0 0 {name=l207 lab=T2}
C {lab_pin.sym} 2400 2970 0 0 {name=l208 lab=VSS}
C {capa.sym} 2400 3060 0 0 {name=C26 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2400 3030 0 0 {name=l209 lab=T3P}
C {lab_pin.sym} 2400 3090 0 0 {name=l210 lab=VSS}
C {capa.sym} 2400 3180 0 0 {name=C27 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2400 3150 0 0 {name=l211 lab=T3N}
C {lab_pin.sym} 2400 3210 0 0 {name=l212 lab=VSS}
C {capa.sym} 2400 3300 0 0 {name=C28 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2400 3270 0 0 {name=l213 lab=T3}
C {lab_pin.sym} 2400 3330 0 0 {name=l214 lab=VSS}
C {capa.sym} 2400 3420 0 0 {name=C29 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2400 3390 0 0 {name=l231 lab=TRP}
C {lab_pin.sym} 2400 3450 0 0 {name=l232 lab=VSS}
C {capa.sym} 2400 3540 0 0 {name=C30 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2400 3510 0 0 {name=l233 lab=TRN}
C {lab_pin.sym} 2400 3570 0 0 {name=l234 lab=VSS}
C {capa.sym} 2400 3660 0 0 {name=C31 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2400 3630 0 0 {name=l235 lab=TR}
C {lab_pin.sym} 2400 3690 0 0 {name=l236 lab=VSS}
