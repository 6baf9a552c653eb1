v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sa_slicer.sch  StrongARM slicer with threshold pair and trim} 0 -570 0 0 0.4 0.4 {}
C {ipin.sym} 0 -480 0 0 {name=p1 lab=INP}
C {ipin.sym} 0 -450 0 0 {name=p2 lab=INN}
C {ipin.sym} 0 -420 0 0 {name=p3 lab=THP}
C {ipin.sym} 0 -390 0 0 {name=p4 lab=THN}
C {ipin.sym} 0 -360 0 0 {name=p5 lab=CK}
C {opin.sym} 0 -330 0 0 {name=p6 lab=QP}
C {opin.sym} 0 -300 0 0 {name=p7 lab=QN}
C {ipin.sym} 0 -270 0 0 {name=p8 lab=P0}
C {ipin.sym} 0 -240 0 0 {name=p9 lab=P1}
C {ipin.sym} 0 -210 0 0 {name=p10 lab=P2}
C {ipin.sym} 0 -180 0 0 {name=p11 lab=P3}
C {ipin.sym} 0 -150 0 0 {name=p12 lab=P4}
C {ipin.sym} 0 -120 0 0 {name=p13 lab=P5}
C {iopin.sym} 0 -90 0 0 {name=p14 lab=VDD}
C {iopin.sym} 0 -60 0 0 {name=p15 lab=VSS}
T {QP rises after the CK rise when INP-INN is above THP-THN, QN otherwise.} 600 -480 0 0 0.25 0.25 {}
T {Both outputs are low while CK is low.} 600 -456 0 0 0.25 0.25 {}
T {THP and THN work at the summer output common mode, as the inputs do, so the threshold gain is near one.} 600 -432 0 0 0.25 0.25 {}
T {Data slicers tie THP to THN at that level to keep the same pair currents as the error slicer.} 600 -408 0 0 0.25 0.25 {}
T {P5..P0 is a two's complement trim. A positive code raises the threshold by about 1.7 mV a step at tt.} 600 -384 0 0 0.25 0.25 {}
T {The trim devices can stall the DC operating point, so decks set a .nodeset of XP, XN, LN and LP to VDD.} 600 -360 0 0 0.25 0.25 {}
T {CK drives 5 gates (56 fins).} 600 -336 0 0 0.25 0.25 {}
T {The trim works in offset binary (P5 inverted). Each bit moves its pmos capacitors from XN to XP, so both} 600 -312 0 0 0.25 0.25 {}
T {integrating nodes carry 64 fins of trim capacitance at every code and every step is the same.} 600 -288 0 0 0.25 0.25 {}

T {clock tail and input pairs} 160 120 0 0 0.3 0.3 {}
C {nfet.sym} 200 240 0 0 {name=N1 l=20n nfin=40}
C {lab_pin.sym} 220 210 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} 180 240 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 220 270 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 240 0 0 {name=l4 lab=VSS}
T {40 fins keep the input pair discharge fast at ss_hot} 240 230 0 0 0.2 0.2 {}
C {nfet.sym} 640 240 0 0 {name=N2 l=20n nfin=20}
C {lab_pin.sym} 660 210 0 0 {name=l5 lab=XP}
C {lab_pin.sym} 620 240 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 660 270 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 660 240 0 0 {name=l8 lab=VSS}
T {20 fins per side hold offset to 6 mV sigma} 680 230 0 0 0.2 0.2 {}
C {nfet.sym} 1080 240 0 0 {name=N3 l=20n nfin=20}
C {lab_pin.sym} 1100 210 0 0 {name=l9 lab=XN}
C {lab_pin.sym} 1060 240 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 1100 270 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 1100 240 0 0 {name=l12 lab=VSS}
T {matches N2} 1120 230 0 0 0.2 0.2 {}
C {nfet.sym} 1520 240 0 0 {name=N4 l=20n nfin=20}
C {lab_pin.sym} 1540 210 0 0 {name=l13 lab=XP}
C {lab_pin.sym} 1500 240 0 0 {name=l14 lab=THN}
C {lab_pin.sym} 1540 270 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 1540 240 0 0 {name=l16 lab=VSS}
T {equal to N2, so the threshold gain is one} 1560 230 0 0 0.2 0.2 {}
C {nfet.sym} 200 400 0 0 {name=N5 l=20n nfin=20}
C {lab_pin.sym} 220 370 0 0 {name=l17 lab=XN}
C {lab_pin.sym} 180 400 0 0 {name=l18 lab=THP}
C {lab_pin.sym} 220 430 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 220 400 0 0 {name=l20 lab=VSS}
T {matches N4} 240 390 0 0 0.2 0.2 {}

