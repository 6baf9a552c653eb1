v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dfe_sum.sch  DFE summer with one 6-bit tap} 0 -650 0 0 0.4 0.4 {}
C {ipin.sym} 0 -570 0 0 {name=p1 lab=INP}
C {ipin.sym} 0 -540 0 0 {name=p2 lab=INN}
C {ipin.sym} 0 -510 0 0 {name=p3 lab=DP}
C {ipin.sym} 0 -480 0 0 {name=p4 lab=DN}
C {opin.sym} 0 -450 0 0 {name=p5 lab=OUTP}
C {opin.sym} 0 -420 0 0 {name=p6 lab=OUTN}
C {ipin.sym} 0 -390 0 0 {name=p7 lab=T0}
C {ipin.sym} 0 -360 0 0 {name=p8 lab=T1}
C {ipin.sym} 0 -330 0 0 {name=p9 lab=T2}
C {ipin.sym} 0 -300 0 0 {name=p10 lab=T3}
C {ipin.sym} 0 -270 0 0 {name=p11 lab=T4}
C {ipin.sym} 0 -240 0 0 {name=p12 lab=T5}
C {ipin.sym} 0 -210 0 0 {name=p13 lab=VBN}
C {iopin.sym} 0 -180 0 0 {name=p14 lab=VDD}
C {iopin.sym} 0 -150 0 0 {name=p15 lab=VSS}
T {OUTP-OUTN follows INP-INN with a gain of about 2.} 600 -570 0 0 0.25 0.25 {}
T {DP high subtracts the tap from OUTP-OUTN, DN high adds it.} 600 -546 0 0 0.25 0.25 {}
T {The tap is T5..T0 times 2.3 mV at tt, 136 mV at code 63.} 600 -522 0 0 0.25 0.25 {}
T {The unused tap current splits evenly across both loads, so the output CM stays at 0.5 V for every code.} 600 -498 0 0 0.25 0.25 {}
T {Supply current is 1.0 mA at tt for any code.} 600 -474 0 0 0.25 0.25 {}

T {loads} 160 -120 0 0 0.3 0.3 {}
C {res.sym} 200 0 0 0 {name=R1 value="\{414*res_scale\}" m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=OUTP}
T {output CM 0.5 V with 1.0 mA through both loads} 215 -10 0 0 0.2 0.2 {}
C {res.sym} 200 150 0 0 {name=R2 value="\{414*res_scale\}" m=1}
C {lab_pin.sym} 200 120 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 200 180 0 0 {name=l4 lab=OUTN}
T {matches R1} 215 140 0 0 0.2 0.2 {}

T {main pair} 780 -120 0 0 0.3 0.3 {}
C {nfet.sym} 820 0 0 0 {name=N1 l=20n nfin=128}
C {lab_pin.sym} 840 -30 0 0 {name=l5 lab=OUTN}
C {lab_pin.sym} 800 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 840 30 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 840 0 0 0 {name=l8 lab=VSS}
T {low Vgs keeps TAIL at 0.15 V with a 0.435 V input at ss_hot} 860 -10 0 0 0.2 0.2 {}
C {nfet.sym} 820 150 0 0 {name=N2 l=20n nfin=128}
C {lab_pin.sym} 840 120 0 0 {name=l9 lab=OUTP}
C {lab_pin.sym} 800 150 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 840 180 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 840 150 0 0 {name=l12 lab=VSS}
T {matches N1} 860 140 0 0 0.2 0.2 {}
C {nfet.sym} 820 300 0 0 {name=N3 l=20n nfin=104}
C {lab_pin.sym} 840 270 0 0 {name=l13 lab=TAIL}
C {lab_pin.sym} 800 300 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 840 330 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 840 300 0 0 {name=l16 lab=VSS}
T {0.6 mA at 5.8 uA a fin} 860 290 0 0 0.2 0.2 {}

