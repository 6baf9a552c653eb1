v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {thr_dac.sch  error slicer threshold, replica of the summer load} -1300 -1000 0 0 0.4 0.4 {}
C {ipin.sym} -1300 300 0 0 {name=p1 lab=T0}
C {ipin.sym} -1300 600 0 0 {name=p2 lab=T1}
C {ipin.sym} -1300 900 0 0 {name=p3 lab=T2}
C {ipin.sym} -1300 1200 0 0 {name=p4 lab=T3}
C {ipin.sym} -1300 1500 0 0 {name=p5 lab=T4}
C {ipin.sym} -1300 1800 0 0 {name=p6 lab=T5}
C {opin.sym} 3500 -440 0 0 {name=p7 lab=THP}
C {opin.sym} 3500 -400 0 0 {name=p8 lab=THN}
C {ipin.sym} -1300 20 0 0 {name=p9 lab=VBN}
C {iopin.sym} -1300 -600 0 1 {name=p10 lab=VDD}
C {iopin.sym} -1300 2000 0 1 {name=p11 lab=VSS}
T {THP-THN rises from 0 at code 0, which puts the error slicer trip point at 1.6 to 2.1 times the summer one level at code 63.} -1300 -930 0 0 0.25 0.25 {}
T {Unit sinks of about 0.4 uA, mirrored from the summer bias, pull on loads of 18 times the summer load.} -1300 -906 0 0 0.25 0.25 {}
T {At code 0 both loads carry 71 units (71 fixed on THN, 8 fixed and 63 switched on THP). A set bit moves its units to THN.} -1300 -882 0 0 0.25 0.25 {}
T {The pair common mode then holds near the summer output common mode at every code and corner,} -1300 -858 0 0 0.25 0.25 {}
T {so the threshold pair of the slicer works where its input pair does.} -1300 -834 0 0 0.25 0.25 {}

T {unit current reference} -1100 -220 0 0 0.3 0.3 {}
C {nfet.sym} -920 20 0 0 {name=N1 l=20n nfin=1}
C {lab_pin.sym} -900 20 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} -900 50 3 0 {name=l2 lab=VSS}
T {one tail fin of current} -950 30 0 1 0.2 0.2 {}
C {pfet.sym} -880 -90 2 0 {name=N2 l=20n nfin=24}
C {lab_pin.sym} -900 -120 1 0 {name=l3 lab=VDD}
C {lab_pin.sym} -900 -90 0 0 {name=l4 lab=VDD}
T {divides the fin current by about
16 with the drain bias} -950 -150 0 1 0.2 0.2 {}
C {pfet.sym} -760 -90 2 1 {name=N3 l=20n nfin=1}
C {lab_pin.sym} -740 -120 1 0 {name=l5 lab=VDD}
C {lab_pin.sym} -740 -90 0 1 {name=l6 lab=VDD}
T {one unit into the diode} -690 -100 0 0 0.2 0.2 {}
C {nfet.sym} -720 20 0 1 {name=N4 l=20n nfin=1}
C {lab_pin.sym} -740 20 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -740 50 3 0 {name=l8 lab=VSS}
T {unit diode, about 0.4 uA at tt} -685 12 0 0 0.2 0.2 {}
N -1300 20 -940 20 {lab=VBN}
N -860 -90 -820 -90 {lab=PB}
N -820 -90 -780 -90 {lab=PB}
N -900 -60 -900 -40 {lab=PB}
N -900 -40 -900 -10 {lab=PB}
N -900 -40 -820 -40 {lab=PB}
N -820 -40 -820 -90 {lab=PB}
C {lab_wire.sym} -850 -40 0 0 {name=l9 lab=PB}
N -740 -60 -740 -40 {lab=VBU}
N -740 -40 -740 -10 {lab=VBU}
N -740 -40 -700 -40 {lab=VBU}
N -700 -40 -700 20 {lab=VBU}
N -700 -40 -130 -40 {lab=VBU}
N -130 -40 290 -40 {lab=VBU}
N 290 -40 710 -40 {lab=VBU}
N 710 -40 1130 -40 {lab=VBU}
N 1130 -40 1550 -40 {lab=VBU}
N 1550 -40 1970 -40 {lab=VBU}
N 1970 -40 2360 -40 {lab=VBU}
N 2360 -40 2720 -40 {lab=VBU}
C {lab_wire.sym} -400 -40 0 0 {name=l10 lab=VBU}

