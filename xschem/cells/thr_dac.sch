v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {thr_dac.sch  error slicer threshold, 0 to 150 mV} 0 -500 0 0 0.4 0.4 {}
C {ipin.sym} 0 -420 0 0 {name=p1 lab=T0}
C {ipin.sym} 0 -390 0 0 {name=p2 lab=T1}
C {ipin.sym} 0 -360 0 0 {name=p3 lab=T2}
C {ipin.sym} 0 -330 0 0 {name=p4 lab=T3}
C {ipin.sym} 0 -300 0 0 {name=p5 lab=T4}
C {ipin.sym} 0 -270 0 0 {name=p6 lab=T5}
C {opin.sym} 0 -240 0 0 {name=p7 lab=THP}
C {opin.sym} 0 -210 0 0 {name=p8 lab=THN}
C {iopin.sym} 0 -180 0 0 {name=p9 lab=VDD}
C {iopin.sym} 0 -150 0 0 {name=p10 lab=VSS}
T {THP-THN is T5..T0 times 2.37 mV at 0.70 V, 0 to 149 mV, and scales with VDD.} 600 -420 0 0 0.25 0.25 {}
T {THP rises and THN falls by half a step each, so the pair CM holds at 0.50 V.} 600 -396 0 0 0.25 0.25 {}
T {The outputs see about 8.7 kohm and draw no DC current from the slicer.} 600 -372 0 0 0.25 0.25 {}

T {bit 0 drivers} 160 -120 0 0 0.3 0.3 {}
C {pfet.sym} 200 0 0 0 {name=N1 l=20n nfin=1}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=T0B}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=T0}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {Ron under 1 % of its resistor} 240 -10 0 0 0.2 0.2 {}
C {nfet.sym} 200 150 0 0 {name=N2 l=20n nfin=1}
C {lab_pin.sym} 220 120 0 0 {name=l5 lab=T0B}
C {lab_pin.sym} 180 150 0 0 {name=l6 lab=T0}
C {lab_pin.sym} 220 180 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 150 0 0 {name=l8 lab=VSS}
T {matches N1} 240 140 0 0 0.2 0.2 {}
C {pfet.sym} 200 300 0 0 {name=N3 l=20n nfin=1}
C {lab_pin.sym} 220 270 0 0 {name=l9 lab=T0D}
C {lab_pin.sym} 180 300 0 0 {name=l10 lab=T0B}
C {lab_pin.sym} 220 330 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 220 300 0 0 {name=l12 lab=VDD}
T {matches N1} 240 290 0 0 0.2 0.2 {}
C {nfet.sym} 200 450 0 0 {name=N4 l=20n nfin=1}
C {lab_pin.sym} 220 420 0 0 {name=l13 lab=T0D}
C {lab_pin.sym} 180 450 0 0 {name=l14 lab=T0B}
C {lab_pin.sym} 220 480 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 450 0 0 {name=l16 lab=VSS}
T {matches N1} 240 440 0 0 0.2 0.2 {}

T {bit 1 drivers} 780 -120 0 0 0.3 0.3 {}
C {pfet.sym} 820 0 0 0 {name=N5 l=20n nfin=1}
C {lab_pin.sym} 840 -30 0 0 {name=l17 lab=T1B}
C {lab_pin.sym} 800 0 0 0 {name=l18 lab=T1}
C {lab_pin.sym} 840 30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 840 0 0 0 {name=l20 lab=VDD}
T {Ron under 1 % of its resistor} 860 -10 0 0 0.2 0.2 {}
C {nfet.sym} 820 150 0 0 {name=N6 l=20n nfin=1}
C {lab_pin.sym} 840 120 0 0 {name=l21 lab=T1B}
C {lab_pin.sym} 800 150 0 0 {name=l22 lab=T1}
C {lab_pin.sym} 840 180 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 840 150 0 0 {name=l24 lab=VSS}
T {matches N5} 860 140 0 0 0.2 0.2 {}
C {pfet.sym} 820 300 0 0 {name=N7 l=20n nfin=1}
C {lab_pin.sym} 840 270 0 0 {name=l25 lab=T1D}
C {lab_pin.sym} 800 300 0 0 {name=l26 lab=T1B}
C {lab_pin.sym} 840 330 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 840 300 0 0 {name=l28 lab=VDD}
T {matches N5} 860 290 0 0 0.2 0.2 {}
C {nfet.sym} 820 450 0 0 {name=N8 l=20n nfin=1}
C {lab_pin.sym} 840 420 0 0 {name=l29 lab=T1D}
C {lab_pin.sym} 800 450 0 0 {name=l30 lab=T1B}
C {lab_pin.sym} 840 480 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 840 450 0 0 {name=l32 lab=VSS}
T {matches N5} 860 440 0 0 0.2 0.2 {}