T {tap pair} 1400 -120 0 0 0.3 0.3 {}
C {nfet.sym} 1440 0 0 0 {name=N4 l=20n nfin=24}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 lab=OUTP}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=DP}
C {lab_pin.sym} 1460 30 0 0 {name=l19 lab=TAP}
C {lab_pin.sym} 1460 0 0 0 {name=l20 lab=VSS}
T {DP high pulls OUTP down, keeps TAP at 0.14 V at code 63} 1480 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1440 150 0 0 {name=N5 l=20n nfin=24}
C {lab_pin.sym} 1460 120 0 0 {name=l21 lab=OUTN}
C {lab_pin.sym} 1420 150 0 0 {name=l22 lab=DN}
C {lab_pin.sym} 1460 180 0 0 {name=l23 lab=TAP}
C {lab_pin.sym} 1460 150 0 0 {name=l24 lab=VSS}
T {matches N4} 1480 140 0 0 0.2 0.2 {}

T {complement pair} 160 530 0 0 0.3 0.3 {}
C {nfet.sym} 200 650 0 0 {name=N6 l=20n nfin=16}
C {lab_pin.sym} 220 620 0 0 {name=l25 lab=OUTP}
C {lab_pin.sym} 180 650 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 220 680 0 0 {name=l27 lab=DUMP}
C {lab_pin.sym} 220 650 0 0 {name=l28 lab=VSS}
T {splits the unused tap current so the CM holds at every code} 240 640 0 0 0.2 0.2 {}
C {nfet.sym} 200 800 0 0 {name=N7 l=20n nfin=16}
C {lab_pin.sym} 220 770 0 0 {name=l29 lab=OUTN}
C {lab_pin.sym} 180 800 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 220 830 0 0 {name=l31 lab=DUMP}
C {lab_pin.sym} 220 800 0 0 {name=l32 lab=VSS}
T {matches N6} 240 790 0 0 0.2 0.2 {}

T {tap current bit 0} 780 530 0 0 0.3 0.3 {}
C {nfet.sym} 820 650 0 0 {name=N8 l=20n nfin=1}
C {lab_pin.sym} 840 620 0 0 {name=l33 lab=CELL0}
C {lab_pin.sym} 800 650 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 840 680 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 840 650 0 0 {name=l36 lab=VSS}
T {1 x 5.8 uA, one LSB of 2.3 mV} 860 640 0 0 0.2 0.2 {}
C {nfet.sym} 820 800 0 0 {name=N9 l=20n nfin=2}
C {lab_pin.sym} 840 770 0 0 {name=l37 lab=TAP}
C {lab_pin.sym} 800 800 0 0 {name=l38 lab=T0}
C {lab_pin.sym} 840 830 0 0 {name=l39 lab=CELL0}
C {lab_pin.sym} 840 800 0 0 {name=l40 lab=VSS}
T {twice the tail fins, so the cell keeps its headroom} 860 790 0 0 0.2 0.2 {}
C {nfet.sym} 820 950 0 0 {name=N10 l=20n nfin=2}
C {lab_pin.sym} 840 920 0 0 {name=l41 lab=DUMP}
C {lab_pin.sym} 800 950 0 0 {name=l42 lab=T0B}
C {lab_pin.sym} 840 980 0 0 {name=l43 lab=CELL0}
C {lab_pin.sym} 840 950 0 0 {name=l44 lab=VSS}
T {matches N9} 860 940 0 0 0.2 0.2 {}

T {tap current bit 1} 1400 530 0 0 0.3 0.3 {}
C {nfet.sym} 1440 650 0 0 {name=N11 l=20n nfin=2}
C {lab_pin.sym} 1460 620 0 0 {name=l45 lab=CELL1}
C {lab_pin.sym} 1420 650 0 0 {name=l46 lab=VBN}
C {lab_pin.sym} 1460 680 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1460 650 0 0 {name=l48 lab=VSS}
T {2 x 5.8 uA} 1480 640 0 0 0.2 0.2 {}
C {nfet.sym} 1440 800 0 0 {name=N12 l=20n nfin=4}
C {lab_pin.sym} 1460 770 0 0 {name=l49 lab=TAP}
C {lab_pin.sym} 1420 800 0 0 {name=l50 lab=T1}
C {lab_pin.sym} 1460 830 0 0 {name=l51 lab=CELL1}
C {lab_pin.sym} 1460 800 0 0 {name=l52 lab=VSS}
T {twice its tail} 1480 790 0 0 0.2 0.2 {}
C {nfet.sym} 1440 950 0 0 {name=N13 l=20n nfin=4}
C {lab_pin.sym} 1460 920 0 0 {name=l53 lab=DUMP}
C {lab_pin.sym} 1420 950 0 0 {name=l54 lab=T1B}
C {lab_pin.sym} 1460 980 0 0 {name=l55 lab=CELL1}
C {lab_pin.sym} 1460 950 0 0 {name=l56 lab=VSS}
T {matches N12} 1480 940 0 0 0.2 0.2 {}

