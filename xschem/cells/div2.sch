v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2.sch  divide by two with asynchronous reset} 0 -320 0 0 0.4 0.4 {}
C {ipin.sym} 0 -240 0 0 {name=p1 lab=CK}
C {ipin.sym} 0 -210 0 0 {name=p2 lab=RST}
C {opin.sym} 0 -180 0 0 {name=p3 lab=Q}
C {opin.sym} 0 -150 0 0 {name=p4 lab=QB}
C {iopin.sym} 0 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 -90 0 0 {name=p6 lab=VSS}

T {local clock} 160 -120 0 0 0.3 0.3 {}
C {pfet.sym} 200 0 0 0 {name=N1 l=20n nfin=2}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {matched to the n side for a centred edge} 240 -10 0 0 0.2 0.2 {}
C {nfet.sym} 620 0 0 0 {name=N2 l=20n nfin=2}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 640 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 640 0 0 0 {name=l8 lab=VSS}
T {drives four clock switches} 660 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1040 0 0 0 {name=N3 l=20n nfin=2}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=cki}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=VDD}
T {matched to the n side for a centred edge} 1080 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1460 0 0 0 {name=N4 l=20n nfin=2}
C {lab_pin.sym} 1480 -30 0 0 {name=l13 lab=cki}
C {lab_pin.sym} 1440 0 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 1480 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1480 0 0 0 {name=l16 lab=VSS}
T {drives four clock switches} 1500 -10 0 0 0.2 0.2 {}