T {regenerative latch} 160 600 0 0 0.3 0.3 {}
C {nfet.sym} 200 720 0 0 {name=N6 l=20n nfin=20}
C {lab_pin.sym} 220 690 0 0 {name=l21 lab=LN}
C {lab_pin.sym} 180 720 0 0 {name=l22 lab=LP}
C {lab_pin.sym} 220 750 0 0 {name=l23 lab=XP}
C {lab_pin.sym} 220 720 0 0 {name=l24 lab=VSS}
T {strong nmos pair sets the regeneration time} 240 710 0 0 0.2 0.2 {}
C {nfet.sym} 640 720 0 0 {name=N7 l=20n nfin=20}
C {lab_pin.sym} 660 690 0 0 {name=l25 lab=LP}
C {lab_pin.sym} 620 720 0 0 {name=l26 lab=LN}
C {lab_pin.sym} 660 750 0 0 {name=l27 lab=XN}
C {lab_pin.sym} 660 720 0 0 {name=l28 lab=VSS}
T {matches N6} 680 710 0 0 0.2 0.2 {}
C {pfet.sym} 1080 720 0 0 {name=N8 l=20n nfin=6}
C {lab_pin.sym} 1100 690 0 0 {name=l29 lab=LN}
C {lab_pin.sym} 1060 720 0 0 {name=l30 lab=LP}
C {lab_pin.sym} 1100 750 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1100 720 0 0 {name=l32 lab=VDD}
T {pulls the winning side back to VDD} 1120 710 0 0 0.2 0.2 {}
C {pfet.sym} 1520 720 0 0 {name=N9 l=20n nfin=6}
C {lab_pin.sym} 1540 690 0 0 {name=l33 lab=LP}
C {lab_pin.sym} 1500 720 0 0 {name=l34 lab=LN}
C {lab_pin.sym} 1540 750 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1540 720 0 0 {name=l36 lab=VDD}
T {matches N8} 1560 710 0 0 0.2 0.2 {}

T {precharge} 160 920 0 0 0.3 0.3 {}
C {pfet.sym} 200 1040 0 0 {name=N10 l=20n nfin=4}
C {lab_pin.sym} 220 1010 0 0 {name=l37 lab=LN}
C {lab_pin.sym} 180 1040 0 0 {name=l38 lab=CK}
C {lab_pin.sym} 220 1070 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 220 1040 0 0 {name=l40 lab=VDD}
T {resets LN within the 71 ps low phase} 240 1030 0 0 0.2 0.2 {}
C {pfet.sym} 640 1040 0 0 {name=N11 l=20n nfin=4}
C {lab_pin.sym} 660 1010 0 0 {name=l41 lab=LP}
C {lab_pin.sym} 620 1040 0 0 {name=l42 lab=CK}
C {lab_pin.sym} 660 1070 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 660 1040 0 0 {name=l44 lab=VDD}
T {matches N10} 680 1030 0 0 0.2 0.2 {}
C {pfet.sym} 1080 1040 0 0 {name=N12 l=20n nfin=4}
C {lab_pin.sym} 1100 1010 0 0 {name=l45 lab=XP}
C {lab_pin.sym} 1060 1040 0 0 {name=l46 lab=CK}
C {lab_pin.sym} 1100 1070 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1100 1040 0 0 {name=l48 lab=VDD}
T {clears XP so no decision is remembered} 1120 1030 0 0 0.2 0.2 {}
C {pfet.sym} 1520 1040 0 0 {name=N13 l=20n nfin=4}
C {lab_pin.sym} 1540 1010 0 0 {name=l49 lab=XN}
C {lab_pin.sym} 1500 1040 0 0 {name=l50 lab=CK}
C {lab_pin.sym} 1540 1070 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1540 1040 0 0 {name=l52 lab=VDD}
T {matches N12} 1560 1030 0 0 0.2 0.2 {}

