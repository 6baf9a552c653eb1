v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {thr_dac.sch  error slicer threshold, replica of the summer load} 0 -700 0 0 0.4 0.4 {}
C {ipin.sym} 0 -620 0 0 {name=p1 lab=T0}
C {ipin.sym} 0 -590 0 0 {name=p2 lab=T1}
C {ipin.sym} 0 -560 0 0 {name=p3 lab=T2}
C {ipin.sym} 0 -530 0 0 {name=p4 lab=T3}
C {ipin.sym} 0 -500 0 0 {name=p5 lab=T4}
C {ipin.sym} 0 -470 0 0 {name=p6 lab=T5}
C {opin.sym} 0 -440 0 0 {name=p7 lab=THP}
C {opin.sym} 0 -410 0 0 {name=p8 lab=THN}
C {ipin.sym} 0 -380 0 0 {name=p9 lab=VBN}
C {iopin.sym} 0 -350 0 0 {name=p10 lab=VDD}
C {iopin.sym} 0 -320 0 0 {name=p11 lab=VSS}
T {THP-THN rises from 0 at code 0, which puts the error slicer trip point at 1.6 to 2.1 times the summer one level at code 63.} 700 -620 0 0 0.25 0.25 {}
T {Unit sinks of about 0.4 uA, mirrored from the summer bias, pull on loads of 18 times the summer load.} 700 -596 0 0 0.25 0.25 {}
T {At code 0 both loads carry 71 units (71 fixed on THN, 8 fixed and 63 switched on THP). A set bit moves its units to THN.} 700 -572 0 0 0.25 0.25 {}
T {The pair common mode then holds near the summer output common mode at every code and corner,} 700 -548 0 0 0.25 0.25 {}
T {so the threshold pair of the slicer works where its input pair does.} 700 -524 0 0 0.25 0.25 {}

T {unit current reference} 160 120 0 0 0.3 0.3 {}
C {nfet.sym} 200 240 0 0 {name=N1 l=20n nfin=1}
C {lab_pin.sym} 220 210 0 0 {name=l1 lab=PB}
C {lab_pin.sym} 180 240 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 220 270 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 240 0 0 {name=l4 lab=VSS}
T {one tail fin of current} 240 230 0 0 0.2 0.2 {}
C {pfet.sym} 640 240 0 0 {name=N2 l=20n nfin=24}
C {lab_pin.sym} 660 210 0 0 {name=l5 lab=PB}
C {lab_pin.sym} 620 240 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 660 270 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 660 240 0 0 {name=l8 lab=VDD}
T {divides the fin current by about 16 with the drain bias} 680 230 0 0 0.2 0.2 {}
C {pfet.sym} 1080 240 0 0 {name=N3 l=20n nfin=1}
C {lab_pin.sym} 1100 210 0 0 {name=l9 lab=VBU}
C {lab_pin.sym} 1060 240 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 1100 270 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 1100 240 0 0 {name=l12 lab=VDD}
T {one unit into the diode} 1120 230 0 0 0.2 0.2 {}
C {nfet.sym} 1520 240 0 0 {name=N4 l=20n nfin=1}
C {lab_pin.sym} 1540 210 0 0 {name=l13 lab=VBU}
C {lab_pin.sym} 1500 240 0 0 {name=l14 lab=VBU}
C {lab_pin.sym} 1540 270 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1540 240 0 0 {name=l16 lab=VSS}
T {unit diode, about 0.4 uA at tt} 1560 230 0 0 0.2 0.2 {}