T {master} 160 240 0 0 0.3 0.3 {}
C {pfet.sym} 200 360 0 0 {name=N5 l=20n nfin=2}
C {lab_pin.sym} 220 330 0 0 {name=l17 lab=master_in_p}
C {lab_pin.sym} 180 360 0 0 {name=l18 lab=loop}
C {lab_pin.sym} 220 390 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 220 360 0 0 {name=l20 lab=VDD}
T {input stage, 2 fins for 7 GHz at ss_hot} 240 350 0 0 0.2 0.2 {}
C {pfet.sym} 620 360 0 0 {name=N6 l=20n nfin=2}
C {lab_pin.sym} 640 330 0 0 {name=l21 lab=master}
C {lab_pin.sym} 600 360 0 0 {name=l22 lab=cki}
C {lab_pin.sym} 640 390 0 0 {name=l23 lab=master_in_p}
C {lab_pin.sym} 640 360 0 0 {name=l24 lab=VDD}
T {clock switch, same width as the stack} 660 350 0 0 0.2 0.2 {}
C {nfet.sym} 1040 360 0 0 {name=N7 l=20n nfin=2}
C {lab_pin.sym} 1060 330 0 0 {name=l25 lab=master}
C {lab_pin.sym} 1020 360 0 0 {name=l26 lab=ckb}
C {lab_pin.sym} 1060 390 0 0 {name=l27 lab=master_in_n}
C {lab_pin.sym} 1060 360 0 0 {name=l28 lab=VSS}
T {clock switch, same width as the stack} 1080 350 0 0 0.2 0.2 {}
C {nfet.sym} 1460 360 0 0 {name=N8 l=20n nfin=2}
C {lab_pin.sym} 1480 330 0 0 {name=l29 lab=master_in_n}
C {lab_pin.sym} 1440 360 0 0 {name=l30 lab=loop}
C {lab_pin.sym} 1480 390 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1480 360 0 0 {name=l32 lab=VSS}
T {input stage, 2 fins for 7 GHz at ss_hot} 1500 350 0 0 0.2 0.2 {}
C {pfet.sym} 1880 360 0 0 {name=N9 l=20n nfin=4}
C {lab_pin.sym} 1900 330 0 0 {name=l33 lab=master_nor}
C {lab_pin.sym} 1860 360 0 0 {name=l34 lab=RST}
C {lab_pin.sym} 1900 390 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1900 360 0 0 {name=l36 lab=VDD}
T {series pull-up, doubled to match the pull-down} 1920 350 0 0 0.2 0.2 {}
C {pfet.sym} 2300 360 0 0 {name=N10 l=20n nfin=4}
C {lab_pin.sym} 2320 330 0 0 {name=l37 lab=master_b}
C {lab_pin.sym} 2280 360 0 0 {name=l38 lab=master}
C {lab_pin.sym} 2320 390 0 0 {name=l39 lab=master_nor}
C {lab_pin.sym} 2320 360 0 0 {name=l40 lab=VDD}
T {series pull-up, doubled to match the pull-down} 2340 350 0 0 0.2 0.2 {}
C {nfet.sym} 2720 360 0 0 {name=N11 l=20n nfin=2}
C {lab_pin.sym} 2740 330 0 0 {name=l41 lab=master_b}
C {lab_pin.sym} 2700 360 0 0 {name=l42 lab=master}
C {lab_pin.sym} 2740 390 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 2740 360 0 0 {name=l44 lab=VSS}
T {pull-down of the master NOR} 2760 350 0 0 0.2 0.2 {}
C {nfet.sym} 3140 360 0 0 {name=N12 l=20n nfin=2}
C {lab_pin.sym} 3160 330 0 0 {name=l45 lab=master_b}
C {lab_pin.sym} 3120 360 0 0 {name=l46 lab=RST}
C {lab_pin.sym} 3160 390 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 3160 360 0 0 {name=l48 lab=VSS}
T {reset pull-down, same as the data side} 3180 350 0 0 0.2 0.2 {}
C {pfet.sym} 3560 360 0 0 {name=N13 l=20n nfin=1}
C {lab_pin.sym} 3580 330 0 0 {name=l49 lab=master_hold_p}
C {lab_pin.sym} 3540 360 0 0 {name=l50 lab=master_b}
C {lab_pin.sym} 3580 390 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 3580 360 0 0 {name=l52 lab=VDD}
T {keeper, one fin is enough} 3600 350 0 0 0.2 0.2 {}
C {pfet.sym} 3980 360 0 0 {name=N14 l=20n nfin=1}
C {lab_pin.sym} 4000 330 0 0 {name=l53 lab=master}
C {lab_pin.sym} 3960 360 0 0 {name=l54 lab=ckb}
C {lab_pin.sym} 4000 390 0 0 {name=l55 lab=master_hold_p}
C {lab_pin.sym} 4000 360 0 0 {name=l56 lab=VDD}
T {clock switch, same width as the stack} 4020 350 0 0 0.2 0.2 {}
C {nfet.sym} 4400 360 0 0 {name=N15 l=20n nfin=1}
C {lab_pin.sym} 4420 330 0 0 {name=l57 lab=master}
C {lab_pin.sym} 4380 360 0 0 {name=l58 lab=cki}
C {lab_pin.sym} 4420 390 0 0 {name=l59 lab=master_hold_n}
C {lab_pin.sym} 4420 360 0 0 {name=l60 lab=VSS}
T {clock switch, same width as the stack} 4440 350 0 0 0.2 0.2 {}
C {nfet.sym} 4820 360 0 0 {name=N16 l=20n nfin=1}
C {lab_pin.sym} 4840 330 0 0 {name=l61 lab=master_hold_n}
C {lab_pin.sym} 4800 360 0 0 {name=l62 lab=master_b}
C {lab_pin.sym} 4840 390 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 4840 360 0 0 {name=l64 lab=VSS}
T {keeper, one fin is enough} 4860 350 0 0 0.2 0.2 {}