T {output inverters} 160 1240 0 0 0.3 0.3 {}
C {pfet.sym} 200 1360 0 0 {name=N14 l=20n nfin=16}
C {lab_pin.sym} 220 1330 0 0 {name=l53 lab=QP}
C {lab_pin.sym} 180 1360 0 0 {name=l54 lab=LN}
C {lab_pin.sym} 220 1390 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 220 1360 0 0 {name=l56 lab=VDD}
T {drives the set input and 1 fF of wire} 240 1350 0 0 0.2 0.2 {}
C {nfet.sym} 640 1360 0 0 {name=N15 l=20n nfin=8}
C {lab_pin.sym} 660 1330 0 0 {name=l57 lab=QP}
C {lab_pin.sym} 620 1360 0 0 {name=l58 lab=LN}
C {lab_pin.sym} 660 1390 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 660 1360 0 0 {name=l60 lab=VSS}
T {holds QP low through precharge} 680 1350 0 0 0.2 0.2 {}
C {pfet.sym} 1080 1360 0 0 {name=N16 l=20n nfin=16}
C {lab_pin.sym} 1100 1330 0 0 {name=l61 lab=QN}
C {lab_pin.sym} 1060 1360 0 0 {name=l62 lab=LP}
C {lab_pin.sym} 1100 1390 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1100 1360 0 0 {name=l64 lab=VDD}
T {matches N14} 1120 1350 0 0 0.2 0.2 {}
C {nfet.sym} 1520 1360 0 0 {name=N17 l=20n nfin=8}
C {lab_pin.sym} 1540 1330 0 0 {name=l65 lab=QN}
C {lab_pin.sym} 1500 1360 0 0 {name=l66 lab=LP}
C {lab_pin.sym} 1540 1390 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1540 1360 0 0 {name=l68 lab=VSS}
T {matches N15} 1560 1350 0 0 0.2 0.2 {}