T {loads} -720 -640 0 0 0.3 0.3 {}
C {res.sym} -700 -500 0 0 {name=R2 value="\{7.46k*res_scale\}" m=1}
C {lab_pin.sym} -700 -530 1 0 {name=l11 lab=VDD}
T {matches R1} -585 -505 0 0 0.2 0.2 {}
C {res.sym} -500 -500 0 0 {name=R1 value="\{7.46k*res_scale\}" m=1}
C {lab_pin.sym} -500 -530 1 0 {name=l12 lab=VDD}
T {18 times the summer load,
sets the common mode} -380 -520 0 0 0.2 0.2 {}
N -700 -470 -700 -400 {lab=THN}
N -500 -470 -500 -440 {lab=THP}

N -700 -400 -150 -400 {lab=THN}
N -150 -400 270 -400 {lab=THN}
N 270 -400 690 -400 {lab=THN}
N 690 -400 1110 -400 {lab=THN}
N 1110 -400 1530 -400 {lab=THN}
N 1530 -400 1950 -400 {lab=THN}
N 1950 -400 2400 -400 {lab=THN}
N 2400 -400 3300 -400 {lab=THN}
N 3300 -400 3500 -400 {lab=THN}
C {lab_wire.sym} -300 -400 0 0 {name=l13 lab=THN}
N -500 -440 -30 -440 {lab=THP}
N -30 -440 390 -440 {lab=THP}
N 390 -440 810 -440 {lab=THP}
N 810 -440 1230 -440 {lab=THP}
N 1230 -440 1650 -440 {lab=THP}
N 1650 -440 2070 -440 {lab=THP}
N 2070 -440 2760 -440 {lab=THP}
N 2760 -440 3100 -440 {lab=THP}
N 3100 -440 3500 -440 {lab=THP}
C {lab_wire.sym} -300 -440 0 0 {name=l14 lab=THP}

T {binary unit sinks and steering} -200 -560 0 0 0.3 0.3 {}
N -150 -280 -150 -400 {lab=THN}
N -30 -280 -30 -440 {lab=THP}
N -150 -220 -150 -190 {lab=CELL0}
N -30 -220 -30 -190 {lab=CELL0}
N -150 -190 -90 -190 {lab=CELL0}
N -90 -190 -30 -190 {lab=CELL0}
N -90 -190 -90 -160 {lab=CELL0}
N -130 -40 -130 -130 {lab=VBU}
C {lab_wire.sym} -40 -190 0 0 {name=l15 lab=CELL0}
C {nfet.sym} -170 -250 0 0 {name=N18 l=20n nfin=1}
C {lab_pin.sym} -190 -250 0 0 {name=l16 lab=T0}
C {lab_pin.sym} -150 -250 0 1 {name=l17 lab=VSS}
T {set bit lowers THN,
scaled with its sink} -180 -222 0 1 0.2 0.2 {}
C {nfet.sym} -10 -250 0 1 {name=N19 l=20n nfin=1}
C {lab_pin.sym} 10 -250 0 1 {name=l18 lab=T0B}
C {lab_pin.sym} -30 -250 0 0 {name=l19 lab=VSS}
T {clear bit lowers THP,
scaled with its sink} 0 -222 0 0 0.2 0.2 {}
C {nfet.sym} -110 -130 0 0 {name=N17 l=20n nfin=1}
C {lab_pin.sym} -90 -100 3 0 {name=l20 lab=VSS}
C {lab_pin.sym} -90 -130 0 1 {name=l21 lab=VSS}
T {weight 1} -42 -137 0 0 0.2 0.2 {}

