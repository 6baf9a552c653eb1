v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dff.sch  static master-slave flip-flop} 0 -320 0 0 0.4 0.4 {}
C {ipin.sym} 0 -240 0 0 {name=p1 lab=D}
C {ipin.sym} 0 -210 0 0 {name=p2 lab=CK}
C {opin.sym} 0 -180 0 0 {name=p3 lab=Q}
C {iopin.sym} 0 -150 0 0 {name=p4 lab=VDD}
C {iopin.sym} 0 -120 0 0 {name=p5 lab=VSS}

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
C {lab_pin.sym} 180 360 0 0 {name=l18 lab=D}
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
C {lab_pin.sym} 1440 360 0 0 {name=l30 lab=D}
C {lab_pin.sym} 1480 390 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1480 360 0 0 {name=l32 lab=VSS}
T {input stage, 2 fins for 7 GHz at ss_hot} 1500 350 0 0 0.2 0.2 {}
C {pfet.sym} 1880 360 0 0 {name=N9 l=20n nfin=2}
C {lab_pin.sym} 1900 330 0 0 {name=l33 lab=master_b}
C {lab_pin.sym} 1860 360 0 0 {name=l34 lab=master}
C {lab_pin.sym} 1900 390 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1900 360 0 0 {name=l36 lab=VDD}
T {matched pull-up} 1920 350 0 0 0.2 0.2 {}
C {nfet.sym} 2300 360 0 0 {name=N10 l=20n nfin=2}
C {lab_pin.sym} 2320 330 0 0 {name=l37 lab=master_b}
C {lab_pin.sym} 2280 360 0 0 {name=l38 lab=master}
C {lab_pin.sym} 2320 390 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 2320 360 0 0 {name=l40 lab=VSS}
T {drives the slave stage and the keeper} 2340 350 0 0 0.2 0.2 {}
C {pfet.sym} 2720 360 0 0 {name=N11 l=20n nfin=1}
C {lab_pin.sym} 2740 330 0 0 {name=l41 lab=master_hold_p}
C {lab_pin.sym} 2700 360 0 0 {name=l42 lab=master_b}
C {lab_pin.sym} 2740 390 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 2740 360 0 0 {name=l44 lab=VDD}
T {keeper, one fin is enough} 2760 350 0 0 0.2 0.2 {}
C {pfet.sym} 3140 360 0 0 {name=N12 l=20n nfin=1}
C {lab_pin.sym} 3160 330 0 0 {name=l45 lab=master}
C {lab_pin.sym} 3120 360 0 0 {name=l46 lab=ckb}
C {lab_pin.sym} 3160 390 0 0 {name=l47 lab=master_hold_p}
C {lab_pin.sym} 3160 360 0 0 {name=l48 lab=VDD}
T {clock switch, same width as the stack} 3180 350 0 0 0.2 0.2 {}
C {nfet.sym} 3560 360 0 0 {name=N13 l=20n nfin=1}
C {lab_pin.sym} 3580 330 0 0 {name=l49 lab=master}
C {lab_pin.sym} 3540 360 0 0 {name=l50 lab=cki}
C {lab_pin.sym} 3580 390 0 0 {name=l51 lab=master_hold_n}
C {lab_pin.sym} 3580 360 0 0 {name=l52 lab=VSS}
T {clock switch, same width as the stack} 3600 350 0 0 0.2 0.2 {}
C {nfet.sym} 3980 360 0 0 {name=N14 l=20n nfin=1}
C {lab_pin.sym} 4000 330 0 0 {name=l53 lab=master_hold_n}
C {lab_pin.sym} 3960 360 0 0 {name=l54 lab=master_b}
C {lab_pin.sym} 4000 390 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 4000 360 0 0 {name=l56 lab=VSS}
T {keeper, one fin is enough} 4020 350 0 0 0.2 0.2 {}