T {trim drivers} 160 1560 0 0 0.3 0.3 {}
C {pfet.sym} 200 1680 0 0 {name=N18 l=20n nfin=1}
C {lab_pin.sym} 220 1650 0 0 {name=l69 lab=P0B}
C {lab_pin.sym} 180 1680 0 0 {name=l70 lab=P0}
C {lab_pin.sym} 220 1710 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 220 1680 0 0 {name=l72 lab=VDD}
T {scaled with its capacitors, 1 fins} 240 1670 0 0 0.2 0.2 {}
C {nfet.sym} 640 1680 0 0 {name=N19 l=20n nfin=1}
C {lab_pin.sym} 660 1650 0 0 {name=l73 lab=P0B}
C {lab_pin.sym} 620 1680 0 0 {name=l74 lab=P0}
C {lab_pin.sym} 660 1710 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 660 1680 0 0 {name=l76 lab=VSS}
T {same scaling as the pmos} 680 1670 0 0 0.2 0.2 {}
C {pfet.sym} 1080 1680 0 0 {name=N20 l=20n nfin=1}
C {lab_pin.sym} 1100 1650 0 0 {name=l77 lab=P0D}
C {lab_pin.sym} 1060 1680 0 0 {name=l78 lab=P0B}
C {lab_pin.sym} 1100 1710 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1100 1680 0 0 {name=l80 lab=VDD}
T {second phase, so both nodes see equal drive} 1120 1670 0 0 0.2 0.2 {}
C {nfet.sym} 1520 1680 0 0 {name=N21 l=20n nfin=1}
C {lab_pin.sym} 1540 1650 0 0 {name=l81 lab=P0D}
C {lab_pin.sym} 1500 1680 0 0 {name=l82 lab=P0B}
C {lab_pin.sym} 1540 1710 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1540 1680 0 0 {name=l84 lab=VSS}
T {same scaling as the pmos} 1560 1670 0 0 0.2 0.2 {}
C {pfet.sym} 1960 1680 0 0 {name=N22 l=20n nfin=2}
C {lab_pin.sym} 1980 1650 0 0 {name=l85 lab=P1B}
C {lab_pin.sym} 1940 1680 0 0 {name=l86 lab=P1}
C {lab_pin.sym} 1980 1710 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1980 1680 0 0 {name=l88 lab=VDD}
T {scaled with its capacitors, 2 fins} 2000 1670 0 0 0.2 0.2 {}
C {nfet.sym} 200 1840 0 0 {name=N23 l=20n nfin=2}
C {lab_pin.sym} 220 1810 0 0 {name=l89 lab=P1B}
C {lab_pin.sym} 180 1840 0 0 {name=l90 lab=P1}
C {lab_pin.sym} 220 1870 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 220 1840 0 0 {name=l92 lab=VSS}
T {same scaling as the pmos} 240 1830 0 0 0.2 0.2 {}
C {pfet.sym} 640 1840 0 0 {name=N24 l=20n nfin=2}
C {lab_pin.sym} 660 1810 0 0 {name=l93 lab=P1D}
C {lab_pin.sym} 620 1840 0 0 {name=l94 lab=P1B}
C {lab_pin.sym} 660 1870 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 660 1840 0 0 {name=l96 lab=VDD}
T {second phase, so both nodes see equal drive} 680 1830 0 0 0.2 0.2 {}
C {nfet.sym} 1080 1840 0 0 {name=N25 l=20n nfin=2}
C {lab_pin.sym} 1100 1810 0 0 {name=l97 lab=P1D}
C {lab_pin.sym} 1060 1840 0 0 {name=l98 lab=P1B}
C {lab_pin.sym} 1100 1870 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1100 1840 0 0 {name=l100 lab=VSS}
T {same scaling as the pmos} 1120 1830 0 0 0.2 0.2 {}
C {pfet.sym} 1520 1840 0 0 {name=N26 l=20n nfin=4}
C {lab_pin.sym} 1540 1810 0 0 {name=l101 lab=P2B}
C {lab_pin.sym} 1500 1840 0 0 {name=l102 lab=P2}
C {lab_pin.sym} 1540 1870 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 1540 1840 0 0 {name=l104 lab=VDD}
T {scaled with its capacitors, 4 fins} 1560 1830 0 0 0.2 0.2 {}
C {nfet.sym} 1960 1840 0 0 {name=N27 l=20n nfin=4}
C {lab_pin.sym} 1980 1810 0 0 {name=l105 lab=P2B}
C {lab_pin.sym} 1940 1840 0 0 {name=l106 lab=P2}
C {lab_pin.sym} 1980 1870 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1980 1840 0 0 {name=l108 lab=VSS}
T {same scaling as the pmos} 2000 1830 0 0 0.2 0.2 {}
C {pfet.sym} 200 2000 0 0 {name=N28 l=20n nfin=4}
C {lab_pin.sym} 220 1970 0 0 {name=l109 lab=P2D}
C {lab_pin.sym} 180 2000 0 0 {name=l110 lab=P2B}
C {lab_pin.sym} 220 2030 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 220 2000 0 0 {name=l112 lab=VDD}
T {second phase, so both nodes see equal drive} 240 1990 0 0 0.2 0.2 {}
C {nfet.sym} 640 2000 0 0 {name=N29 l=20n nfin=4}
C {lab_pin.sym} 660 1970 0 0 {name=l113 lab=P2D}
C {lab_pin.sym} 620 2000 0 0 {name=l114 lab=P2B}
C {lab_pin.sym} 660 2030 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 660 2000 0 0 {name=l116 lab=VSS}
T {same scaling as the pmos} 680 1990 0 0 0.2 0.2 {}
C {pfet.sym} 1080 2000 0 0 {name=N30 l=20n nfin=8}
C {lab_pin.sym} 1100 1970 0 0 {name=l117 lab=P3B}
C {lab_pin.sym} 1060 2000 0 0 {name=l118 lab=P3}
C {lab_pin.sym} 1100 2030 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 1100 2000 0 0 {name=l120 lab=VDD}
T {scaled with its capacitors, 8 fins} 1120 1990 0 0 0.2 0.2 {}
C {nfet.sym} 1520 2000 0 0 {name=N31 l=20n nfin=8}
C {lab_pin.sym} 1540 1970 0 0 {name=l121 lab=P3B}
C {lab_pin.sym} 1500 2000 0 0 {name=l122 lab=P3}
C {lab_pin.sym} 1540 2030 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1540 2000 0 0 {name=l124 lab=VSS}
T {same scaling as the pmos} 1560 1990 0 0 0.2 0.2 {}
C {pfet.sym} 1960 2000 0 0 {name=N32 l=20n nfin=8}
C {lab_pin.sym} 1980 1970 0 0 {name=l125 lab=P3D}
C {lab_pin.sym} 1940 2000 0 0 {name=l126 lab=P3B}
C {lab_pin.sym} 1980 2030 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 1980 2000 0 0 {name=l128 lab=VDD}
T {second phase, so both nodes see equal drive} 2000 1990 0 0 0.2 0.2 {}
C {nfet.sym} 200 2160 0 0 {name=N33 l=20n nfin=8}
C {lab_pin.sym} 220 2130 0 0 {name=l129 lab=P3D}
C {lab_pin.sym} 180 2160 0 0 {name=l130 lab=P3B}
C {lab_pin.sym} 220 2190 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 220 2160 0 0 {name=l132 lab=VSS}
T {same scaling as the pmos} 240 2150 0 0 0.2 0.2 {}
C {pfet.sym} 640 2160 0 0 {name=N34 l=20n nfin=16}
C {lab_pin.sym} 660 2130 0 0 {name=l133 lab=P4B}
C {lab_pin.sym} 620 2160 0 0 {name=l134 lab=P4}
C {lab_pin.sym} 660 2190 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 660 2160 0 0 {name=l136 lab=VDD}
T {scaled with its capacitors, 16 fins} 680 2150 0 0 0.2 0.2 {}
C {nfet.sym} 1080 2160 0 0 {name=N35 l=20n nfin=16}
C {lab_pin.sym} 1100 2130 0 0 {name=l137 lab=P4B}
C {lab_pin.sym} 1060 2160 0 0 {name=l138 lab=P4}
C {lab_pin.sym} 1100 2190 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 1100 2160 0 0 {name=l140 lab=VSS}
T {same scaling as the pmos} 1120 2150 0 0 0.2 0.2 {}
C {pfet.sym} 1520 2160 0 0 {name=N36 l=20n nfin=16}
C {lab_pin.sym} 1540 2130 0 0 {name=l141 lab=P4D}
C {lab_pin.sym} 1500 2160 0 0 {name=l142 lab=P4B}
C {lab_pin.sym} 1540 2190 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 1540 2160 0 0 {name=l144 lab=VDD}
T {second phase, so both nodes see equal drive} 1560 2150 0 0 0.2 0.2 {}
C {nfet.sym} 1960 2160 0 0 {name=N37 l=20n nfin=16}
C {lab_pin.sym} 1980 2130 0 0 {name=l145 lab=P4D}
C {lab_pin.sym} 1940 2160 0 0 {name=l146 lab=P4B}
C {lab_pin.sym} 1980 2190 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 1980 2160 0 0 {name=l148 lab=VSS}
T {same scaling as the pmos} 2000 2150 0 0 0.2 0.2 {}
C {pfet.sym} 200 2320 0 0 {name=N38 l=20n nfin=32}
C {lab_pin.sym} 220 2290 0 0 {name=l149 lab=P5B}
C {lab_pin.sym} 180 2320 0 0 {name=l150 lab=P5}
C {lab_pin.sym} 220 2350 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 220 2320 0 0 {name=l152 lab=VDD}
T {scaled with its capacitors, 32 fins} 240 2310 0 0 0.2 0.2 {}
C {nfet.sym} 640 2320 0 0 {name=N39 l=20n nfin=32}
C {lab_pin.sym} 660 2290 0 0 {name=l153 lab=P5B}
C {lab_pin.sym} 620 2320 0 0 {name=l154 lab=P5}
C {lab_pin.sym} 660 2350 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 660 2320 0 0 {name=l156 lab=VSS}
T {same scaling as the pmos} 680 2310 0 0 0.2 0.2 {}
C {pfet.sym} 1080 2320 0 0 {name=N40 l=20n nfin=32}
C {lab_pin.sym} 1100 2290 0 0 {name=l157 lab=P5D}
C {lab_pin.sym} 1060 2320 0 0 {name=l158 lab=P5B}
C {lab_pin.sym} 1100 2350 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 1100 2320 0 0 {name=l160 lab=VDD}
T {second phase, so both nodes see equal drive} 1120 2310 0 0 0.2 0.2 {}
C {nfet.sym} 1520 2320 0 0 {name=N41 l=20n nfin=32}
C {lab_pin.sym} 1540 2290 0 0 {name=l161 lab=P5D}
C {lab_pin.sym} 1500 2320 0 0 {name=l162 lab=P5B}
C {lab_pin.sym} 1540 2350 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 1540 2320 0 0 {name=l164 lab=VSS}
T {same scaling as the pmos} 1560 2310 0 0 0.2 0.2 {}