N 270 -280 270 -400 {lab=THN}
N 390 -280 390 -440 {lab=THP}
N 270 -220 270 -190 {lab=CELL1}
N 390 -220 390 -190 {lab=CELL1}
N 270 -190 330 -190 {lab=CELL1}
N 330 -190 390 -190 {lab=CELL1}
N 330 -190 330 -160 {lab=CELL1}
N 290 -40 290 -130 {lab=VBU}
C {lab_wire.sym} 380 -190 0 0 {name=l22 lab=CELL1}
C {nfet.sym} 250 -250 0 0 {name=N21 l=20n nfin=2}
C {lab_pin.sym} 230 -250 0 0 {name=l23 lab=T1}
C {lab_pin.sym} 270 -250 0 1 {name=l24 lab=VSS}
T {set bit lowers THN,
scaled with its sink} 240 -222 0 1 0.2 0.2 {}
C {nfet.sym} 410 -250 0 1 {name=N22 l=20n nfin=2}
C {lab_pin.sym} 430 -250 0 1 {name=l25 lab=T1B}
C {lab_pin.sym} 390 -250 0 0 {name=l26 lab=VSS}
T {clear bit lowers THP,
scaled with its sink} 420 -222 0 0 0.2 0.2 {}
C {nfet.sym} 310 -130 0 0 {name=N20 l=20n nfin=2}
C {lab_pin.sym} 330 -100 3 0 {name=l27 lab=VSS}
C {lab_pin.sym} 330 -130 0 1 {name=l28 lab=VSS}
T {weight 2} 378 -137 0 0 0.2 0.2 {}

N 690 -280 690 -400 {lab=THN}
N 810 -280 810 -440 {lab=THP}
N 690 -220 690 -190 {lab=CELL2}
N 810 -220 810 -190 {lab=CELL2}
N 690 -190 750 -190 {lab=CELL2}
N 750 -190 810 -190 {lab=CELL2}
N 750 -190 750 -160 {lab=CELL2}
N 710 -40 710 -130 {lab=VBU}
C {lab_wire.sym} 800 -190 0 0 {name=l29 lab=CELL2}
C {nfet.sym} 670 -250 0 0 {name=N24 l=20n nfin=4}
C {lab_pin.sym} 650 -250 0 0 {name=l30 lab=T2}
C {lab_pin.sym} 690 -250 0 1 {name=l31 lab=VSS}
T {set bit lowers THN,
scaled with its sink} 660 -222 0 1 0.2 0.2 {}
C {nfet.sym} 830 -250 0 1 {name=N25 l=20n nfin=4}
C {lab_pin.sym} 850 -250 0 1 {name=l32 lab=T2B}
C {lab_pin.sym} 810 -250 0 0 {name=l33 lab=VSS}
T {clear bit lowers THP,
scaled with its sink} 840 -222 0 0 0.2 0.2 {}
C {nfet.sym} 730 -130 0 0 {name=N23 l=20n nfin=4}
C {lab_pin.sym} 750 -100 3 0 {name=l34 lab=VSS}
C {lab_pin.sym} 750 -130 0 1 {name=l35 lab=VSS}
T {weight 4} 798 -137 0 0 0.2 0.2 {}

N 1110 -280 1110 -400 {lab=THN}
N 1230 -280 1230 -440 {lab=THP}
N 1110 -220 1110 -190 {lab=CELL3}
N 1230 -220 1230 -190 {lab=CELL3}
N 1110 -190 1170 -190 {lab=CELL3}
N 1170 -190 1230 -190 {lab=CELL3}
N 1170 -190 1170 -160 {lab=CELL3}
N 1130 -40 1130 -130 {lab=VBU}
C {lab_wire.sym} 1220 -190 0 0 {name=l36 lab=CELL3}
C {nfet.sym} 1090 -250 0 0 {name=N27 l=20n nfin=8}
C {lab_pin.sym} 1070 -250 0 0 {name=l37 lab=T3}
C {lab_pin.sym} 1110 -250 0 1 {name=l38 lab=VSS}
T {set bit lowers THN,
scaled with its sink} 1080 -222 0 1 0.2 0.2 {}
C {nfet.sym} 1250 -250 0 1 {name=N28 l=20n nfin=8}
C {lab_pin.sym} 1270 -250 0 1 {name=l39 lab=T3B}
C {lab_pin.sym} 1230 -250 0 0 {name=l40 lab=VSS}
T {clear bit lowers THP,
scaled with its sink} 1260 -222 0 0 0.2 0.2 {}
C {nfet.sym} 1150 -130 0 0 {name=N26 l=20n nfin=8}
C {lab_pin.sym} 1170 -100 3 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1170 -130 0 1 {name=l42 lab=VSS}
T {weight 8} 1218 -137 0 0 0.2 0.2 {}

