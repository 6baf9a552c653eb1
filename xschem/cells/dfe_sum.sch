v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dfe_sum.sch  DFE summer with one 6-bit tap} -600 -330 0 0 0.4 0.4 {}
C {ipin.sym} -600 300 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 600 0 0 {name=p2 lab=INN}
C {ipin.sym} -600 160 0 0 {name=p3 lab=DP}
C {ipin.sym} -600 200 0 0 {name=p4 lab=DN}
C {opin.sym} 3200 140 0 0 {name=p5 lab=OUTP}
C {opin.sym} 3200 180 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -600 1340 0 0 {name=p7 lab=T0}
C {ipin.sym} -600 1600 0 0 {name=p8 lab=T1}
C {ipin.sym} -600 1860 0 0 {name=p9 lab=T2}
C {ipin.sym} -600 2120 0 0 {name=p10 lab=T3}
C {ipin.sym} -600 2380 0 0 {name=p11 lab=T4}
C {ipin.sym} -600 2640 0 0 {name=p12 lab=T5}
C {ipin.sym} -600 450 0 0 {name=p13 lab=VBN}
C {iopin.sym} -600 0 0 1 {name=p14 lab=VDD}
C {iopin.sym} -600 2860 0 1 {name=p15 lab=VSS}
T {OUTP-OUTN follows INP-INN with a gain of about 1.75.} -600 -260 0 0 0.25 0.25 {}
T {DP high subtracts the tap from OUTP-OUTN, DN high adds it.} -600 -236 0 0 0.25 0.25 {}
T {The tap is T5..T0 times 1.75 mV at tt, 106 mV at code 63.} -600 -212 0 0 0.25 0.25 {}
T {The unused tap current is drawn from MID, the midpoint of R3 and R4, so the loads carry the whole tap current at every code and the output CM stays near 0.5 V at tt.} -600 -188 0 0 0.25 0.25 {}
T {R3 and R4 load OUTP-OUTN at every code, which costs about a fifth of the gain and swing.} -600 -164 0 0 0.25 0.25 {}
T {Supply current is 1.0 mA at tt for any code.} -600 -140 0 0 0.25 0.25 {}

T {loads} 40 -70 0 0 0.3 0.3 {}
N -600 0 0 0 {lab=VDD}
N 0 0 160 0 {lab=VDD}
N 0 0 0 30 {lab=VDD}
N 160 0 160 30 {lab=VDD}
C {res.sym} 0 60 0 0 {name=R2 value="\{414*res_scale\}" m=1}
T {matches R1} -20 50 0 1 0.2 0.2 {}
C {res.sym} 160 60 0 0 {name=R1 value="\{414*res_scale\}" m=1}
T {output CM 0.5 V with 1.0 mA through both loads} 290 50 0 0 0.2 0.2 {}
N 0 90 0 180 {lab=OUTN}
N 160 90 160 140 {lab=OUTP}
C {lab_wire.sym} 0 180 0 0 {name=l1 lab=OUTN}
C {lab_wire.sym} 160 140 0 0 {name=l2 lab=OUTP}
N 160 140 480 140 {lab=OUTP}
N 480 140 1020 140 {lab=OUTP}
N 1020 140 1780 140 {lab=OUTP}
N 1780 140 3200 140 {lab=OUTP}
N 0 180 320 180 {lab=OUTN}
N 320 180 860 180 {lab=OUTN}
N 860 180 1620 180 {lab=OUTN}
N 1620 180 3200 180 {lab=OUTN}