T {bit inverters} 160 520 0 0 0.3 0.3 {}
C {pfet.sym} 200 640 0 0 {name=N5 l=20n nfin=1}
C {lab_pin.sym} 220 610 0 0 {name=l17 lab=T0B}
C {lab_pin.sym} 180 640 0 0 {name=l18 lab=T0}
C {lab_pin.sym} 220 670 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 220 640 0 0 {name=l20 lab=VDD}
T {static, minimum size} 240 630 0 0 0.2 0.2 {}
C {nfet.sym} 640 640 0 0 {name=N6 l=20n nfin=1}
C {lab_pin.sym} 660 610 0 0 {name=l21 lab=T0B}
C {lab_pin.sym} 620 640 0 0 {name=l22 lab=T0}
C {lab_pin.sym} 660 670 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 660 640 0 0 {name=l24 lab=VSS}
T {static, minimum size} 680 630 0 0 0.2 0.2 {}
C {pfet.sym} 1080 640 0 0 {name=N7 l=20n nfin=1}
C {lab_pin.sym} 1100 610 0 0 {name=l25 lab=T1B}
C {lab_pin.sym} 1060 640 0 0 {name=l26 lab=T1}
C {lab_pin.sym} 1100 670 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1100 640 0 0 {name=l28 lab=VDD}
T {static, minimum size} 1120 630 0 0 0.2 0.2 {}
C {nfet.sym} 1520 640 0 0 {name=N8 l=20n nfin=1}
C {lab_pin.sym} 1540 610 0 0 {name=l29 lab=T1B}
C {lab_pin.sym} 1500 640 0 0 {name=l30 lab=T1}
C {lab_pin.sym} 1540 670 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1540 640 0 0 {name=l32 lab=VSS}
T {static, minimum size} 1560 630 0 0 0.2 0.2 {}
C {pfet.sym} 1960 640 0 0 {name=N9 l=20n nfin=1}
C {lab_pin.sym} 1980 610 0 0 {name=l33 lab=T2B}
C {lab_pin.sym} 1940 640 0 0 {name=l34 lab=T2}
C {lab_pin.sym} 1980 670 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1980 640 0 0 {name=l36 lab=VDD}
T {static, minimum size} 2000 630 0 0 0.2 0.2 {}
C {nfet.sym} 200 800 0 0 {name=N10 l=20n nfin=1}
C {lab_pin.sym} 220 770 0 0 {name=l37 lab=T2B}
C {lab_pin.sym} 180 800 0 0 {name=l38 lab=T2}
C {lab_pin.sym} 220 830 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 220 800 0 0 {name=l40 lab=VSS}
T {static, minimum size} 240 790 0 0 0.2 0.2 {}
C {pfet.sym} 640 800 0 0 {name=N11 l=20n nfin=1}
C {lab_pin.sym} 660 770 0 0 {name=l41 lab=T3B}
C {lab_pin.sym} 620 800 0 0 {name=l42 lab=T3}
C {lab_pin.sym} 660 830 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 660 800 0 0 {name=l44 lab=VDD}
T {static, minimum size} 680 790 0 0 0.2 0.2 {}
C {nfet.sym} 1080 800 0 0 {name=N12 l=20n nfin=1}
C {lab_pin.sym} 1100 770 0 0 {name=l45 lab=T3B}
C {lab_pin.sym} 1060 800 0 0 {name=l46 lab=T3}
C {lab_pin.sym} 1100 830 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1100 800 0 0 {name=l48 lab=VSS}
T {static, minimum size} 1120 790 0 0 0.2 0.2 {}
C {pfet.sym} 1520 800 0 0 {name=N13 l=20n nfin=1}
C {lab_pin.sym} 1540 770 0 0 {name=l49 lab=T4B}
C {lab_pin.sym} 1500 800 0 0 {name=l50 lab=T4}
C {lab_pin.sym} 1540 830 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1540 800 0 0 {name=l52 lab=VDD}
T {static, minimum size} 1560 790 0 0 0.2 0.2 {}
C {nfet.sym} 1960 800 0 0 {name=N14 l=20n nfin=1}
C {lab_pin.sym} 1980 770 0 0 {name=l53 lab=T4B}
C {lab_pin.sym} 1940 800 0 0 {name=l54 lab=T4}
C {lab_pin.sym} 1980 830 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1980 800 0 0 {name=l56 lab=VSS}
T {static, minimum size} 2000 790 0 0 0.2 0.2 {}
C {pfet.sym} 200 960 0 0 {name=N15 l=20n nfin=1}
C {lab_pin.sym} 220 930 0 0 {name=l57 lab=T5B}
C {lab_pin.sym} 180 960 0 0 {name=l58 lab=T5}
C {lab_pin.sym} 220 990 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 220 960 0 0 {name=l60 lab=VDD}
T {static, minimum size} 240 950 0 0 0.2 0.2 {}
C {nfet.sym} 640 960 0 0 {name=N16 l=20n nfin=1}
C {lab_pin.sym} 660 930 0 0 {name=l61 lab=T5B}
C {lab_pin.sym} 620 960 0 0 {name=l62 lab=T5}
C {lab_pin.sym} 660 990 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 660 960 0 0 {name=l64 lab=VSS}
T {static, minimum size} 680 950 0 0 0.2 0.2 {}