T {tap current bit 2} 160 1180 0 0 0.3 0.3 {}
C {nfet.sym} 200 1300 0 0 {name=N14 l=20n nfin=4}
C {lab_pin.sym} 220 1270 0 0 {name=l57 lab=CELL2}
C {lab_pin.sym} 180 1300 0 0 {name=l58 lab=VBN}
C {lab_pin.sym} 220 1330 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 220 1300 0 0 {name=l60 lab=VSS}
T {4 x 5.8 uA} 240 1290 0 0 0.2 0.2 {}
C {nfet.sym} 200 1450 0 0 {name=N15 l=20n nfin=8}
C {lab_pin.sym} 220 1420 0 0 {name=l61 lab=TAP}
C {lab_pin.sym} 180 1450 0 0 {name=l62 lab=T2}
C {lab_pin.sym} 220 1480 0 0 {name=l63 lab=CELL2}
C {lab_pin.sym} 220 1450 0 0 {name=l64 lab=VSS}
T {twice its tail} 240 1440 0 0 0.2 0.2 {}
C {nfet.sym} 200 1600 0 0 {name=N16 l=20n nfin=8}
C {lab_pin.sym} 220 1570 0 0 {name=l65 lab=DUMP}
C {lab_pin.sym} 180 1600 0 0 {name=l66 lab=T2B}
C {lab_pin.sym} 220 1630 0 0 {name=l67 lab=CELL2}
C {lab_pin.sym} 220 1600 0 0 {name=l68 lab=VSS}
T {matches N15} 240 1590 0 0 0.2 0.2 {}

T {tap current bit 3} 780 1180 0 0 0.3 0.3 {}
C {nfet.sym} 820 1300 0 0 {name=N17 l=20n nfin=8}
C {lab_pin.sym} 840 1270 0 0 {name=l69 lab=CELL3}
C {lab_pin.sym} 800 1300 0 0 {name=l70 lab=VBN}
C {lab_pin.sym} 840 1330 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 840 1300 0 0 {name=l72 lab=VSS}
T {8 x 5.8 uA} 860 1290 0 0 0.2 0.2 {}
C {nfet.sym} 820 1450 0 0 {name=N18 l=20n nfin=16}
C {lab_pin.sym} 840 1420 0 0 {name=l73 lab=TAP}
C {lab_pin.sym} 800 1450 0 0 {name=l74 lab=T3}
C {lab_pin.sym} 840 1480 0 0 {name=l75 lab=CELL3}
C {lab_pin.sym} 840 1450 0 0 {name=l76 lab=VSS}
T {twice its tail} 860 1440 0 0 0.2 0.2 {}
C {nfet.sym} 820 1600 0 0 {name=N19 l=20n nfin=16}
C {lab_pin.sym} 840 1570 0 0 {name=l77 lab=DUMP}
C {lab_pin.sym} 800 1600 0 0 {name=l78 lab=T3B}
C {lab_pin.sym} 840 1630 0 0 {name=l79 lab=CELL3}
C {lab_pin.sym} 840 1600 0 0 {name=l80 lab=VSS}
T {matches N18} 860 1590 0 0 0.2 0.2 {}