N 1530 -280 1530 -400 {lab=THN}
N 1650 -280 1650 -440 {lab=THP}
N 1530 -220 1530 -190 {lab=CELL4}
N 1650 -220 1650 -190 {lab=CELL4}
N 1530 -190 1590 -190 {lab=CELL4}
N 1590 -190 1650 -190 {lab=CELL4}
N 1590 -190 1590 -160 {lab=CELL4}
N 1550 -40 1550 -130 {lab=VBU}
C {lab_wire.sym} 1640 -190 0 0 {name=l43 lab=CELL4}
C {nfet.sym} 1510 -250 0 0 {name=N30 l=20n nfin=16}
C {lab_pin.sym} 1490 -250 0 0 {name=l44 lab=T4}
C {lab_pin.sym} 1530 -250 0 1 {name=l45 lab=VSS}
T {set bit lowers THN,
scaled with its sink} 1500 -222 0 1 0.2 0.2 {}
C {nfet.sym} 1670 -250 0 1 {name=N31 l=20n nfin=16}
C {lab_pin.sym} 1690 -250 0 1 {name=l46 lab=T4B}
C {lab_pin.sym} 1650 -250 0 0 {name=l47 lab=VSS}
T {clear bit lowers THP,
scaled with its sink} 1680 -222 0 0 0.2 0.2 {}
C {nfet.sym} 1570 -130 0 0 {name=N29 l=20n nfin=16}
C {lab_pin.sym} 1590 -100 3 0 {name=l48 lab=VSS}
C {lab_pin.sym} 1590 -130 0 1 {name=l49 lab=VSS}
T {weight 16} 1638 -137 0 0 0.2 0.2 {}

N 1950 -280 1950 -400 {lab=THN}
N 2070 -280 2070 -440 {lab=THP}
N 1950 -220 1950 -190 {lab=CELL5}
N 2070 -220 2070 -190 {lab=CELL5}
N 1950 -190 2010 -190 {lab=CELL5}
N 2010 -190 2070 -190 {lab=CELL5}
N 2010 -190 2010 -160 {lab=CELL5}
N 1970 -40 1970 -130 {lab=VBU}
C {lab_wire.sym} 2060 -190 0 0 {name=l50 lab=CELL5}
C {nfet.sym} 1930 -250 0 0 {name=N33 l=20n nfin=32}
C {lab_pin.sym} 1910 -250 0 0 {name=l51 lab=T5}
C {lab_pin.sym} 1950 -250 0 1 {name=l52 lab=VSS}
T {set bit lowers THN,
scaled with its sink} 1920 -222 0 1 0.2 0.2 {}
C {nfet.sym} 2090 -250 0 1 {name=N34 l=20n nfin=32}
C {lab_pin.sym} 2110 -250 0 1 {name=l53 lab=T5B}
C {lab_pin.sym} 2070 -250 0 0 {name=l54 lab=VSS}
T {clear bit lowers THP,
scaled with its sink} 2100 -222 0 0 0.2 0.2 {}
C {nfet.sym} 1990 -130 0 0 {name=N32 l=20n nfin=32}
C {lab_pin.sym} 2010 -100 3 0 {name=l55 lab=VSS}
C {lab_pin.sym} 2010 -130 0 1 {name=l56 lab=VSS}
T {weight 32} 2058 -137 0 0 0.2 0.2 {}