T {main pair} 360 90 0 0 0.3 0.3 {}
N -600 300 280 300 {lab=INP}
N 320 180 320 270 {lab=OUTN}
C {nfet.sym} 300 300 0 0 {name=N1 l=20n nfin=128}
C {lab_pin.sym} 320 300 2 0 {name=l3 lab=VSS}
T {low Vgs keeps TAIL at 0.15 V with a 0.435 V input at ss_hot} 260 270 0 1 0.2 0.2 {}
N 480 140 480 270 {lab=OUTP}
C {nfet.sym} 500 300 0 1 {name=N2 l=20n nfin=128}
C {lab_pin.sym} 480 300 0 0 {name=l4 lab=VSS}
T {matches N1} 635 270 0 0 0.2 0.2 {}
N -600 600 620 600 {lab=INN}
N 620 600 620 300 {lab=INN}
N 620 300 520 300 {lab=INN}
N 320 330 320 360 {lab=TAIL}
N 320 360 400 360 {lab=TAIL}
N 400 360 480 360 {lab=TAIL}
N 480 360 480 330 {lab=TAIL}
N 400 360 400 390 {lab=TAIL}
N 400 390 400 420 {lab=TAIL}
C {lab_pin.sym} 400 390 2 0 {name=l5 lab=TAIL}
N -600 450 -500 450 {lab=VBN}
N -500 450 360 450 {lab=VBN}
C {nfet.sym} 380 450 0 0 {name=N3 l=20n nfin=104}
C {lab_pin.sym} 400 450 2 0 {name=l6 lab=VSS}
T {0.6 mA at 5.8 uA a fin} 460 440 0 0 0.2 0.2 {}
N 400 480 400 520 {lab=VSS}
C {lab_pin.sym} 400 520 3 0 {name=l7 lab=VSS}

T {tap pair} 900 90 0 0 0.3 0.3 {}
N 860 180 860 270 {lab=OUTN}
C {nfet.sym} 840 300 0 0 {name=N5 l=20n nfin=24}
C {lab_pin.sym} 820 300 0 0 {name=l8 lab=DN}
C {lab_pin.sym} 860 300 2 0 {name=l9 lab=VSS}
T {matches N4} 800 270 0 1 0.2 0.2 {}
N 1020 140 1020 270 {lab=OUTP}
C {nfet.sym} 1040 300 0 1 {name=N4 l=20n nfin=24}
C {lab_pin.sym} 1060 300 2 0 {name=l10 lab=DP}
C {lab_pin.sym} 1020 300 0 0 {name=l11 lab=VSS}
T {DP high pulls OUTP down, keeps TAP at 0.14 V at code 63} 1080 270 0 0 0.2 0.2 {}
N 860 330 860 360 {lab=TAP}
N 860 360 940 360 {lab=TAP}
N 940 360 1020 360 {lab=TAP}
N 1020 360 1020 330 {lab=TAP}
N 940 360 940 400 {lab=TAP}
N 940 400 940 740 {lab=TAP}
C {lab_pin.sym} 940 400 2 0 {name=l12 lab=TAP}