T {tap current bit 4} 1400 1180 0 0 0.3 0.3 {}
C {nfet.sym} 1440 1300 0 0 {name=N20 l=20n nfin=16}
C {lab_pin.sym} 1460 1270 0 0 {name=l81 lab=CELL4}
C {lab_pin.sym} 1420 1300 0 0 {name=l82 lab=VBN}
C {lab_pin.sym} 1460 1330 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1460 1300 0 0 {name=l84 lab=VSS}
T {16 x 5.8 uA} 1480 1290 0 0 0.2 0.2 {}
C {nfet.sym} 1440 1450 0 0 {name=N21 l=20n nfin=32}
C {lab_pin.sym} 1460 1420 0 0 {name=l85 lab=TAP}
C {lab_pin.sym} 1420 1450 0 0 {name=l86 lab=T4}
C {lab_pin.sym} 1460 1480 0 0 {name=l87 lab=CELL4}
C {lab_pin.sym} 1460 1450 0 0 {name=l88 lab=VSS}
T {twice its tail} 1480 1440 0 0 0.2 0.2 {}
C {nfet.sym} 1440 1600 0 0 {name=N22 l=20n nfin=32}
C {lab_pin.sym} 1460 1570 0 0 {name=l89 lab=DUMP}
C {lab_pin.sym} 1420 1600 0 0 {name=l90 lab=T4B}
C {lab_pin.sym} 1460 1630 0 0 {name=l91 lab=CELL4}
C {lab_pin.sym} 1460 1600 0 0 {name=l92 lab=VSS}
T {matches N21} 1480 1590 0 0 0.2 0.2 {}

T {tap current bit 5} 160 1830 0 0 0.3 0.3 {}
C {nfet.sym} 200 1950 0 0 {name=N23 l=20n nfin=32}
C {lab_pin.sym} 220 1920 0 0 {name=l93 lab=CELL5}
C {lab_pin.sym} 180 1950 0 0 {name=l94 lab=VBN}
C {lab_pin.sym} 220 1980 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 220 1950 0 0 {name=l96 lab=VSS}
T {32 x 5.8 uA} 240 1940 0 0 0.2 0.2 {}
C {nfet.sym} 200 2100 0 0 {name=N24 l=20n nfin=64}
C {lab_pin.sym} 220 2070 0 0 {name=l97 lab=TAP}
C {lab_pin.sym} 180 2100 0 0 {name=l98 lab=T5}
C {lab_pin.sym} 220 2130 0 0 {name=l99 lab=CELL5}
C {lab_pin.sym} 220 2100 0 0 {name=l100 lab=VSS}
T {twice its tail} 240 2090 0 0 0.2 0.2 {}
C {nfet.sym} 200 2250 0 0 {name=N25 l=20n nfin=64}
C {lab_pin.sym} 220 2220 0 0 {name=l101 lab=DUMP}
C {lab_pin.sym} 180 2250 0 0 {name=l102 lab=T5B}
C {lab_pin.sym} 220 2280 0 0 {name=l103 lab=CELL5}
C {lab_pin.sym} 220 2250 0 0 {name=l104 lab=VSS}
T {matches N24} 240 2240 0 0 0.2 0.2 {}