T {trim capacitors} 160 2600 0 0 0.3 0.3 {}
C {pfet.sym} 200 2720 0 0 {name=N42 l=20n nfin=1}
C {lab_pin.sym} 220 2690 0 0 {name=l165 lab=P0D}
C {lab_pin.sym} 180 2720 0 0 {name=l166 lab=XP}
C {lab_pin.sym} 220 2750 0 0 {name=l167 lab=P0D}
C {lab_pin.sym} 220 2720 0 0 {name=l168 lab=VDD}
T {weight 1, on XP when P0 is set} 240 2710 0 0 0.2 0.2 {}
C {pfet.sym} 640 2720 0 0 {name=N43 l=20n nfin=1}
C {lab_pin.sym} 660 2690 0 0 {name=l169 lab=P0B}
C {lab_pin.sym} 620 2720 0 0 {name=l170 lab=XN}
C {lab_pin.sym} 660 2750 0 0 {name=l171 lab=P0B}
C {lab_pin.sym} 660 2720 0 0 {name=l172 lab=VDD}
T {complement of the XP capacitor} 680 2710 0 0 0.2 0.2 {}
C {pfet.sym} 1080 2720 0 0 {name=N44 l=20n nfin=2}
C {lab_pin.sym} 1100 2690 0 0 {name=l173 lab=P1D}
C {lab_pin.sym} 1060 2720 0 0 {name=l174 lab=XP}
C {lab_pin.sym} 1100 2750 0 0 {name=l175 lab=P1D}
C {lab_pin.sym} 1100 2720 0 0 {name=l176 lab=VDD}
T {weight 2, on XP when P1 is set} 1120 2710 0 0 0.2 0.2 {}
C {pfet.sym} 1520 2720 0 0 {name=N45 l=20n nfin=2}
C {lab_pin.sym} 1540 2690 0 0 {name=l177 lab=P1B}
C {lab_pin.sym} 1500 2720 0 0 {name=l178 lab=XN}
C {lab_pin.sym} 1540 2750 0 0 {name=l179 lab=P1B}
C {lab_pin.sym} 1540 2720 0 0 {name=l180 lab=VDD}
T {complement of the XP capacitor} 1560 2710 0 0 0.2 0.2 {}
C {pfet.sym} 1960 2720 0 0 {name=N46 l=20n nfin=4}
C {lab_pin.sym} 1980 2690 0 0 {name=l181 lab=P2D}
C {lab_pin.sym} 1940 2720 0 0 {name=l182 lab=XP}
C {lab_pin.sym} 1980 2750 0 0 {name=l183 lab=P2D}
C {lab_pin.sym} 1980 2720 0 0 {name=l184 lab=VDD}
T {weight 4, on XP when P2 is set} 2000 2710 0 0 0.2 0.2 {}
C {pfet.sym} 200 2880 0 0 {name=N47 l=20n nfin=4}
C {lab_pin.sym} 220 2850 0 0 {name=l185 lab=P2B}
C {lab_pin.sym} 180 2880 0 0 {name=l186 lab=XN}
C {lab_pin.sym} 220 2910 0 0 {name=l187 lab=P2B}
C {lab_pin.sym} 220 2880 0 0 {name=l188 lab=VDD}
T {complement of the XP capacitor} 240 2870 0 0 0.2 0.2 {}
C {pfet.sym} 640 2880 0 0 {name=N48 l=20n nfin=8}
C {lab_pin.sym} 660 2850 0 0 {name=l189 lab=P3D}
C {lab_pin.sym} 620 2880 0 0 {name=l190 lab=XP}
C {lab_pin.sym} 660 2910 0 0 {name=l191 lab=P3D}
C {lab_pin.sym} 660 2880 0 0 {name=l192 lab=VDD}
T {weight 8, on XP when P3 is set} 680 2870 0 0 0.2 0.2 {}
C {pfet.sym} 1080 2880 0 0 {name=N49 l=20n nfin=8}
C {lab_pin.sym} 1100 2850 0 0 {name=l193 lab=P3B}
C {lab_pin.sym} 1060 2880 0 0 {name=l194 lab=XN}
C {lab_pin.sym} 1100 2910 0 0 {name=l195 lab=P3B}
C {lab_pin.sym} 1100 2880 0 0 {name=l196 lab=VDD}
T {complement of the XP capacitor} 1120 2870 0 0 0.2 0.2 {}
C {pfet.sym} 1520 2880 0 0 {name=N50 l=20n nfin=16}
C {lab_pin.sym} 1540 2850 0 0 {name=l197 lab=P4D}
C {lab_pin.sym} 1500 2880 0 0 {name=l198 lab=XP}
C {lab_pin.sym} 1540 2910 0 0 {name=l199 lab=P4D}
C {lab_pin.sym} 1540 2880 0 0 {name=l200 lab=VDD}
T {weight 16, on XP when P4 is set} 1560 2870 0 0 0.2 0.2 {}
C {pfet.sym} 1960 2880 0 0 {name=N51 l=20n nfin=16}
C {lab_pin.sym} 1980 2850 0 0 {name=l201 lab=P4B}
C {lab_pin.sym} 1940 2880 0 0 {name=l202 lab=XN}
C {lab_pin.sym} 1980 2910 0 0 {name=l203 lab=P4B}
C {lab_pin.sym} 1980 2880 0 0 {name=l204 lab=VDD}
T {complement of the XP capacitor} 2000 2870 0 0 0.2 0.2 {}
C {pfet.sym} 200 3040 0 0 {name=N52 l=20n nfin=32}
C {lab_pin.sym} 220 3010 0 0 {name=l205 lab=P5B}
C {lab_pin.sym} 180 3040 0 0 {name=l206 lab=XP}
C {lab_pin.sym} 220 3070 0 0 {name=l207 lab=P5B}
C {lab_pin.sym} 220 3040 0 0 {name=l208 lab=VDD}
T {weight 32, on XP when P5 is clear} 240 3030 0 0 0.2 0.2 {}
C {pfet.sym} 640 3040 0 0 {name=N53 l=20n nfin=32}
C {lab_pin.sym} 660 3010 0 0 {name=l209 lab=P5D}
C {lab_pin.sym} 620 3040 0 0 {name=l210 lab=XN}
C {lab_pin.sym} 660 3070 0 0 {name=l211 lab=P5D}
C {lab_pin.sym} 660 3040 0 0 {name=l212 lab=VDD}
T {complement of the XP capacitor} 680 3030 0 0 0.2 0.2 {}
C {pfet.sym} 1080 3040 0 0 {name=N54 l=20n nfin=1}
C {lab_pin.sym} 1100 3010 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} 1060 3040 0 0 {name=l214 lab=XP}
C {lab_pin.sym} 1100 3070 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 1100 3040 0 0 {name=l216 lab=VDD}
T {always off, pairs with the next} 1120 3030 0 0 0.2 0.2 {}
C {pfet.sym} 1520 3040 0 0 {name=N55 l=20n nfin=1}
C {lab_pin.sym} 1540 3010 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 1500 3040 0 0 {name=l218 lab=XN}
C {lab_pin.sym} 1540 3070 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} 1540 3040 0 0 {name=l220 lab=VDD}
T {always on, centres code 0} 1560 3030 0 0 0.2 0.2 {}