T {bit 2 drivers} 1400 -120 0 0 0.3 0.3 {}
C {pfet.sym} 1440 0 0 0 {name=N9 l=20n nfin=1}
C {lab_pin.sym} 1460 -30 0 0 {name=l33 lab=T2B}
C {lab_pin.sym} 1420 0 0 0 {name=l34 lab=T2}
C {lab_pin.sym} 1460 30 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1460 0 0 0 {name=l36 lab=VDD}
T {Ron under 1 % of its resistor} 1480 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1440 150 0 0 {name=N10 l=20n nfin=1}
C {lab_pin.sym} 1460 120 0 0 {name=l37 lab=T2B}
C {lab_pin.sym} 1420 150 0 0 {name=l38 lab=T2}
C {lab_pin.sym} 1460 180 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1460 150 0 0 {name=l40 lab=VSS}
T {matches N9} 1480 140 0 0 0.2 0.2 {}
C {pfet.sym} 1440 300 0 0 {name=N11 l=20n nfin=1}
C {lab_pin.sym} 1460 270 0 0 {name=l41 lab=T2D}
C {lab_pin.sym} 1420 300 0 0 {name=l42 lab=T2B}
C {lab_pin.sym} 1460 330 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1460 300 0 0 {name=l44 lab=VDD}
T {matches N9} 1480 290 0 0 0.2 0.2 {}
C {nfet.sym} 1440 450 0 0 {name=N12 l=20n nfin=1}
C {lab_pin.sym} 1460 420 0 0 {name=l45 lab=T2D}
C {lab_pin.sym} 1420 450 0 0 {name=l46 lab=T2B}
C {lab_pin.sym} 1460 480 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1460 450 0 0 {name=l48 lab=VSS}
T {matches N9} 1480 440 0 0 0.2 0.2 {}

T {bit 3 drivers} 2020 -120 0 0 0.3 0.3 {}
C {pfet.sym} 2060 0 0 0 {name=N13 l=20n nfin=1}
C {lab_pin.sym} 2080 -30 0 0 {name=l49 lab=T3B}
C {lab_pin.sym} 2040 0 0 0 {name=l50 lab=T3}
C {lab_pin.sym} 2080 30 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l52 lab=VDD}
T {Ron under 1 % of its resistor} 2100 -10 0 0 0.2 0.2 {}
C {nfet.sym} 2060 150 0 0 {name=N14 l=20n nfin=1}
C {lab_pin.sym} 2080 120 0 0 {name=l53 lab=T3B}
C {lab_pin.sym} 2040 150 0 0 {name=l54 lab=T3}
C {lab_pin.sym} 2080 180 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 2080 150 0 0 {name=l56 lab=VSS}
T {matches N13} 2100 140 0 0 0.2 0.2 {}
C {pfet.sym} 2060 300 0 0 {name=N15 l=20n nfin=1}
C {lab_pin.sym} 2080 270 0 0 {name=l57 lab=T3D}
C {lab_pin.sym} 2040 300 0 0 {name=l58 lab=T3B}
C {lab_pin.sym} 2080 330 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 2080 300 0 0 {name=l60 lab=VDD}
T {matches N13} 2100 290 0 0 0.2 0.2 {}
C {nfet.sym} 2060 450 0 0 {name=N16 l=20n nfin=1}
C {lab_pin.sym} 2080 420 0 0 {name=l61 lab=T3D}
C {lab_pin.sym} 2040 450 0 0 {name=l62 lab=T3B}
C {lab_pin.sym} 2080 480 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2080 450 0 0 {name=l64 lab=VSS}
T {matches N13} 2100 440 0 0 0.2 0.2 {}