T {midpoint resistors} 1640 90 0 0 0.3 0.3 {}
N 1620 180 1620 270 {lab=OUTN}
C {res.sym} 1620 300 0 0 {name=R4 value="\{1.1k*res_scale\}" m=1}
T {matches R3} 1600 290 0 1 0.2 0.2 {}
N 1780 140 1780 270 {lab=OUTP}
C {res.sym} 1780 300 0 0 {name=R3 value="\{1.1k*res_scale\}" m=1}
T {keeps about 80 % of the gain and MID at 0.22 V or more at code 0} 1880 270 0 0 0.2 0.2 {}
T {ideal, so the unused tap current splits exactly} 1880 294 0 0 0.2 0.2 {}
T {1k lost the tap-loop bench's operating point at ss_cold} 1880 318 0 0 0.2 0.2 {}
N 1620 330 1620 360 {lab=MID}
N 1620 360 1700 360 {lab=MID}
N 1700 360 1780 360 {lab=MID}
N 1780 360 1780 330 {lab=MID}
N 1700 360 1700 400 {lab=MID}
N 1700 400 1700 700 {lab=MID}
C {lab_pin.sym} 1700 400 2 0 {name=l17 lab=MID}

N 820 740 940 740 {lab=TAP}
N 940 740 1220 740 {lab=TAP}
N 1220 740 1620 740 {lab=TAP}
N 1620 740 2020 740 {lab=TAP}
N 2020 740 2420 740 {lab=TAP}
N 2420 740 2820 740 {lab=TAP}
N 980 700 1380 700 {lab=MID}
N 1380 700 1700 700 {lab=MID}
N 1700 700 1780 700 {lab=MID}
N 1780 700 2180 700 {lab=MID}
N 2180 700 2580 700 {lab=MID}
N 2580 700 2980 700 {lab=MID}
N -500 450 -500 1080 {lab=VBN}
N -500 1080 840 1080 {lab=VBN}
N 840 1080 1240 1080 {lab=VBN}
N 1240 1080 1640 1080 {lab=VBN}
N 1640 1080 2040 1080 {lab=VBN}
N 2040 1080 2440 1080 {lab=VBN}
N 2440 1080 2840 1080 {lab=VBN}

T {tap current bit 0} 830 1110 0 0 0.3 0.3 {}
N 820 740 820 820 {lab=TAP}
C {nfet.sym} 800 850 0 0 {name=N9 l=20n nfin=2}
C {lab_pin.sym} 780 850 0 0 {name=l18 lab=T0}
C {lab_pin.sym} 820 850 2 0 {name=l19 lab=VSS}
T {twice the tail fins, so the cell keeps its headroom} 790 812 0 1 0.2 0.2 {}
N 980 700 980 820 {lab=MID}
C {nfet.sym} 1000 850 0 1 {name=N10 l=20n nfin=2}
C {lab_pin.sym} 1020 850 2 0 {name=l20 lab=T0B}
C {lab_pin.sym} 980 850 0 0 {name=l21 lab=VSS}
T {matches N9} 1010 812 0 0 0.2 0.2 {}
N 820 880 820 910 {lab=CELL0}
N 820 910 900 910 {lab=CELL0}
N 900 910 980 910 {lab=CELL0}
N 980 910 980 880 {lab=CELL0}
N 900 910 900 940 {lab=CELL0}
N 900 940 900 970 {lab=CELL0}
C {lab_pin.sym} 900 940 2 0 {name=l22 lab=CELL0}
N 840 1080 840 1000 {lab=VBN}
N 840 1000 860 1000 {lab=VBN}
C {nfet.sym} 880 1000 0 0 {name=N8 l=20n nfin=1}
C {lab_pin.sym} 900 1000 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} 900 1030 3 0 {name=l24 lab=VSS}
T {1 x 5.8 uA, one LSB of 1.75 mV} 970 990 0 0 0.2 0.2 {}

T {tap current bit 1} 1230 1110 0 0 0.3 0.3 {}
N 1220 740 1220 820 {lab=TAP}
C {nfet.sym} 1200 850 0 0 {name=N12 l=20n nfin=4}
C {lab_pin.sym} 1180 850 0 0 {name=l25 lab=T1}
C {lab_pin.sym} 1220 850 2 0 {name=l26 lab=VSS}
T {twice its tail} 1190 812 0 1 0.2 0.2 {}
N 1380 700 1380 820 {lab=MID}
C {nfet.sym} 1400 850 0 1 {name=N13 l=20n nfin=4}
C {lab_pin.sym} 1420 850 2 0 {name=l27 lab=T1B}
C {lab_pin.sym} 1380 850 0 0 {name=l28 lab=VSS}
T {matches N12} 1410 812 0 0 0.2 0.2 {}
N 1220 880 1220 910 {lab=CELL1}
N 1220 910 1300 910 {lab=CELL1}
N 1300 910 1380 910 {lab=CELL1}
N 1380 910 1380 880 {lab=CELL1}
N 1300 910 1300 940 {lab=CELL1}
N 1300 940 1300 970 {lab=CELL1}
C {lab_pin.sym} 1300 940 2 0 {name=l29 lab=CELL1}
N 1240 1080 1240 1000 {lab=VBN}
N 1240 1000 1260 1000 {lab=VBN}
C {nfet.sym} 1280 1000 0 0 {name=N11 l=20n nfin=2}
C {lab_pin.sym} 1300 1000 2 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1300 1030 3 0 {name=l31 lab=VSS}
T {2 x 5.8 uA} 1370 990 0 0 0.2 0.2 {}