T {slave} 160 600 0 0 0.3 0.3 {}
C {pfet.sym} 200 720 0 0 {name=N15 l=20n nfin=2}
C {lab_pin.sym} 220 690 0 0 {name=l57 lab=slave_in_p}
C {lab_pin.sym} 180 720 0 0 {name=l58 lab=master_b}
C {lab_pin.sym} 220 750 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 220 720 0 0 {name=l60 lab=VDD}
T {transfer stage, 2 fins for 7 GHz} 240 710 0 0 0.2 0.2 {}
C {pfet.sym} 620 720 0 0 {name=N16 l=20n nfin=2}
C {lab_pin.sym} 640 690 0 0 {name=l61 lab=slave}
C {lab_pin.sym} 600 720 0 0 {name=l62 lab=ckb}
C {lab_pin.sym} 640 750 0 0 {name=l63 lab=slave_in_p}
C {lab_pin.sym} 640 720 0 0 {name=l64 lab=VDD}
T {clock switch, same width as the stack} 660 710 0 0 0.2 0.2 {}
C {nfet.sym} 1040 720 0 0 {name=N17 l=20n nfin=2}
C {lab_pin.sym} 1060 690 0 0 {name=l65 lab=slave}
C {lab_pin.sym} 1020 720 0 0 {name=l66 lab=cki}
C {lab_pin.sym} 1060 750 0 0 {name=l67 lab=slave_in_n}
C {lab_pin.sym} 1060 720 0 0 {name=l68 lab=VSS}
T {clock switch, same width as the stack} 1080 710 0 0 0.2 0.2 {}
C {nfet.sym} 1460 720 0 0 {name=N18 l=20n nfin=2}
C {lab_pin.sym} 1480 690 0 0 {name=l69 lab=slave_in_n}
C {lab_pin.sym} 1440 720 0 0 {name=l70 lab=master_b}
C {lab_pin.sym} 1480 750 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1480 720 0 0 {name=l72 lab=VSS}
T {transfer stage, 2 fins for 7 GHz} 1500 710 0 0 0.2 0.2 {}
C {pfet.sym} 1880 720 0 0 {name=N19 l=20n nfin=3}
C {lab_pin.sym} 1900 690 0 0 {name=l73 lab=Q}
C {lab_pin.sym} 1860 720 0 0 {name=l74 lab=slave}
C {lab_pin.sym} 1900 750 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 1900 720 0 0 {name=l76 lab=VDD}
T {matched pull-up} 1920 710 0 0 0.2 0.2 {}
C {nfet.sym} 2300 720 0 0 {name=N20 l=20n nfin=3}
C {lab_pin.sym} 2320 690 0 0 {name=l77 lab=Q}
C {lab_pin.sym} 2280 720 0 0 {name=l78 lab=slave}
C {lab_pin.sym} 2320 750 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 2320 720 0 0 {name=l80 lab=VSS}
T {output drive for the wire and the next flop} 2340 710 0 0 0.2 0.2 {}
C {pfet.sym} 2720 720 0 0 {name=N21 l=20n nfin=1}
C {lab_pin.sym} 2740 690 0 0 {name=l81 lab=slave_hold_p}
C {lab_pin.sym} 2700 720 0 0 {name=l82 lab=Q}
C {lab_pin.sym} 2740 750 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 2740 720 0 0 {name=l84 lab=VDD}
T {keeper, one fin is enough} 2760 710 0 0 0.2 0.2 {}
C {pfet.sym} 3140 720 0 0 {name=N22 l=20n nfin=1}
C {lab_pin.sym} 3160 690 0 0 {name=l85 lab=slave}
C {lab_pin.sym} 3120 720 0 0 {name=l86 lab=cki}
C {lab_pin.sym} 3160 750 0 0 {name=l87 lab=slave_hold_p}
C {lab_pin.sym} 3160 720 0 0 {name=l88 lab=VDD}
T {clock switch, same width as the stack} 3180 710 0 0 0.2 0.2 {}
C {nfet.sym} 3560 720 0 0 {name=N23 l=20n nfin=1}
C {lab_pin.sym} 3580 690 0 0 {name=l89 lab=slave}
C {lab_pin.sym} 3540 720 0 0 {name=l90 lab=ckb}
C {lab_pin.sym} 3580 750 0 0 {name=l91 lab=slave_hold_n}
C {lab_pin.sym} 3580 720 0 0 {name=l92 lab=VSS}
T {clock switch, same width as the stack} 3600 710 0 0 0.2 0.2 {}
C {nfet.sym} 3980 720 0 0 {name=N24 l=20n nfin=1}
C {lab_pin.sym} 4000 690 0 0 {name=l93 lab=slave_hold_n}
C {lab_pin.sym} 3960 720 0 0 {name=l94 lab=Q}
C {lab_pin.sym} 4000 750 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 4000 720 0 0 {name=l96 lab=VSS}
T {keeper, one fin is enough} 4020 710 0 0 0.2 0.2 {}