T {bit 4 drivers} 160 680 0 0 0.3 0.3 {}
C {pfet.sym} 200 800 0 0 {name=N17 l=20n nfin=2}
C {lab_pin.sym} 220 770 0 0 {name=l65 lab=T4B}
C {lab_pin.sym} 180 800 0 0 {name=l66 lab=T4}
C {lab_pin.sym} 220 830 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 220 800 0 0 {name=l68 lab=VDD}
T {Ron under 1 % of its resistor} 240 790 0 0 0.2 0.2 {}
C {nfet.sym} 200 950 0 0 {name=N18 l=20n nfin=2}
C {lab_pin.sym} 220 920 0 0 {name=l69 lab=T4B}
C {lab_pin.sym} 180 950 0 0 {name=l70 lab=T4}
C {lab_pin.sym} 220 980 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 220 950 0 0 {name=l72 lab=VSS}
T {matches N17} 240 940 0 0 0.2 0.2 {}
C {pfet.sym} 200 1100 0 0 {name=N19 l=20n nfin=2}
C {lab_pin.sym} 220 1070 0 0 {name=l73 lab=T4D}
C {lab_pin.sym} 180 1100 0 0 {name=l74 lab=T4B}
C {lab_pin.sym} 220 1130 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 220 1100 0 0 {name=l76 lab=VDD}
T {matches N17} 240 1090 0 0 0.2 0.2 {}
C {nfet.sym} 200 1250 0 0 {name=N20 l=20n nfin=2}
C {lab_pin.sym} 220 1220 0 0 {name=l77 lab=T4D}
C {lab_pin.sym} 180 1250 0 0 {name=l78 lab=T4B}
C {lab_pin.sym} 220 1280 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 220 1250 0 0 {name=l80 lab=VSS}
T {matches N17} 240 1240 0 0 0.2 0.2 {}

T {bit 5 drivers} 780 680 0 0 0.3 0.3 {}
C {pfet.sym} 820 800 0 0 {name=N21 l=20n nfin=4}
C {lab_pin.sym} 840 770 0 0 {name=l81 lab=T5B}
C {lab_pin.sym} 800 800 0 0 {name=l82 lab=T5}
C {lab_pin.sym} 840 830 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 840 800 0 0 {name=l84 lab=VDD}
T {Ron under 1 % of its resistor} 860 790 0 0 0.2 0.2 {}
C {nfet.sym} 820 950 0 0 {name=N22 l=20n nfin=4}
C {lab_pin.sym} 840 920 0 0 {name=l85 lab=T5B}
C {lab_pin.sym} 800 950 0 0 {name=l86 lab=T5}
C {lab_pin.sym} 840 980 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 840 950 0 0 {name=l88 lab=VSS}
T {matches N21} 860 940 0 0 0.2 0.2 {}
C {pfet.sym} 820 1100 0 0 {name=N23 l=20n nfin=4}
C {lab_pin.sym} 840 1070 0 0 {name=l89 lab=T5D}
C {lab_pin.sym} 800 1100 0 0 {name=l90 lab=T5B}
C {lab_pin.sym} 840 1130 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 840 1100 0 0 {name=l92 lab=VDD}
T {matches N21} 860 1090 0 0 0.2 0.2 {}
C {nfet.sym} 820 1250 0 0 {name=N24 l=20n nfin=4}
C {lab_pin.sym} 840 1220 0 0 {name=l93 lab=T5D}
C {lab_pin.sym} 800 1250 0 0 {name=l94 lab=T5B}
C {lab_pin.sym} 840 1280 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 840 1250 0 0 {name=l96 lab=VSS}
T {matches N21} 860 1240 0 0 0.2 0.2 {}