T {slave} 160 600 0 0 0.3 0.3 {}
C {pfet.sym} 200 720 0 0 {name=N17 l=20n nfin=2}
C {lab_pin.sym} 220 690 0 0 {name=l65 lab=slave_in_p}
C {lab_pin.sym} 180 720 0 0 {name=l66 lab=master_b}
C {lab_pin.sym} 220 750 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 220 720 0 0 {name=l68 lab=VDD}
T {transfer stage, 2 fins for 7 GHz} 240 710 0 0 0.2 0.2 {}
C {pfet.sym} 620 720 0 0 {name=N18 l=20n nfin=2}
C {lab_pin.sym} 640 690 0 0 {name=l69 lab=slave}
C {lab_pin.sym} 600 720 0 0 {name=l70 lab=ckb}
C {lab_pin.sym} 640 750 0 0 {name=l71 lab=slave_in_p}
C {lab_pin.sym} 640 720 0 0 {name=l72 lab=VDD}
T {clock switch, same width as the stack} 660 710 0 0 0.2 0.2 {}
C {nfet.sym} 1040 720 0 0 {name=N19 l=20n nfin=2}
C {lab_pin.sym} 1060 690 0 0 {name=l73 lab=slave}
C {lab_pin.sym} 1020 720 0 0 {name=l74 lab=cki}
C {lab_pin.sym} 1060 750 0 0 {name=l75 lab=slave_in_n}
C {lab_pin.sym} 1060 720 0 0 {name=l76 lab=VSS}
T {clock switch, same width as the stack} 1080 710 0 0 0.2 0.2 {}
C {nfet.sym} 1460 720 0 0 {name=N20 l=20n nfin=2}
C {lab_pin.sym} 1480 690 0 0 {name=l77 lab=slave_in_n}
C {lab_pin.sym} 1440 720 0 0 {name=l78 lab=master_b}
C {lab_pin.sym} 1480 750 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1480 720 0 0 {name=l80 lab=VSS}
T {transfer stage, 2 fins for 7 GHz} 1500 710 0 0 0.2 0.2 {}
C {pfet.sym} 1880 720 0 0 {name=N21 l=20n nfin=4}
C {lab_pin.sym} 1900 690 0 0 {name=l81 lab=slave_nor}
C {lab_pin.sym} 1860 720 0 0 {name=l82 lab=RST}
C {lab_pin.sym} 1900 750 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 1900 720 0 0 {name=l84 lab=VDD}
T {series pull-up, doubled to match the pull-down} 1920 710 0 0 0.2 0.2 {}
C {pfet.sym} 2300 720 0 0 {name=N22 l=20n nfin=4}
C {lab_pin.sym} 2320 690 0 0 {name=l85 lab=state}
C {lab_pin.sym} 2280 720 0 0 {name=l86 lab=slave}
C {lab_pin.sym} 2320 750 0 0 {name=l87 lab=slave_nor}
C {lab_pin.sym} 2320 720 0 0 {name=l88 lab=VDD}
T {series pull-up, doubled to match the pull-down} 2340 710 0 0 0.2 0.2 {}
C {nfet.sym} 2720 720 0 0 {name=N23 l=20n nfin=2}
C {lab_pin.sym} 2740 690 0 0 {name=l89 lab=state}
C {lab_pin.sym} 2700 720 0 0 {name=l90 lab=slave}
C {lab_pin.sym} 2740 750 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2740 720 0 0 {name=l92 lab=VSS}
T {pull-down of the slave NOR} 2760 710 0 0 0.2 0.2 {}
C {nfet.sym} 3140 720 0 0 {name=N24 l=20n nfin=2}
C {lab_pin.sym} 3160 690 0 0 {name=l93 lab=state}
C {lab_pin.sym} 3120 720 0 0 {name=l94 lab=RST}
C {lab_pin.sym} 3160 750 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 3160 720 0 0 {name=l96 lab=VSS}
T {reset pull-down, same as the data side} 3180 710 0 0 0.2 0.2 {}
C {pfet.sym} 3560 720 0 0 {name=N25 l=20n nfin=1}
C {lab_pin.sym} 3580 690 0 0 {name=l97 lab=slave_hold_p}
C {lab_pin.sym} 3540 720 0 0 {name=l98 lab=state}
C {lab_pin.sym} 3580 750 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 3580 720 0 0 {name=l100 lab=VDD}
T {keeper, one fin is enough} 3600 710 0 0 0.2 0.2 {}
C {pfet.sym} 3980 720 0 0 {name=N26 l=20n nfin=1}
C {lab_pin.sym} 4000 690 0 0 {name=l101 lab=slave}
C {lab_pin.sym} 3960 720 0 0 {name=l102 lab=cki}
C {lab_pin.sym} 4000 750 0 0 {name=l103 lab=slave_hold_p}
C {lab_pin.sym} 4000 720 0 0 {name=l104 lab=VDD}
T {clock switch, same width as the stack} 4020 710 0 0 0.2 0.2 {}
C {nfet.sym} 4400 720 0 0 {name=N27 l=20n nfin=1}
C {lab_pin.sym} 4420 690 0 0 {name=l105 lab=slave}
C {lab_pin.sym} 4380 720 0 0 {name=l106 lab=ckb}
C {lab_pin.sym} 4420 750 0 0 {name=l107 lab=slave_hold_n}
C {lab_pin.sym} 4420 720 0 0 {name=l108 lab=VSS}
T {clock switch, same width as the stack} 4440 710 0 0 0.2 0.2 {}
C {nfet.sym} 4820 720 0 0 {name=N28 l=20n nfin=1}
C {lab_pin.sym} 4840 690 0 0 {name=l109 lab=slave_hold_n}
C {lab_pin.sym} 4800 720 0 0 {name=l110 lab=state}
C {lab_pin.sym} 4840 750 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 4840 720 0 0 {name=l112 lab=VSS}
T {keeper, one fin is enough} 4860 710 0 0 0.2 0.2 {}