T {wire loads} 160 960 0 0 0.3 0.3 {}
C {capa.sym} 200 1180 0 0 {name=C100 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 200 1150 0 0 {name=l97 lab=ckb}
C {lab_pin.sym} 200 1210 0 0 {name=l98 lab=VSS}
C {capa.sym} 350 1180 0 0 {name=C101 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 350 1150 0 0 {name=l99 lab=cki}
C {lab_pin.sym} 350 1210 0 0 {name=l100 lab=VSS}
C {capa.sym} 500 1180 0 0 {name=C102 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 500 1150 0 0 {name=l101 lab=master_in_p}
C {lab_pin.sym} 500 1210 0 0 {name=l102 lab=VSS}
C {capa.sym} 650 1180 0 0 {name=C103 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 650 1150 0 0 {name=l103 lab=master_in_n}
C {lab_pin.sym} 650 1210 0 0 {name=l104 lab=VSS}
C {capa.sym} 800 1180 0 0 {name=C104 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 800 1150 0 0 {name=l105 lab=master}
C {lab_pin.sym} 800 1210 0 0 {name=l106 lab=VSS}
C {capa.sym} 950 1180 0 0 {name=C105 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 950 1150 0 0 {name=l107 lab=master_b}
C {lab_pin.sym} 950 1210 0 0 {name=l108 lab=VSS}
C {capa.sym} 1100 1180 0 0 {name=C106 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1100 1150 0 0 {name=l109 lab=master_hold_p}
C {lab_pin.sym} 1100 1210 0 0 {name=l110 lab=VSS}
C {capa.sym} 1250 1180 0 0 {name=C107 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1250 1150 0 0 {name=l111 lab=master_hold_n}
C {lab_pin.sym} 1250 1210 0 0 {name=l112 lab=VSS}
C {capa.sym} 1400 1180 0 0 {name=C108 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1400 1150 0 0 {name=l113 lab=slave_in_p}
C {lab_pin.sym} 1400 1210 0 0 {name=l114 lab=VSS}
C {capa.sym} 1550 1180 0 0 {name=C109 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1550 1150 0 0 {name=l115 lab=slave_in_n}
C {lab_pin.sym} 1550 1210 0 0 {name=l116 lab=VSS}
C {capa.sym} 200 1340 0 0 {name=C110 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 200 1310 0 0 {name=l117 lab=slave}
C {lab_pin.sym} 200 1370 0 0 {name=l118 lab=VSS}
C {capa.sym} 350 1340 0 0 {name=C111 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 350 1310 0 0 {name=l119 lab=slave_hold_p}
C {lab_pin.sym} 350 1370 0 0 {name=l120 lab=VSS}
C {capa.sym} 500 1340 0 0 {name=C112 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 500 1310 0 0 {name=l121 lab=slave_hold_n}
C {lab_pin.sym} 500 1370 0 0 {name=l122 lab=VSS}
C {capa.sym} 650 1340 0 0 {name=C113 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 650 1310 0 0 {name=l123 lab=Q}
C {lab_pin.sym} 650 1370 0 0 {name=l124 lab=VSS}