T {tap current bit 2} 1630 1110 0 0 0.3 0.3 {}
N 1620 740 1620 820 {lab=TAP}
C {nfet.sym} 1600 850 0 0 {name=N15 l=20n nfin=8}
C {lab_pin.sym} 1580 850 0 0 {name=l32 lab=T2}
C {lab_pin.sym} 1620 850 2 0 {name=l33 lab=VSS}
T {twice its tail} 1590 812 0 1 0.2 0.2 {}
N 1780 700 1780 820 {lab=MID}
C {nfet.sym} 1800 850 0 1 {name=N16 l=20n nfin=8}
C {lab_pin.sym} 1820 850 2 0 {name=l34 lab=T2B}
C {lab_pin.sym} 1780 850 0 0 {name=l35 lab=VSS}
T {matches N15} 1810 812 0 0 0.2 0.2 {}
N 1620 880 1620 910 {lab=CELL2}
N 1620 910 1700 910 {lab=CELL2}
N 1700 910 1780 910 {lab=CELL2}
N 1780 910 1780 880 {lab=CELL2}
N 1700 910 1700 940 {lab=CELL2}
N 1700 940 1700 970 {lab=CELL2}
C {lab_pin.sym} 1700 940 2 0 {name=l36 lab=CELL2}
N 1640 1080 1640 1000 {lab=VBN}
N 1640 1000 1660 1000 {lab=VBN}
C {nfet.sym} 1680 1000 0 0 {name=N14 l=20n nfin=4}
C {lab_pin.sym} 1700 1000 2 0 {name=l37 lab=VSS}
C {lab_pin.sym} 1700 1030 3 0 {name=l38 lab=VSS}
T {4 x 5.8 uA} 1770 990 0 0 0.2 0.2 {}

T {tap current bit 3} 2030 1110 0 0 0.3 0.3 {}
N 2020 740 2020 820 {lab=TAP}
C {nfet.sym} 2000 850 0 0 {name=N18 l=20n nfin=16}
C {lab_pin.sym} 1980 850 0 0 {name=l39 lab=T3}
C {lab_pin.sym} 2020 850 2 0 {name=l40 lab=VSS}
T {twice its tail} 1990 812 0 1 0.2 0.2 {}
N 2180 700 2180 820 {lab=MID}
C {nfet.sym} 2200 850 0 1 {name=N19 l=20n nfin=16}
C {lab_pin.sym} 2220 850 2 0 {name=l41 lab=T3B}
C {lab_pin.sym} 2180 850 0 0 {name=l42 lab=VSS}
T {matches N18} 2210 812 0 0 0.2 0.2 {}
N 2020 880 2020 910 {lab=CELL3}
N 2020 910 2100 910 {lab=CELL3}
N 2100 910 2180 910 {lab=CELL3}
N 2180 910 2180 880 {lab=CELL3}
N 2100 910 2100 940 {lab=CELL3}
N 2100 940 2100 970 {lab=CELL3}
C {lab_pin.sym} 2100 940 2 0 {name=l43 lab=CELL3}
N 2040 1080 2040 1000 {lab=VBN}
N 2040 1000 2060 1000 {lab=VBN}
C {nfet.sym} 2080 1000 0 0 {name=N17 l=20n nfin=8}
C {lab_pin.sym} 2100 1000 2 0 {name=l44 lab=VSS}
C {lab_pin.sym} 2100 1030 3 0 {name=l45 lab=VSS}
T {8 x 5.8 uA} 2170 990 0 0 0.2 0.2 {}

T {tap current bit 4} 2430 1110 0 0 0.3 0.3 {}
N 2420 740 2420 820 {lab=TAP}
C {nfet.sym} 2400 850 0 0 {name=N21 l=20n nfin=32}
C {lab_pin.sym} 2380 850 0 0 {name=l46 lab=T4}
C {lab_pin.sym} 2420 850 2 0 {name=l47 lab=VSS}
T {twice its tail} 2390 812 0 1 0.2 0.2 {}
N 2580 700 2580 820 {lab=MID}
C {nfet.sym} 2600 850 0 1 {name=N22 l=20n nfin=32}
C {lab_pin.sym} 2620 850 2 0 {name=l48 lab=T4B}
C {lab_pin.sym} 2580 850 0 0 {name=l49 lab=VSS}
T {matches N21} 2610 812 0 0 0.2 0.2 {}
N 2420 880 2420 910 {lab=CELL4}
N 2420 910 2500 910 {lab=CELL4}
N 2500 910 2580 910 {lab=CELL4}
N 2580 910 2580 880 {lab=CELL4}
N 2500 910 2500 940 {lab=CELL4}
N 2500 940 2500 970 {lab=CELL4}
C {lab_pin.sym} 2500 940 2 0 {name=l50 lab=CELL4}
N 2440 1080 2440 1000 {lab=VBN}
N 2440 1000 2460 1000 {lab=VBN}
C {nfet.sym} 2480 1000 0 0 {name=N20 l=20n nfin=16}
C {lab_pin.sym} 2500 1000 2 0 {name=l51 lab=VSS}
C {lab_pin.sym} 2500 1030 3 0 {name=l52 lab=VSS}
T {16 x 5.8 uA} 2570 990 0 0 0.2 0.2 {}