T {binary unit sinks and steering} 160 1240 0 0 0.3 0.3 {}
C {nfet.sym} 200 1360 0 0 {name=N17 l=20n nfin=1}
C {lab_pin.sym} 220 1330 0 0 {name=l65 lab=CELL0}
C {lab_pin.sym} 180 1360 0 0 {name=l66 lab=VBU}
C {lab_pin.sym} 220 1390 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 220 1360 0 0 {name=l68 lab=VSS}
T {weight 1} 240 1350 0 0 0.2 0.2 {}
C {nfet.sym} 640 1360 0 0 {name=N18 l=20n nfin=1}
C {lab_pin.sym} 660 1330 0 0 {name=l69 lab=THN}
C {lab_pin.sym} 620 1360 0 0 {name=l70 lab=T0}
C {lab_pin.sym} 660 1390 0 0 {name=l71 lab=CELL0}
C {lab_pin.sym} 660 1360 0 0 {name=l72 lab=VSS}
T {set bit lowers THN, scaled with its sink} 680 1350 0 0 0.2 0.2 {}
C {nfet.sym} 1080 1360 0 0 {name=N19 l=20n nfin=1}
C {lab_pin.sym} 1100 1330 0 0 {name=l73 lab=THP}
C {lab_pin.sym} 1060 1360 0 0 {name=l74 lab=T0B}
C {lab_pin.sym} 1100 1390 0 0 {name=l75 lab=CELL0}
C {lab_pin.sym} 1100 1360 0 0 {name=l76 lab=VSS}
T {clear bit lowers THP, scaled with its sink} 1120 1350 0 0 0.2 0.2 {}
C {nfet.sym} 1520 1360 0 0 {name=N20 l=20n nfin=2}
C {lab_pin.sym} 1540 1330 0 0 {name=l77 lab=CELL1}
C {lab_pin.sym} 1500 1360 0 0 {name=l78 lab=VBU}
C {lab_pin.sym} 1540 1390 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1540 1360 0 0 {name=l80 lab=VSS}
T {weight 2} 1560 1350 0 0 0.2 0.2 {}
C {nfet.sym} 1960 1360 0 0 {name=N21 l=20n nfin=2}
C {lab_pin.sym} 1980 1330 0 0 {name=l81 lab=THN}
C {lab_pin.sym} 1940 1360 0 0 {name=l82 lab=T1}
C {lab_pin.sym} 1980 1390 0 0 {name=l83 lab=CELL1}
C {lab_pin.sym} 1980 1360 0 0 {name=l84 lab=VSS}
T {set bit lowers THN, scaled with its sink} 2000 1350 0 0 0.2 0.2 {}
C {nfet.sym} 200 1520 0 0 {name=N22 l=20n nfin=2}
C {lab_pin.sym} 220 1490 0 0 {name=l85 lab=THP}
C {lab_pin.sym} 180 1520 0 0 {name=l86 lab=T1B}
C {lab_pin.sym} 220 1550 0 0 {name=l87 lab=CELL1}
C {lab_pin.sym} 220 1520 0 0 {name=l88 lab=VSS}
T {clear bit lowers THP, scaled with its sink} 240 1510 0 0 0.2 0.2 {}
C {nfet.sym} 640 1520 0 0 {name=N23 l=20n nfin=4}
C {lab_pin.sym} 660 1490 0 0 {name=l89 lab=CELL2}
C {lab_pin.sym} 620 1520 0 0 {name=l90 lab=VBU}
C {lab_pin.sym} 660 1550 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 660 1520 0 0 {name=l92 lab=VSS}
T {weight 4} 680 1510 0 0 0.2 0.2 {}
C {nfet.sym} 1080 1520 0 0 {name=N24 l=20n nfin=4}
C {lab_pin.sym} 1100 1490 0 0 {name=l93 lab=THN}
C {lab_pin.sym} 1060 1520 0 0 {name=l94 lab=T2}
C {lab_pin.sym} 1100 1550 0 0 {name=l95 lab=CELL2}
C {lab_pin.sym} 1100 1520 0 0 {name=l96 lab=VSS}
T {set bit lowers THN, scaled with its sink} 1120 1510 0 0 0.2 0.2 {}
C {nfet.sym} 1520 1520 0 0 {name=N25 l=20n nfin=4}
C {lab_pin.sym} 1540 1490 0 0 {name=l97 lab=THP}
C {lab_pin.sym} 1500 1520 0 0 {name=l98 lab=T2B}
C {lab_pin.sym} 1540 1550 0 0 {name=l99 lab=CELL2}
C {lab_pin.sym} 1540 1520 0 0 {name=l100 lab=VSS}
T {clear bit lowers THP, scaled with its sink} 1560 1510 0 0 0.2 0.2 {}
C {nfet.sym} 1960 1520 0 0 {name=N26 l=20n nfin=8}
C {lab_pin.sym} 1980 1490 0 0 {name=l101 lab=CELL3}
C {lab_pin.sym} 1940 1520 0 0 {name=l102 lab=VBU}
C {lab_pin.sym} 1980 1550 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1980 1520 0 0 {name=l104 lab=VSS}
T {weight 8} 2000 1510 0 0 0.2 0.2 {}
C {nfet.sym} 200 1680 0 0 {name=N27 l=20n nfin=8}
C {lab_pin.sym} 220 1650 0 0 {name=l105 lab=THN}
C {lab_pin.sym} 180 1680 0 0 {name=l106 lab=T3}
C {lab_pin.sym} 220 1710 0 0 {name=l107 lab=CELL3}
C {lab_pin.sym} 220 1680 0 0 {name=l108 lab=VSS}
T {set bit lowers THN, scaled with its sink} 240 1670 0 0 0.2 0.2 {}
C {nfet.sym} 640 1680 0 0 {name=N28 l=20n nfin=8}
C {lab_pin.sym} 660 1650 0 0 {name=l109 lab=THP}
C {lab_pin.sym} 620 1680 0 0 {name=l110 lab=T3B}
C {lab_pin.sym} 660 1710 0 0 {name=l111 lab=CELL3}
C {lab_pin.sym} 660 1680 0 0 {name=l112 lab=VSS}
T {clear bit lowers THP, scaled with its sink} 680 1670 0 0 0.2 0.2 {}
C {nfet.sym} 1080 1680 0 0 {name=N29 l=20n nfin=16}
C {lab_pin.sym} 1100 1650 0 0 {name=l113 lab=CELL4}
C {lab_pin.sym} 1060 1680 0 0 {name=l114 lab=VBU}
C {lab_pin.sym} 1100 1710 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1100 1680 0 0 {name=l116 lab=VSS}
T {weight 16} 1120 1670 0 0 0.2 0.2 {}
C {nfet.sym} 1520 1680 0 0 {name=N30 l=20n nfin=16}
C {lab_pin.sym} 1540 1650 0 0 {name=l117 lab=THN}
C {lab_pin.sym} 1500 1680 0 0 {name=l118 lab=T4}
C {lab_pin.sym} 1540 1710 0 0 {name=l119 lab=CELL4}
C {lab_pin.sym} 1540 1680 0 0 {name=l120 lab=VSS}
T {set bit lowers THN, scaled with its sink} 1560 1670 0 0 0.2 0.2 {}
C {nfet.sym} 1960 1680 0 0 {name=N31 l=20n nfin=16}
C {lab_pin.sym} 1980 1650 0 0 {name=l121 lab=THP}
C {lab_pin.sym} 1940 1680 0 0 {name=l122 lab=T4B}
C {lab_pin.sym} 1980 1710 0 0 {name=l123 lab=CELL4}
C {lab_pin.sym} 1980 1680 0 0 {name=l124 lab=VSS}
T {clear bit lowers THP, scaled with its sink} 2000 1670 0 0 0.2 0.2 {}
C {nfet.sym} 200 1840 0 0 {name=N32 l=20n nfin=32}
C {lab_pin.sym} 220 1810 0 0 {name=l125 lab=CELL5}
C {lab_pin.sym} 180 1840 0 0 {name=l126 lab=VBU}
C {lab_pin.sym} 220 1870 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 220 1840 0 0 {name=l128 lab=VSS}
T {weight 32} 240 1830 0 0 0.2 0.2 {}
C {nfet.sym} 640 1840 0 0 {name=N33 l=20n nfin=32}
C {lab_pin.sym} 660 1810 0 0 {name=l129 lab=THN}
C {lab_pin.sym} 620 1840 0 0 {name=l130 lab=T5}
C {lab_pin.sym} 660 1870 0 0 {name=l131 lab=CELL5}
C {lab_pin.sym} 660 1840 0 0 {name=l132 lab=VSS}
T {set bit lowers THN, scaled with its sink} 680 1830 0 0 0.2 0.2 {}
C {nfet.sym} 1080 1840 0 0 {name=N34 l=20n nfin=32}
C {lab_pin.sym} 1100 1810 0 0 {name=l133 lab=THP}
C {lab_pin.sym} 1060 1840 0 0 {name=l134 lab=T5B}
C {lab_pin.sym} 1100 1870 0 0 {name=l135 lab=CELL5}
C {lab_pin.sym} 1100 1840 0 0 {name=l136 lab=VSS}
T {clear bit lowers THP, scaled with its sink} 1120 1830 0 0 0.2 0.2 {}