T {feedback} 160 960 0 0 0.3 0.3 {}
C {pfet.sym} 200 1080 0 0 {name=N29 l=20n nfin=2}
C {lab_pin.sym} 220 1050 0 0 {name=l113 lab=loop}
C {lab_pin.sym} 180 1080 0 0 {name=l114 lab=state}
C {lab_pin.sym} 220 1110 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 220 1080 0 0 {name=l116 lab=VDD}
T {matched pull-up} 240 1070 0 0 0.2 0.2 {}
C {nfet.sym} 620 1080 0 0 {name=N30 l=20n nfin=2}
C {lab_pin.sym} 640 1050 0 0 {name=l117 lab=loop}
C {lab_pin.sym} 600 1080 0 0 {name=l118 lab=state}
C {lab_pin.sym} 640 1110 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 640 1080 0 0 {name=l120 lab=VSS}
T {light loop, the outputs have their own drivers} 660 1070 0 0 0.2 0.2 {}

T {output drivers} 160 1320 0 0 0.3 0.3 {}
C {pfet.sym} 200 1440 0 0 {name=N31 l=20n nfin=8}
C {lab_pin.sym} 220 1410 0 0 {name=l121 lab=Q}
C {lab_pin.sym} 180 1440 0 0 {name=l122 lab=loop}
C {lab_pin.sym} 220 1470 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 220 1440 0 0 {name=l124 lab=VDD}
T {matched pull-up} 240 1430 0 0 0.2 0.2 {}
C {nfet.sym} 620 1440 0 0 {name=N32 l=20n nfin=8}
C {lab_pin.sym} 640 1410 0 0 {name=l125 lab=Q}
C {lab_pin.sym} 600 1440 0 0 {name=l126 lab=loop}
C {lab_pin.sym} 640 1470 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 640 1440 0 0 {name=l128 lab=VSS}
T {drives up to nine flop clock pins and the clock wire} 660 1430 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1440 0 0 {name=N33 l=20n nfin=8}
C {lab_pin.sym} 1060 1410 0 0 {name=l129 lab=QB}
C {lab_pin.sym} 1020 1440 0 0 {name=l130 lab=state}
C {lab_pin.sym} 1060 1470 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 1060 1440 0 0 {name=l132 lab=VDD}
T {matched pull-up} 1080 1430 0 0 0.2 0.2 {}
C {nfet.sym} 1460 1440 0 0 {name=N34 l=20n nfin=8}
C {lab_pin.sym} 1480 1410 0 0 {name=l133 lab=QB}
C {lab_pin.sym} 1440 1440 0 0 {name=l134 lab=state}
C {lab_pin.sym} 1480 1470 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1480 1440 0 0 {name=l136 lab=VSS}
T {drives up to nine flop clock pins and the clock wire} 1500 1430 0 0 0.2 0.2 {}