T {tap current bit 5} 2830 1110 0 0 0.3 0.3 {}
N 2820 740 2820 820 {lab=TAP}
C {nfet.sym} 2800 850 0 0 {name=N24 l=20n nfin=64}
C {lab_pin.sym} 2780 850 0 0 {name=l53 lab=T5}
C {lab_pin.sym} 2820 850 2 0 {name=l54 lab=VSS}
T {twice its tail} 2790 812 0 1 0.2 0.2 {}
N 2980 700 2980 820 {lab=MID}
C {nfet.sym} 3000 850 0 1 {name=N25 l=20n nfin=64}
C {lab_pin.sym} 3020 850 2 0 {name=l55 lab=T5B}
C {lab_pin.sym} 2980 850 0 0 {name=l56 lab=VSS}
T {matches N24} 3010 812 0 0 0.2 0.2 {}
N 2820 880 2820 910 {lab=CELL5}
N 2820 910 2900 910 {lab=CELL5}
N 2900 910 2980 910 {lab=CELL5}
N 2980 910 2980 880 {lab=CELL5}
N 2900 910 2900 940 {lab=CELL5}
N 2900 940 2900 970 {lab=CELL5}
C {lab_pin.sym} 2900 940 2 0 {name=l57 lab=CELL5}
N 2840 1080 2840 1000 {lab=VBN}
N 2840 1000 2860 1000 {lab=VBN}
C {nfet.sym} 2880 1000 0 0 {name=N23 l=20n nfin=32}
C {lab_pin.sym} 2900 1000 2 0 {name=l58 lab=VSS}
C {lab_pin.sym} 2900 1030 3 0 {name=l59 lab=VSS}
T {32 x 5.8 uA} 2970 990 0 0 0.2 0.2 {}

T {code inverters} -600 1180 0 0 0.3 0.3 {}
N -600 1340 -390 1340 {lab=T0}
N -390 1300 -390 1340 {lab=T0}
N -390 1340 -390 1380 {lab=T0}
N -390 1300 -320 1300 {lab=T0}
N -390 1380 -320 1380 {lab=T0}
C {lab_pin.sym} -280 1270 1 0 {name=l60 lab=VDD}
C {pfet.sym} -300 1300 2 1 {name=N26 l=20n nfin=1}
C {lab_pin.sym} -280 1300 2 0 {name=l61 lab=VDD}
T {static code, minimum size} -230 1290 0 0 0.2 0.2 {}
N -280 1330 -280 1340 {lab=T0B}
N -280 1340 -280 1350 {lab=T0B}
C {nfet.sym} -300 1380 0 0 {name=N27 l=20n nfin=1}
C {lab_pin.sym} -280 1380 2 0 {name=l62 lab=VSS}
T {minimum size} -230 1370 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 1410 3 0 {name=l63 lab=VSS}
N -280 1340 -120 1340 {lab=T0B}
C {lab_pin.sym} -120 1340 2 0 {name=l64 lab=T0B}

N -600 1600 -390 1600 {lab=T1}
N -390 1560 -390 1600 {lab=T1}
N -390 1600 -390 1640 {lab=T1}
N -390 1560 -320 1560 {lab=T1}
N -390 1640 -320 1640 {lab=T1}
C {lab_pin.sym} -280 1530 1 0 {name=l65 lab=VDD}
C {pfet.sym} -300 1560 2 1 {name=N28 l=20n nfin=1}
C {lab_pin.sym} -280 1560 2 0 {name=l66 lab=VDD}
T {static code, minimum size} -230 1550 0 0 0.2 0.2 {}
N -280 1590 -280 1600 {lab=T1B}
N -280 1600 -280 1610 {lab=T1B}
C {nfet.sym} -300 1640 0 0 {name=N29 l=20n nfin=1}
C {lab_pin.sym} -280 1640 2 0 {name=l67 lab=VSS}
T {minimum size} -230 1630 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 1670 3 0 {name=l68 lab=VSS}
N -280 1600 -120 1600 {lab=T1B}
C {lab_pin.sym} -120 1600 2 0 {name=l69 lab=T1B}