T {fixed sinks} 160 2120 0 0 0.3 0.3 {}
C {nfet.sym} 200 2240 0 0 {name=N35 l=20n nfin=71}
C {lab_pin.sym} 220 2210 0 0 {name=l137 lab=CELLN}
C {lab_pin.sym} 180 2240 0 0 {name=l138 lab=VBU}
C {lab_pin.sym} 220 2270 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 220 2240 0 0 {name=l140 lab=VSS}
T {63 units offset THN so code 0 gives 0 V, plus 8 shared} 240 2230 0 0 0.2 0.2 {}
C {nfet.sym} 640 2240 0 0 {name=N36 l=20n nfin=71}
C {lab_pin.sym} 660 2210 0 0 {name=l141 lab=THN}
C {lab_pin.sym} 620 2240 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 660 2270 0 0 {name=l143 lab=CELLN}
C {lab_pin.sym} 660 2240 0 0 {name=l144 lab=VSS}
T {always on, matches the switch drop} 680 2230 0 0 0.2 0.2 {}
C {nfet.sym} 1080 2240 0 0 {name=N37 l=20n nfin=8}
C {lab_pin.sym} 1100 2210 0 0 {name=l145 lab=CELLP}
C {lab_pin.sym} 1060 2240 0 0 {name=l146 lab=VBU}
C {lab_pin.sym} 1100 2270 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 1100 2240 0 0 {name=l148 lab=VSS}
T {8 units on each side cut the span to 1.6 times the common-mode drop} 1120 2230 0 0 0.2 0.2 {}
C {nfet.sym} 1520 2240 0 0 {name=N38 l=20n nfin=8}
C {lab_pin.sym} 1540 2210 0 0 {name=l149 lab=THP}
C {lab_pin.sym} 1500 2240 0 0 {name=l150 lab=VDD}
C {lab_pin.sym} 1540 2270 0 0 {name=l151 lab=CELLP}
C {lab_pin.sym} 1540 2240 0 0 {name=l152 lab=VSS}
T {always on, matches the switch drop} 1560 2230 0 0 0.2 0.2 {}