T {code inverters} 780 1830 0 0 0.3 0.3 {}
C {pfet.sym} 820 1950 0 0 {name=N26 l=20n nfin=1}
C {lab_pin.sym} 840 1920 0 0 {name=l105 lab=T0B}
C {lab_pin.sym} 800 1950 0 0 {name=l106 lab=T0}
C {lab_pin.sym} 840 1980 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 840 1950 0 0 {name=l108 lab=VDD}
T {static code, minimum size} 860 1940 0 0 0.2 0.2 {}
C {nfet.sym} 820 2100 0 0 {name=N27 l=20n nfin=1}
C {lab_pin.sym} 840 2070 0 0 {name=l109 lab=T0B}
C {lab_pin.sym} 800 2100 0 0 {name=l110 lab=T0}
C {lab_pin.sym} 840 2130 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 840 2100 0 0 {name=l112 lab=VSS}
T {minimum size} 860 2090 0 0 0.2 0.2 {}
C {pfet.sym} 820 2250 0 0 {name=N28 l=20n nfin=1}
C {lab_pin.sym} 840 2220 0 0 {name=l113 lab=T1B}
C {lab_pin.sym} 800 2250 0 0 {name=l114 lab=T1}
C {lab_pin.sym} 840 2280 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 840 2250 0 0 {name=l116 lab=VDD}
T {static code, minimum size} 860 2240 0 0 0.2 0.2 {}
C {nfet.sym} 820 2400 0 0 {name=N29 l=20n nfin=1}
C {lab_pin.sym} 840 2370 0 0 {name=l117 lab=T1B}
C {lab_pin.sym} 800 2400 0 0 {name=l118 lab=T1}
C {lab_pin.sym} 840 2430 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 840 2400 0 0 {name=l120 lab=VSS}
T {minimum size} 860 2390 0 0 0.2 0.2 {}
C {pfet.sym} 820 2550 0 0 {name=N30 l=20n nfin=1}
C {lab_pin.sym} 840 2520 0 0 {name=l121 lab=T2B}
C {lab_pin.sym} 800 2550 0 0 {name=l122 lab=T2}
C {lab_pin.sym} 840 2580 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 840 2550 0 0 {name=l124 lab=VDD}
T {static code, minimum size} 860 2540 0 0 0.2 0.2 {}
C {nfet.sym} 820 2700 0 0 {name=N31 l=20n nfin=1}
C {lab_pin.sym} 840 2670 0 0 {name=l125 lab=T2B}
C {lab_pin.sym} 800 2700 0 0 {name=l126 lab=T2}
C {lab_pin.sym} 840 2730 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 840 2700 0 0 {name=l128 lab=VSS}
T {minimum size} 860 2690 0 0 0.2 0.2 {}
C {pfet.sym} 820 2850 0 0 {name=N32 l=20n nfin=1}
C {lab_pin.sym} 840 2820 0 0 {name=l129 lab=T3B}
C {lab_pin.sym} 800 2850 0 0 {name=l130 lab=T3}
C {lab_pin.sym} 840 2880 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 840 2850 0 0 {name=l132 lab=VDD}
T {static code, minimum size} 860 2840 0 0 0.2 0.2 {}
C {nfet.sym} 820 3000 0 0 {name=N33 l=20n nfin=1}
C {lab_pin.sym} 840 2970 0 0 {name=l133 lab=T3B}
C {lab_pin.sym} 800 3000 0 0 {name=l134 lab=T3}
C {lab_pin.sym} 840 3030 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 840 3000 0 0 {name=l136 lab=VSS}
T {minimum size} 860 2990 0 0 0.2 0.2 {}
C {pfet.sym} 820 3150 0 0 {name=N34 l=20n nfin=1}
C {lab_pin.sym} 840 3120 0 0 {name=l137 lab=T4B}
C {lab_pin.sym} 800 3150 0 0 {name=l138 lab=T4}
C {lab_pin.sym} 840 3180 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 840 3150 0 0 {name=l140 lab=VDD}
T {static code, minimum size} 860 3140 0 0 0.2 0.2 {}
C {nfet.sym} 820 3300 0 0 {name=N35 l=20n nfin=1}
C {lab_pin.sym} 840 3270 0 0 {name=l141 lab=T4B}
C {lab_pin.sym} 800 3300 0 0 {name=l142 lab=T4}
C {lab_pin.sym} 840 3330 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 840 3300 0 0 {name=l144 lab=VSS}
T {minimum size} 860 3290 0 0 0.2 0.2 {}
C {pfet.sym} 820 3450 0 0 {name=N36 l=20n nfin=1}
C {lab_pin.sym} 840 3420 0 0 {name=l145 lab=T5B}
C {lab_pin.sym} 800 3450 0 0 {name=l146 lab=T5}
C {lab_pin.sym} 840 3480 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 840 3450 0 0 {name=l148 lab=VDD}
T {static code, minimum size} 860 3440 0 0 0.2 0.2 {}
C {nfet.sym} 820 3600 0 0 {name=N37 l=20n nfin=1}
C {lab_pin.sym} 840 3570 0 0 {name=l149 lab=T5B}
C {lab_pin.sym} 800 3600 0 0 {name=l150 lab=T5}
C {lab_pin.sym} 840 3630 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 840 3600 0 0 {name=l152 lab=VSS}
T {minimum size} 860 3590 0 0 0.2 0.2 {}