T {wire loads} 160 3320 0 0 0.3 0.3 {}
C {capa.sym} 200 3440 0 0 {name=C1 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 200 3410 0 0 {name=l221 lab=TAIL}
C {lab_pin.sym} 200 3470 0 0 {name=l222 lab=VSS}
C {capa.sym} 640 3440 0 0 {name=C2 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 640 3410 0 0 {name=l223 lab=XP}
C {lab_pin.sym} 640 3470 0 0 {name=l224 lab=VSS}
C {capa.sym} 1080 3440 0 0 {name=C3 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1080 3410 0 0 {name=l225 lab=XN}
C {lab_pin.sym} 1080 3470 0 0 {name=l226 lab=VSS}
C {capa.sym} 1520 3440 0 0 {name=C4 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1520 3410 0 0 {name=l227 lab=LN}
C {lab_pin.sym} 1520 3470 0 0 {name=l228 lab=VSS}
C {capa.sym} 1960 3440 0 0 {name=C5 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1960 3410 0 0 {name=l229 lab=LP}
C {lab_pin.sym} 1960 3470 0 0 {name=l230 lab=VSS}
C {capa.sym} 200 3600 0 0 {name=C6 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 200 3570 0 0 {name=l231 lab=QP}
C {lab_pin.sym} 200 3630 0 0 {name=l232 lab=VSS}
C {capa.sym} 640 3600 0 0 {name=C7 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 640 3570 0 0 {name=l233 lab=QN}
C {lab_pin.sym} 640 3630 0 0 {name=l234 lab=VSS}
C {capa.sym} 1080 3600 0 0 {name=C8 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1080 3570 0 0 {name=l235 lab=P0B}
C {lab_pin.sym} 1080 3630 0 0 {name=l236 lab=VSS}
C {capa.sym} 1520 3600 0 0 {name=C9 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1520 3570 0 0 {name=l237 lab=P1B}
C {lab_pin.sym} 1520 3630 0 0 {name=l238 lab=VSS}
C {capa.sym} 1960 3600 0 0 {name=C10 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1960 3570 0 0 {name=l239 lab=P2B}
C {lab_pin.sym} 1960 3630 0 0 {name=l240 lab=VSS}
C {capa.sym} 200 3760 0 0 {name=C11 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 200 3730 0 0 {name=l241 lab=P3B}
C {lab_pin.sym} 200 3790 0 0 {name=l242 lab=VSS}
C {capa.sym} 640 3760 0 0 {name=C12 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 640 3730 0 0 {name=l243 lab=P4B}
C {lab_pin.sym} 640 3790 0 0 {name=l244 lab=VSS}
C {capa.sym} 1080 3760 0 0 {name=C13 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1080 3730 0 0 {name=l245 lab=P5B}
C {lab_pin.sym} 1080 3790 0 0 {name=l246 lab=VSS}
C {capa.sym} 1520 3760 0 0 {name=C14 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1520 3730 0 0 {name=l247 lab=P0D}
C {lab_pin.sym} 1520 3790 0 0 {name=l248 lab=VSS}
C {capa.sym} 1960 3760 0 0 {name=C15 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1960 3730 0 0 {name=l249 lab=P1D}
C {lab_pin.sym} 1960 3790 0 0 {name=l250 lab=VSS}
C {capa.sym} 200 3920 0 0 {name=C16 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 200 3890 0 0 {name=l251 lab=P2D}
C {lab_pin.sym} 200 3950 0 0 {name=l252 lab=VSS}
C {capa.sym} 640 3920 0 0 {name=C17 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 640 3890 0 0 {name=l253 lab=P3D}
C {lab_pin.sym} 640 3950 0 0 {name=l254 lab=VSS}
C {capa.sym} 1080 3920 0 0 {name=C18 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1080 3890 0 0 {name=l255 lab=P4D}
C {lab_pin.sym} 1080 3950 0 0 {name=l256 lab=VSS}
C {capa.sym} 1520 3920 0 0 {name=C19 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1520 3890 0 0 {name=l257 lab=P5D}
C {lab_pin.sym} 1520 3950 0 0 {name=l258 lab=VSS}