T {fixed sinks} 2340 -560 0 0 0.3 0.3 {}
N 2400 -280 2400 -400 {lab=THN}
N 2400 -220 2400 -160 {lab=CELLN}
N 2360 -40 2360 -130 {lab=VBU}
C {lab_wire.sym} 2400 -190 0 0 {name=l57 lab=CELLN}
C {nfet.sym} 2380 -250 0 0 {name=N36 l=20n nfin=71}
C {lab_pin.sym} 2360 -250 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 2400 -250 0 1 {name=l59 lab=VSS}
T {always on, matches
the switch drop} 2450 -262 0 0 0.2 0.2 {}
C {nfet.sym} 2380 -130 0 0 {name=N35 l=20n nfin=71}
C {lab_pin.sym} 2400 -100 3 0 {name=l60 lab=VSS}
C {lab_pin.sym} 2400 -130 0 1 {name=l61 lab=VSS}
T {63 units offset THN so code 0
gives 0 V, plus 8 shared} 2450 -142 0 0 0.2 0.2 {}
N 2760 -280 2760 -440 {lab=THP}
N 2760 -220 2760 -160 {lab=CELLP}
N 2720 -40 2720 -130 {lab=VBU}
C {lab_wire.sym} 2760 -190 0 0 {name=l62 lab=CELLP}
C {nfet.sym} 2740 -250 0 0 {name=N38 l=20n nfin=8}
C {lab_pin.sym} 2720 -250 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 2760 -250 0 1 {name=l64 lab=VSS}
T {always on, matches
the switch drop} 2810 -262 0 0 0.2 0.2 {}
C {nfet.sym} 2740 -130 0 0 {name=N37 l=20n nfin=8}
C {lab_pin.sym} 2760 -100 3 0 {name=l65 lab=VSS}
C {lab_pin.sym} 2760 -130 0 1 {name=l66 lab=VSS}
T {8 units on each side cut the span
to 1.6 times the common-mode drop} 2810 -142 0 0 0.2 0.2 {}

T {decoupling} 3060 -560 0 0 0.3 0.3 {}
N 3100 -440 3100 -370 {lab=THP}
C {capa.sym} 3100 -340 0 0 {name=C1 value="\{50f*cap_scale\}" m=1}
C {lab_pin.sym} 3100 -310 3 0 {name=l67 lab=VSS}
T {holds off slicer kickback} 3085 -348 0 1 0.2 0.2 {}
N 3300 -400 3300 -370 {lab=THN}
C {capa.sym} 3300 -340 0 0 {name=C2 value="\{50f*cap_scale\}" m=1}
C {lab_pin.sym} 3300 -310 3 0 {name=l68 lab=VSS}
T {matches C1} 3285 -348 0 1 0.2 0.2 {}

T {bit inverters} -900 150 0 0 0.3 0.3 {}
N -1300 300 -1000 300 {lab=T0}
N -1000 250 -1000 300 {lab=T0}
N -1000 300 -1000 350 {lab=T0}
N -960 280 -960 300 {lab=T0B}
N -960 300 -960 320 {lab=T0B}
N -960 300 -700 300 {lab=T0B}
C {lab_pin.sym} -700 300 0 1 {name=l69 lab=T0B}
C {pfet.sym} -980 250 2 1 {name=N5 l=20n nfin=1}
C {lab_pin.sym} -960 220 1 0 {name=l70 lab=VDD}
C {lab_pin.sym} -960 250 0 1 {name=l71 lab=VDD}
T {static, minimum size} -905 242 0 0 0.2 0.2 {}
C {nfet.sym} -980 350 0 0 {name=N6 l=20n nfin=1}
C {lab_pin.sym} -960 380 3 0 {name=l72 lab=VSS}
C {lab_pin.sym} -960 350 0 1 {name=l73 lab=VSS}
T {static, minimum size} -905 342 0 0 0.2 0.2 {}

N -1300 600 -1000 600 {lab=T1}
N -1000 550 -1000 600 {lab=T1}
N -1000 600 -1000 650 {lab=T1}
N -960 580 -960 600 {lab=T1B}
N -960 600 -960 620 {lab=T1B}
N -960 600 -700 600 {lab=T1B}
C {lab_pin.sym} -700 600 0 1 {name=l74 lab=T1B}
C {pfet.sym} -980 550 2 1 {name=N7 l=20n nfin=1}
C {lab_pin.sym} -960 520 1 0 {name=l75 lab=VDD}
C {lab_pin.sym} -960 550 0 1 {name=l76 lab=VDD}
T {static, minimum size} -905 542 0 0 0.2 0.2 {}
C {nfet.sym} -980 650 0 0 {name=N8 l=20n nfin=1}
C {lab_pin.sym} -960 680 3 0 {name=l77 lab=VSS}
C {lab_pin.sym} -960 650 0 1 {name=l78 lab=VSS}
T {static, minimum size} -905 642 0 0 0.2 0.2 {}