T {loads} 160 2520 0 0 0.3 0.3 {}
C {res.sym} 200 2640 0 0 {name=R1 value="\{7.46k*res_scale\}" m=1}
C {lab_pin.sym} 200 2610 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 200 2670 0 0 {name=l154 lab=THP}
T {18 times the summer load, sets the common mode} 215 2630 0 0 0.2 0.2 {}
C {res.sym} 640 2640 0 0 {name=R2 value="\{7.46k*res_scale\}" m=1}
C {lab_pin.sym} 640 2610 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 640 2670 0 0 {name=l156 lab=THN}
T {matches R1} 655 2630 0 0 0.2 0.2 {}

T {decoupling} 160 2920 0 0 0.3 0.3 {}
C {capa.sym} 200 3040 0 0 {name=C1 value="\{50f*cap_scale\}" m=1}
C {lab_pin.sym} 200 3010 0 0 {name=l157 lab=THP}
C {lab_pin.sym} 200 3070 0 0 {name=l158 lab=VSS}
T {holds off slicer kickback} 215 3030 0 0 0.2 0.2 {}
C {capa.sym} 640 3040 0 0 {name=C2 value="\{50f*cap_scale\}" m=1}
C {lab_pin.sym} 640 3010 0 0 {name=l159 lab=THN}
C {lab_pin.sym} 640 3070 0 0 {name=l160 lab=VSS}
T {matches C1} 655 3030 0 0 0.2 0.2 {}