N -600 1860 -390 1860 {lab=T2}
N -390 1820 -390 1860 {lab=T2}
N -390 1860 -390 1900 {lab=T2}
N -390 1820 -320 1820 {lab=T2}
N -390 1900 -320 1900 {lab=T2}
C {lab_pin.sym} -280 1790 1 0 {name=l70 lab=VDD}
C {pfet.sym} -300 1820 2 1 {name=N30 l=20n nfin=1}
C {lab_pin.sym} -280 1820 2 0 {name=l71 lab=VDD}
T {static code, minimum size} -230 1810 0 0 0.2 0.2 {}
N -280 1850 -280 1860 {lab=T2B}
N -280 1860 -280 1870 {lab=T2B}
C {nfet.sym} -300 1900 0 0 {name=N31 l=20n nfin=1}
C {lab_pin.sym} -280 1900 2 0 {name=l72 lab=VSS}
T {minimum size} -230 1890 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 1930 3 0 {name=l73 lab=VSS}
N -280 1860 -120 1860 {lab=T2B}
C {lab_pin.sym} -120 1860 2 0 {name=l74 lab=T2B}

N -600 2120 -390 2120 {lab=T3}
N -390 2080 -390 2120 {lab=T3}
N -390 2120 -390 2160 {lab=T3}
N -390 2080 -320 2080 {lab=T3}
N -390 2160 -320 2160 {lab=T3}
C {lab_pin.sym} -280 2050 1 0 {name=l75 lab=VDD}
C {pfet.sym} -300 2080 2 1 {name=N32 l=20n nfin=1}
C {lab_pin.sym} -280 2080 2 0 {name=l76 lab=VDD}
T {static code, minimum size} -230 2070 0 0 0.2 0.2 {}
N -280 2110 -280 2120 {lab=T3B}
N -280 2120 -280 2130 {lab=T3B}
C {nfet.sym} -300 2160 0 0 {name=N33 l=20n nfin=1}
C {lab_pin.sym} -280 2160 2 0 {name=l77 lab=VSS}
T {minimum size} -230 2150 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 2190 3 0 {name=l78 lab=VSS}
N -280 2120 -120 2120 {lab=T3B}
C {lab_pin.sym} -120 2120 2 0 {name=l79 lab=T3B}

N -600 2380 -390 2380 {lab=T4}
N -390 2340 -390 2380 {lab=T4}
N -390 2380 -390 2420 {lab=T4}
N -390 2340 -320 2340 {lab=T4}
N -390 2420 -320 2420 {lab=T4}
C {lab_pin.sym} -280 2310 1 0 {name=l80 lab=VDD}
C {pfet.sym} -300 2340 2 1 {name=N34 l=20n nfin=1}
C {lab_pin.sym} -280 2340 2 0 {name=l81 lab=VDD}
T {static code, minimum size} -230 2330 0 0 0.2 0.2 {}
N -280 2370 -280 2380 {lab=T4B}
N -280 2380 -280 2390 {lab=T4B}
C {nfet.sym} -300 2420 0 0 {name=N35 l=20n nfin=1}
C {lab_pin.sym} -280 2420 2 0 {name=l82 lab=VSS}
T {minimum size} -230 2410 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 2450 3 0 {name=l83 lab=VSS}
N -280 2380 -120 2380 {lab=T4B}
C {lab_pin.sym} -120 2380 2 0 {name=l84 lab=T4B}

N -600 2640 -390 2640 {lab=T5}
N -390 2600 -390 2640 {lab=T5}
N -390 2640 -390 2680 {lab=T5}
N -390 2600 -320 2600 {lab=T5}
N -390 2680 -320 2680 {lab=T5}
C {lab_pin.sym} -280 2570 1 0 {name=l85 lab=VDD}
C {pfet.sym} -300 2600 2 1 {name=N36 l=20n nfin=1}
C {lab_pin.sym} -280 2600 2 0 {name=l86 lab=VDD}
T {static code, minimum size} -230 2590 0 0 0.2 0.2 {}
N -280 2630 -280 2640 {lab=T5B}
N -280 2640 -280 2650 {lab=T5B}
C {nfet.sym} -300 2680 0 0 {name=N37 l=20n nfin=1}
C {lab_pin.sym} -280 2680 2 0 {name=l87 lab=VSS}
T {minimum size} -230 2670 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 2710 3 0 {name=l88 lab=VSS}
N -280 2640 -120 2640 {lab=T5B}
C {lab_pin.sym} -120 2640 2 0 {name=l89 lab=T5B}