N -1300 900 -1000 900 {lab=T2}
N -1000 850 -1000 900 {lab=T2}
N -1000 900 -1000 950 {lab=T2}
N -960 880 -960 900 {lab=T2B}
N -960 900 -960 920 {lab=T2B}
N -960 900 -700 900 {lab=T2B}
C {lab_pin.sym} -700 900 0 1 {name=l79 lab=T2B}
C {pfet.sym} -980 850 2 1 {name=N9 l=20n nfin=1}
C {lab_pin.sym} -960 820 1 0 {name=l80 lab=VDD}
C {lab_pin.sym} -960 850 0 1 {name=l81 lab=VDD}
T {static, minimum size} -905 842 0 0 0.2 0.2 {}
C {nfet.sym} -980 950 0 0 {name=N10 l=20n nfin=1}
C {lab_pin.sym} -960 980 3 0 {name=l82 lab=VSS}
C {lab_pin.sym} -960 950 0 1 {name=l83 lab=VSS}
T {static, minimum size} -905 942 0 0 0.2 0.2 {}

N -1300 1200 -1000 1200 {lab=T3}
N -1000 1150 -1000 1200 {lab=T3}
N -1000 1200 -1000 1250 {lab=T3}
N -960 1180 -960 1200 {lab=T3B}
N -960 1200 -960 1220 {lab=T3B}
N -960 1200 -700 1200 {lab=T3B}
C {lab_pin.sym} -700 1200 0 1 {name=l84 lab=T3B}
C {pfet.sym} -980 1150 2 1 {name=N11 l=20n nfin=1}
C {lab_pin.sym} -960 1120 1 0 {name=l85 lab=VDD}
C {lab_pin.sym} -960 1150 0 1 {name=l86 lab=VDD}
T {static, minimum size} -905 1142 0 0 0.2 0.2 {}
C {nfet.sym} -980 1250 0 0 {name=N12 l=20n nfin=1}
C {lab_pin.sym} -960 1280 3 0 {name=l87 lab=VSS}
C {lab_pin.sym} -960 1250 0 1 {name=l88 lab=VSS}
T {static, minimum size} -905 1242 0 0 0.2 0.2 {}

N -1300 1500 -1000 1500 {lab=T4}
N -1000 1450 -1000 1500 {lab=T4}
N -1000 1500 -1000 1550 {lab=T4}
N -960 1480 -960 1500 {lab=T4B}
N -960 1500 -960 1520 {lab=T4B}
N -960 1500 -700 1500 {lab=T4B}
C {lab_pin.sym} -700 1500 0 1 {name=l89 lab=T4B}
C {pfet.sym} -980 1450 2 1 {name=N13 l=20n nfin=1}
C {lab_pin.sym} -960 1420 1 0 {name=l90 lab=VDD}
C {lab_pin.sym} -960 1450 0 1 {name=l91 lab=VDD}
T {static, minimum size} -905 1442 0 0 0.2 0.2 {}
C {nfet.sym} -980 1550 0 0 {name=N14 l=20n nfin=1}
C {lab_pin.sym} -960 1580 3 0 {name=l92 lab=VSS}
C {lab_pin.sym} -960 1550 0 1 {name=l93 lab=VSS}
T {static, minimum size} -905 1542 0 0 0.2 0.2 {}

N -1300 1800 -1000 1800 {lab=T5}
N -1000 1750 -1000 1800 {lab=T5}
N -1000 1800 -1000 1850 {lab=T5}
N -960 1780 -960 1800 {lab=T5B}
N -960 1800 -960 1820 {lab=T5B}
N -960 1800 -700 1800 {lab=T5B}
C {lab_pin.sym} -700 1800 0 1 {name=l94 lab=T5B}
C {pfet.sym} -980 1750 2 1 {name=N15 l=20n nfin=1}
C {lab_pin.sym} -960 1720 1 0 {name=l95 lab=VDD}
C {lab_pin.sym} -960 1750 0 1 {name=l96 lab=VDD}
T {static, minimum size} -905 1742 0 0 0.2 0.2 {}
C {nfet.sym} -980 1850 0 0 {name=N16 l=20n nfin=1}
C {lab_pin.sym} -960 1880 3 0 {name=l97 lab=VSS}
C {lab_pin.sym} -960 1850 0 1 {name=l98 lab=VSS}
T {static, minimum size} -905 1842 0 0 0.2 0.2 {}