T {wire loads} 160 3320 0 0 0.3 0.3 {}
C {capa.sym} 200 3440 0 0 {name=C3 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 200 3410 0 0 {name=l161 lab=THP}
C {lab_pin.sym} 200 3470 0 0 {name=l162 lab=VSS}
C {capa.sym} 640 3440 0 0 {name=C4 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 640 3410 0 0 {name=l163 lab=THN}
C {lab_pin.sym} 640 3470 0 0 {name=l164 lab=VSS}
C {capa.sym} 1080 3440 0 0 {name=C5 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1080 3410 0 0 {name=l165 lab=PB}
C {lab_pin.sym} 1080 3470 0 0 {name=l166 lab=VSS}
C {capa.sym} 1520 3440 0 0 {name=C6 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1520 3410 0 0 {name=l167 lab=VBU}
C {lab_pin.sym} 1520 3470 0 0 {name=l168 lab=VSS}
C {capa.sym} 1960 3440 0 0 {name=C7 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1960 3410 0 0 {name=l169 lab=T0B}
C {lab_pin.sym} 1960 3470 0 0 {name=l170 lab=VSS}
C {capa.sym} 200 3600 0 0 {name=C8 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 200 3570 0 0 {name=l171 lab=T1B}
C {lab_pin.sym} 200 3630 0 0 {name=l172 lab=VSS}
C {capa.sym} 640 3600 0 0 {name=C9 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 640 3570 0 0 {name=l173 lab=T2B}
C {lab_pin.sym} 640 3630 0 0 {name=l174 lab=VSS}
C {capa.sym} 1080 3600 0 0 {name=C10 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1080 3570 0 0 {name=l175 lab=T3B}
C {lab_pin.sym} 1080 3630 0 0 {name=l176 lab=VSS}
C {capa.sym} 1520 3600 0 0 {name=C11 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1520 3570 0 0 {name=l177 lab=T4B}
C {lab_pin.sym} 1520 3630 0 0 {name=l178 lab=VSS}
C {capa.sym} 1960 3600 0 0 {name=C12 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1960 3570 0 0 {name=l179 lab=T5B}
C {lab_pin.sym} 1960 3630 0 0 {name=l180 lab=VSS}
C {capa.sym} 200 3760 0 0 {name=C13 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 200 3730 0 0 {name=l181 lab=CELL0}
C {lab_pin.sym} 200 3790 0 0 {name=l182 lab=VSS}
C {capa.sym} 640 3760 0 0 {name=C14 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 640 3730 0 0 {name=l183 lab=CELL1}
C {lab_pin.sym} 640 3790 0 0 {name=l184 lab=VSS}
C {capa.sym} 1080 3760 0 0 {name=C15 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1080 3730 0 0 {name=l185 lab=CELL2}
C {lab_pin.sym} 1080 3790 0 0 {name=l186 lab=VSS}
C {capa.sym} 1520 3760 0 0 {name=C16 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1520 3730 0 0 {name=l187 lab=CELL3}
C {lab_pin.sym} 1520 3790 0 0 {name=l188 lab=VSS}
C {capa.sym} 1960 3760 0 0 {name=C17 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1960 3730 0 0 {name=l189 lab=CELL4}
C {lab_pin.sym} 1960 3790 0 0 {name=l190 lab=VSS}
C {capa.sym} 200 3920 0 0 {name=C18 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 200 3890 0 0 {name=l191 lab=CELL5}
C {lab_pin.sym} 200 3950 0 0 {name=l192 lab=VSS}
C {capa.sym} 640 3920 0 0 {name=C19 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 640 3890 0 0 {name=l193 lab=CELLN}
C {lab_pin.sym} 640 3950 0 0 {name=l194 lab=VSS}
C {capa.sym} 1080 3920 0 0 {name=C20 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1080 3890 0 0 {name=l195 lab=CELLP}
C {lab_pin.sym} 1080 3950 0 0 {name=l196 lab=VSS}