T {wire loads} 160 1680 0 0 0.3 0.3 {}
C {capa.sym} 200 1900 0 0 {name=C100 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 200 1870 0 0 {name=l137 lab=ckb}
C {lab_pin.sym} 200 1930 0 0 {name=l138 lab=VSS}
C {capa.sym} 350 1900 0 0 {name=C101 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 350 1870 0 0 {name=l139 lab=cki}
C {lab_pin.sym} 350 1930 0 0 {name=l140 lab=VSS}
C {capa.sym} 500 1900 0 0 {name=C102 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 500 1870 0 0 {name=l141 lab=master_in_p}
C {lab_pin.sym} 500 1930 0 0 {name=l142 lab=VSS}
C {capa.sym} 650 1900 0 0 {name=C103 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 650 1870 0 0 {name=l143 lab=master_in_n}
C {lab_pin.sym} 650 1930 0 0 {name=l144 lab=VSS}
C {capa.sym} 800 1900 0 0 {name=C104 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 800 1870 0 0 {name=l145 lab=master}
C {lab_pin.sym} 800 1930 0 0 {name=l146 lab=VSS}
C {capa.sym} 950 1900 0 0 {name=C105 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 950 1870 0 0 {name=l147 lab=master_nor}
C {lab_pin.sym} 950 1930 0 0 {name=l148 lab=VSS}
C {capa.sym} 1100 1900 0 0 {name=C106 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1100 1870 0 0 {name=l149 lab=master_b}
C {lab_pin.sym} 1100 1930 0 0 {name=l150 lab=VSS}
C {capa.sym} 1250 1900 0 0 {name=C107 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1250 1870 0 0 {name=l151 lab=master_hold_p}
C {lab_pin.sym} 1250 1930 0 0 {name=l152 lab=VSS}
C {capa.sym} 1400 1900 0 0 {name=C108 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1400 1870 0 0 {name=l153 lab=master_hold_n}
C {lab_pin.sym} 1400 1930 0 0 {name=l154 lab=VSS}
C {capa.sym} 1550 1900 0 0 {name=C109 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1550 1870 0 0 {name=l155 lab=slave_in_p}
C {lab_pin.sym} 1550 1930 0 0 {name=l156 lab=VSS}
C {capa.sym} 200 2060 0 0 {name=C110 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 200 2030 0 0 {name=l157 lab=slave_in_n}
C {lab_pin.sym} 200 2090 0 0 {name=l158 lab=VSS}
C {capa.sym} 350 2060 0 0 {name=C111 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 350 2030 0 0 {name=l159 lab=slave}
C {lab_pin.sym} 350 2090 0 0 {name=l160 lab=VSS}
C {capa.sym} 500 2060 0 0 {name=C112 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 500 2030 0 0 {name=l161 lab=slave_nor}
C {lab_pin.sym} 500 2090 0 0 {name=l162 lab=VSS}
C {capa.sym} 650 2060 0 0 {name=C113 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 650 2030 0 0 {name=l163 lab=state}
C {lab_pin.sym} 650 2090 0 0 {name=l164 lab=VSS}
C {capa.sym} 800 2060 0 0 {name=C114 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 800 2030 0 0 {name=l165 lab=slave_hold_p}
C {lab_pin.sym} 800 2090 0 0 {name=l166 lab=VSS}
C {capa.sym} 950 2060 0 0 {name=C115 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 950 2030 0 0 {name=l167 lab=slave_hold_n}
C {lab_pin.sym} 950 2090 0 0 {name=l168 lab=VSS}
C {capa.sym} 1100 2060 0 0 {name=C116 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1100 2030 0 0 {name=l169 lab=loop}
C {lab_pin.sym} 1100 2090 0 0 {name=l170 lab=VSS}
C {capa.sym} 1250 2060 0 0 {name=C117 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1250 2030 0 0 {name=l171 lab=Q}
C {lab_pin.sym} 1250 2090 0 0 {name=l172 lab=VSS}
C {capa.sym} 1400 2060 0 0 {name=C118 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1400 2030 0 0 {name=l173 lab=QB}
C {lab_pin.sym} 1400 2090 0 0 {name=l174 lab=VSS}