T {wire loads} -320 190 0 0 0.3 0.3 {}
C {capa.sym} -300 300 0 0 {name=C3 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} -300 270 0 0 {name=l99 lab=THP}
C {lab_pin.sym} -300 330 0 0 {name=l100 lab=VSS}
C {capa.sym} -80 300 0 0 {name=C4 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} -80 270 0 0 {name=l101 lab=THN}
C {lab_pin.sym} -80 330 0 0 {name=l102 lab=VSS}
C {capa.sym} 140 300 0 0 {name=C5 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 140 270 0 0 {name=l103 lab=PB}
C {lab_pin.sym} 140 330 0 0 {name=l104 lab=VSS}
C {capa.sym} 360 300 0 0 {name=C6 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 360 270 0 0 {name=l105 lab=VBU}
C {lab_pin.sym} 360 330 0 0 {name=l106 lab=VSS}
C {capa.sym} 580 300 0 0 {name=C7 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 580 270 0 0 {name=l107 lab=T0B}
C {lab_pin.sym} 580 330 0 0 {name=l108 lab=VSS}
C {capa.sym} 800 300 0 0 {name=C8 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 800 270 0 0 {name=l109 lab=T1B}
C {lab_pin.sym} 800 330 0 0 {name=l110 lab=VSS}
C {capa.sym} -300 480 0 0 {name=C9 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} -300 450 0 0 {name=l111 lab=T2B}
C {lab_pin.sym} -300 510 0 0 {name=l112 lab=VSS}
C {capa.sym} -80 480 0 0 {name=C10 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} -80 450 0 0 {name=l113 lab=T3B}
C {lab_pin.sym} -80 510 0 0 {name=l114 lab=VSS}
C {capa.sym} 140 480 0 0 {name=C11 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 140 450 0 0 {name=l115 lab=T4B}
C {lab_pin.sym} 140 510 0 0 {name=l116 lab=VSS}
C {capa.sym} 360 480 0 0 {name=C12 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 360 450 0 0 {name=l117 lab=T5B}
C {lab_pin.sym} 360 510 0 0 {name=l118 lab=VSS}
C {capa.sym} 580 480 0 0 {name=C13 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 580 450 0 0 {name=l119 lab=CELL0}
C {lab_pin.sym} 580 510 0 0 {name=l120 lab=VSS}
C {capa.sym} 800 480 0 0 {name=C14 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 800 450 0 0 {name=l121 lab=CELL1}
C {lab_pin.sym} 800 510 0 0 {name=l122 lab=VSS}
C {capa.sym} -300 660 0 0 {name=C15 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} -300 630 0 0 {name=l123 lab=CELL2}
C {lab_pin.sym} -300 690 0 0 {name=l124 lab=VSS}
C {capa.sym} -80 660 0 0 {name=C16 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} -80 630 0 0 {name=l125 lab=CELL3}
C {lab_pin.sym} -80 690 0 0 {name=l126 lab=VSS}
C {capa.sym} 140 660 0 0 {name=C17 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 140 630 0 0 {name=l127 lab=CELL4}
C {lab_pin.sym} 140 690 0 0 {name=l128 lab=VSS}
C {capa.sym} 360 660 0 0 {name=C18 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 360 630 0 0 {name=l129 lab=CELL5}
C {lab_pin.sym} 360 690 0 0 {name=l130 lab=VSS}
C {capa.sym} 580 660 0 0 {name=C19 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 580 630 0 0 {name=l131 lab=CELLN}
C {lab_pin.sym} 580 690 0 0 {name=l132 lab=VSS}
C {capa.sym} 800 660 0 0 {name=C20 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 800 630 0 0 {name=l133 lab=CELLP}
C {lab_pin.sym} 800 690 0 0 {name=l134 lab=VSS}