T {wire loads} 200 1250 0 0 0.3 0.3 {}
C {capa.sym} 200 1400 0 0 {name=C1 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 200 1370 1 0 {name=l90 lab=OUTP}
C {lab_pin.sym} 200 1430 3 0 {name=l91 lab=VSS}
C {capa.sym} 300 1400 0 0 {name=C2 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 300 1370 1 0 {name=l92 lab=OUTN}
C {lab_pin.sym} 300 1430 3 0 {name=l93 lab=VSS}
C {capa.sym} 400 1400 0 0 {name=C3 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 400 1370 1 0 {name=l94 lab=TAIL}
C {lab_pin.sym} 400 1430 3 0 {name=l95 lab=VSS}
C {capa.sym} 500 1400 0 0 {name=C4 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 500 1370 1 0 {name=l96 lab=TAP}
C {lab_pin.sym} 500 1430 3 0 {name=l97 lab=VSS}
C {capa.sym} 600 1400 0 0 {name=C5 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 600 1370 1 0 {name=l98 lab=MID}
C {lab_pin.sym} 600 1430 3 0 {name=l99 lab=VSS}
C {capa.sym} 700 1400 0 0 {name=C6 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 700 1370 1 0 {name=l100 lab=CELL0}
C {lab_pin.sym} 700 1430 3 0 {name=l101 lab=VSS}
C {capa.sym} 800 1400 0 0 {name=C7 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 800 1370 1 0 {name=l102 lab=CELL1}
C {lab_pin.sym} 800 1430 3 0 {name=l103 lab=VSS}
C {capa.sym} 900 1400 0 0 {name=C8 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 900 1370 1 0 {name=l104 lab=CELL2}
C {lab_pin.sym} 900 1430 3 0 {name=l105 lab=VSS}
C {capa.sym} 1000 1400 0 0 {name=C9 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1000 1370 1 0 {name=l106 lab=CELL3}
C {lab_pin.sym} 1000 1430 3 0 {name=l107 lab=VSS}
C {capa.sym} 1100 1400 0 0 {name=C10 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1100 1370 1 0 {name=l108 lab=CELL4}
C {lab_pin.sym} 1100 1430 3 0 {name=l109 lab=VSS}
C {capa.sym} 1200 1400 0 0 {name=C11 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1200 1370 1 0 {name=l110 lab=CELL5}
C {lab_pin.sym} 1200 1430 3 0 {name=l111 lab=VSS}
C {capa.sym} 1300 1400 0 0 {name=C12 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1300 1370 1 0 {name=l112 lab=T0B}
C {lab_pin.sym} 1300 1430 3 0 {name=l113 lab=VSS}
C {capa.sym} 1400 1400 0 0 {name=C13 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1400 1370 1 0 {name=l114 lab=T1B}
C {lab_pin.sym} 1400 1430 3 0 {name=l115 lab=VSS}
C {capa.sym} 1500 1400 0 0 {name=C14 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1500 1370 1 0 {name=l116 lab=T2B}
C {lab_pin.sym} 1500 1430 3 0 {name=l117 lab=VSS}
C {capa.sym} 1600 1400 0 0 {name=C15 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1600 1370 1 0 {name=l118 lab=T3B}
C {lab_pin.sym} 1600 1430 3 0 {name=l119 lab=VSS}
C {capa.sym} 1700 1400 0 0 {name=C16 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1700 1370 1 0 {name=l120 lab=T4B}
C {lab_pin.sym} 1700 1430 3 0 {name=l121 lab=VSS}
C {capa.sym} 1800 1400 0 0 {name=C17 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1800 1370 1 0 {name=l122 lab=T5B}
C {lab_pin.sym} 1800 1430 3 0 {name=l123 lab=VSS}