T {wire loads} 1400 1830 0 0 0.3 0.3 {}
C {capa.sym} 1440 1950 0 0 {name=C1 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1440 1920 0 0 {name=l153 lab=OUTP}
C {lab_pin.sym} 1440 1980 0 0 {name=l154 lab=VSS}
C {capa.sym} 1440 2100 0 0 {name=C2 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1440 2070 0 0 {name=l155 lab=OUTN}
C {lab_pin.sym} 1440 2130 0 0 {name=l156 lab=VSS}
C {capa.sym} 1440 2250 0 0 {name=C3 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1440 2220 0 0 {name=l157 lab=TAIL}
C {lab_pin.sym} 1440 2280 0 0 {name=l158 lab=VSS}
C {capa.sym} 1440 2400 0 0 {name=C4 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1440 2370 0 0 {name=l159 lab=TAP}
C {lab_pin.sym} 1440 2430 0 0 {name=l160 lab=VSS}
C {capa.sym} 1440 2550 0 0 {name=C5 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1440 2520 0 0 {name=l161 lab=DUMP}
C {lab_pin.sym} 1440 2580 0 0 {name=l162 lab=VSS}
C {capa.sym} 1440 2700 0 0 {name=C6 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1440 2670 0 0 {name=l163 lab=CELL0}
C {lab_pin.sym} 1440 2730 0 0 {name=l164 lab=VSS}
C {capa.sym} 1440 2850 0 0 {name=C7 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1440 2820 0 0 {name=l165 lab=CELL1}
C {lab_pin.sym} 1440 2880 0 0 {name=l166 lab=VSS}
C {capa.sym} 1440 3000 0 0 {name=C8 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1440 2970 0 0 {name=l167 lab=CELL2}
C {lab_pin.sym} 1440 3030 0 0 {name=l168 lab=VSS}
C {capa.sym} 1440 3150 0 0 {name=C9 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1440 3120 0 0 {name=l169 lab=CELL3}
C {lab_pin.sym} 1440 3180 0 0 {name=l170 lab=VSS}
C {capa.sym} 1440 3300 0 0 {name=C10 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1440 3270 0 0 {name=l171 lab=CELL4}
C {lab_pin.sym} 1440 3330 0 0 {name=l172 lab=VSS}
C {capa.sym} 1440 3450 0 0 {name=C11 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1440 3420 0 0 {name=l173 lab=CELL5}
C {lab_pin.sym} 1440 3480 0 0 {name=l174 lab=VSS}
C {capa.sym} 1440 3600 0 0 {name=C12 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1440 3570 0 0 {name=l175 lab=T0B}
C {lab_pin.sym} 1440 3630 0 0 {name=l176 lab=VSS}
C {capa.sym} 1440 3750 0 0 {name=C13 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1440 3720 0 0 {name=l177 lab=T1B}
C {lab_pin.sym} 1440 3780 0 0 {name=l178 lab=VSS}
C {capa.sym} 1440 3900 0 0 {name=C14 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1440 3870 0 0 {name=l179 lab=T2B}
C {lab_pin.sym} 1440 3930 0 0 {name=l180 lab=VSS}
C {capa.sym} 1440 4050 0 0 {name=C15 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1440 4020 0 0 {name=l181 lab=T3B}
C {lab_pin.sym} 1440 4080 0 0 {name=l182 lab=VSS}
C {capa.sym} 1440 4200 0 0 {name=C16 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1440 4170 0 0 {name=l183 lab=T4B}
C {lab_pin.sym} 1440 4230 0 0 {name=l184 lab=VSS}
C {capa.sym} 1440 4350 0 0 {name=C17 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1440 4320 0 0 {name=l185 lab=T5B}
C {lab_pin.sym} 1440 4380 0 0 {name=l186 lab=VSS}