T {binary weights} 1400 680 0 0 0.3 0.3 {}
C {res.sym} 1440 800 0 0 {name=R1 value="\{5120k*res_scale\}" m=1}
C {lab_pin.sym} 1440 770 0 0 {name=l97 lab=T0D}
C {lab_pin.sym} 1440 830 0 0 {name=l98 lab=THP}
T {weight 1, raises THP} 1455 790 0 0 0.2 0.2 {}
C {res.sym} 1440 950 0 0 {name=R2 value="\{5120k*res_scale\}" m=1}
C {lab_pin.sym} 1440 920 0 0 {name=l99 lab=T0B}
C {lab_pin.sym} 1440 980 0 0 {name=l100 lab=THN}
T {weight 1, lowers THN} 1455 940 0 0 0.2 0.2 {}
C {res.sym} 1440 1100 0 0 {name=R3 value="\{2560k*res_scale\}" m=1}
C {lab_pin.sym} 1440 1070 0 0 {name=l101 lab=T1D}
C {lab_pin.sym} 1440 1130 0 0 {name=l102 lab=THP}
T {weight 2, raises THP} 1455 1090 0 0 0.2 0.2 {}
C {res.sym} 1440 1250 0 0 {name=R4 value="\{2560k*res_scale\}" m=1}
C {lab_pin.sym} 1440 1220 0 0 {name=l103 lab=T1B}
C {lab_pin.sym} 1440 1280 0 0 {name=l104 lab=THN}
T {weight 2, lowers THN} 1455 1240 0 0 0.2 0.2 {}
C {res.sym} 1440 1400 0 0 {name=R5 value="\{1280k*res_scale\}" m=1}
C {lab_pin.sym} 1440 1370 0 0 {name=l105 lab=T2D}
C {lab_pin.sym} 1440 1430 0 0 {name=l106 lab=THP}
T {weight 4, raises THP} 1455 1390 0 0 0.2 0.2 {}
C {res.sym} 1440 1550 0 0 {name=R6 value="\{1280k*res_scale\}" m=1}
C {lab_pin.sym} 1440 1520 0 0 {name=l107 lab=T2B}
C {lab_pin.sym} 1440 1580 0 0 {name=l108 lab=THN}
T {weight 4, lowers THN} 1455 1540 0 0 0.2 0.2 {}
C {res.sym} 1440 1700 0 0 {name=R7 value="\{640k*res_scale\}" m=1}
C {lab_pin.sym} 1440 1670 0 0 {name=l109 lab=T3D}
C {lab_pin.sym} 1440 1730 0 0 {name=l110 lab=THP}
T {weight 8, raises THP} 1455 1690 0 0 0.2 0.2 {}
C {res.sym} 1440 1850 0 0 {name=R8 value="\{640k*res_scale\}" m=1}
C {lab_pin.sym} 1440 1820 0 0 {name=l111 lab=T3B}
C {lab_pin.sym} 1440 1880 0 0 {name=l112 lab=THN}
T {weight 8, lowers THN} 1455 1840 0 0 0.2 0.2 {}
C {res.sym} 1440 2000 0 0 {name=R9 value="\{320k*res_scale\}" m=1}
C {lab_pin.sym} 1440 1970 0 0 {name=l113 lab=T4D}
C {lab_pin.sym} 1440 2030 0 0 {name=l114 lab=THP}
T {weight 16, raises THP} 1455 1990 0 0 0.2 0.2 {}
C {res.sym} 1440 2150 0 0 {name=R10 value="\{320k*res_scale\}" m=1}
C {lab_pin.sym} 1440 2120 0 0 {name=l115 lab=T4B}
C {lab_pin.sym} 1440 2180 0 0 {name=l116 lab=THN}
T {weight 16, lowers THN} 1455 2140 0 0 0.2 0.2 {}
C {res.sym} 1440 2300 0 0 {name=R11 value="\{160k*res_scale\}" m=1}
C {lab_pin.sym} 1440 2270 0 0 {name=l117 lab=T5D}
C {lab_pin.sym} 1440 2330 0 0 {name=l118 lab=THP}
T {weight 32, raises THP} 1455 2290 0 0 0.2 0.2 {}
C {res.sym} 1440 2450 0 0 {name=R12 value="\{160k*res_scale\}" m=1}
C {lab_pin.sym} 1440 2420 0 0 {name=l119 lab=T5B}
C {lab_pin.sym} 1440 2480 0 0 {name=l120 lab=THN}
T {weight 32, lowers THN} 1455 2440 0 0 0.2 0.2 {}

T {level shift} 2020 680 0 0 0.3 0.3 {}
C {res.sym} 2060 800 0 0 {name=R13 value="\{12.19k*res_scale\}" m=1}
C {lab_pin.sym} 2060 770 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 2060 830 0 0 {name=l122 lab=THP}
T {with R14 holds THP at 0.5 V at code 0} 2075 790 0 0 0.2 0.2 {}
C {res.sym} 2060 950 0 0 {name=R14 value="\{48.76k*res_scale\}" m=1}
C {lab_pin.sym} 2060 920 0 0 {name=l123 lab=THP}
C {lab_pin.sym} 2060 980 0 0 {name=l124 lab=VSS}
T {with R13} 2075 940 0 0 0.2 0.2 {}
C {res.sym} 2060 1100 0 0 {name=R15 value="\{14.34k*res_scale\}" m=1}
C {lab_pin.sym} 2060 1070 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 2060 1130 0 0 {name=l126 lab=THN}
T {keeps the pair CM at 0.5 V over the range} 2075 1090 0 0 0.2 0.2 {}
C {res.sym} 2060 1250 0 0 {name=R16 value="\{30.48k*res_scale\}" m=1}
C {lab_pin.sym} 2060 1220 0 0 {name=l127 lab=THN}
C {lab_pin.sym} 2060 1280 0 0 {name=l128 lab=VSS}
T {with R15} 2075 1240 0 0 0.2 0.2 {}

T {decoupling} 160 2680 0 0 0.3 0.3 {}
C {capa.sym} 200 2800 0 0 {name=C1 value="\{50f*cap_scale\}" m=1}
C {lab_pin.sym} 200 2770 0 0 {name=l129 lab=THP}
C {lab_pin.sym} 200 2830 0 0 {name=l130 lab=VSS}
T {8.7 kohm node, holds off slicer kickback} 215 2790 0 0 0.2 0.2 {}
C {capa.sym} 200 2950 0 0 {name=C2 value="\{50f*cap_scale\}" m=1}
C {lab_pin.sym} 200 2920 0 0 {name=l131 lab=THN}
C {lab_pin.sym} 200 2980 0 0 {name=l132 lab=VSS}
T {matches C1} 215 2940 0 0 0.2 0.2 {}

T {wire loads} 780 2680 0 0 0.3 0.3 {}
C {capa.sym} 820 2800 0 0 {name=C3 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 820 2770 0 0 {name=l133 lab=THP}
C {lab_pin.sym} 820 2830 0 0 {name=l134 lab=VSS}
C {capa.sym} 820 2950 0 0 {name=C4 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 820 2920 0 0 {name=l135 lab=THN}
C {lab_pin.sym} 820 2980 0 0 {name=l136 lab=VSS}
C {capa.sym} 820 3100 0 0 {name=C5 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 820 3070 0 0 {name=l137 lab=T0B}
C {lab_pin.sym} 820 3130 0 0 {name=l138 lab=VSS}
C {capa.sym} 820 3250 0 0 {name=C6 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 820 3220 0 0 {name=l139 lab=T1B}
C {lab_pin.sym} 820 3280 0 0 {name=l140 lab=VSS}
C {capa.sym} 820 3400 0 0 {name=C7 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 820 3370 0 0 {name=l141 lab=T2B}
C {lab_pin.sym} 820 3430 0 0 {name=l142 lab=VSS}
C {capa.sym} 820 3550 0 0 {name=C8 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 820 3520 0 0 {name=l143 lab=T3B}
C {lab_pin.sym} 820 3580 0 0 {name=l144 lab=VSS}
C {capa.sym} 820 3700 0 0 {name=C9 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 820 3670 0 0 {name=l145 lab=T4B}
C {lab_pin.sym} 820 3730 0 0 {name=l146 lab=VSS}
C {capa.sym} 820 3850 0 0 {name=C10 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 820 3820 0 0 {name=l147 lab=T5B}
C {lab_pin.sym} 820 3880 0 0 {name=l148 lab=VSS}
C {capa.sym} 820 4000 0 0 {name=C11 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 820 3970 0 0 {name=l149 lab=T0D}
C {lab_pin.sym} 820 4030 0 0 {name=l150 lab=VSS}
C {capa.sym} 820 4150 0 0 {name=C12 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 820 4120 0 0 {name=l151 lab=T1D}
C {lab_pin.sym} 820 4180 0 0 {name=l152 lab=VSS}
C {capa.sym} 820 4300 0 0 {name=C13 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 820 4270 0 0 {name=l153 lab=T2D}
C {lab_pin.sym} 820 4330 0 0 {name=l154 lab=VSS}
C {capa.sym} 820 4450 0 0 {name=C14 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 820 4420 0 0 {name=l155 lab=T3D}
C {lab_pin.sym} 820 4480 0 0 {name=l156 lab=VSS}
C {capa.sym} 820 4600 0 0 {name=C15 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 820 4570 0 0 {name=l157 lab=T4D}
C {lab_pin.sym} 820 4630 0 0 {name=l158 lab=VSS}
C {capa.sym} 820 4750 0 0 {name=C16 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 820 4720 0 0 {name=l159 lab=T5D}
C {lab_pin.sym} 820 4780 0 0 {name=l160 lab=VSS}
