v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dff.sch  static master-slave flip-flop} 0 -1100 0 0 0.4 0.4 {}
C {ipin.sym} 60 160 0 0 {name=p1 lab=D}
C {ipin.sym} 60 -640 0 0 {name=p2 lab=CK}
C {opin.sym} 3160 160 0 0 {name=p3 lab=Q}
C {iopin.sym} 60 -1000 0 1 {name=p4 lab=VDD}
C {iopin.sym} 60 -960 0 1 {name=p5 lab=VSS}

T {local clock} 240 -880 0 0 0.3 0.3 {}
N 60 -640 230 -640 {lab=CK}
N 230 -700 280 -700 {lab=CK}
N 230 -700 230 -640 {lab=CK}
N 230 -640 230 -580 {lab=CK}
N 230 -580 280 -580 {lab=CK}
C {pfet.sym} 300 -700 2 1 {name=N1 l=20n nfin=2}
C {nfet.sym} 300 -580 0 0 {name=N2 l=20n nfin=2}
T {matched to the n side for a centred edge} 410 -708 0 0 0.2 0.2 {}
T {drives four clock switches} 410 -588 0 0 0.2 0.2 {}
N 320 -760 320 -730 {lab=VDD}
N 320 -700 340 -700 {lab=VDD}
N 320 -580 340 -580 {lab=VSS}
N 320 -550 320 -520 {lab=VSS}
C {lab_pin.sym} 320 -760 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 340 -700 2 0 {name=l2 lab=VDD}
C {lab_pin.sym} 340 -580 2 0 {name=l3 lab=VSS}
C {lab_pin.sym} 320 -520 0 0 {name=l4 lab=VSS}
N 320 -670 320 -640 {lab=ckb}
N 320 -640 320 -610 {lab=ckb}
N 320 -640 640 -640 {lab=ckb}
N 640 -640 710 -640 {lab=ckb}
C {lab_wire.sym} 640 -640 0 0 {name=l5 lab=ckb}
N 710 -700 760 -700 {lab=ckb}
N 710 -700 710 -640 {lab=ckb}
N 710 -640 710 -580 {lab=ckb}
N 710 -580 760 -580 {lab=ckb}
C {pfet.sym} 780 -700 2 1 {name=N3 l=20n nfin=2}
C {nfet.sym} 780 -580 0 0 {name=N4 l=20n nfin=2}
T {matched to the n side for a centred edge} 890 -708 0 0 0.2 0.2 {}
T {drives four clock switches} 890 -588 0 0 0.2 0.2 {}
N 800 -760 800 -730 {lab=VDD}
N 800 -700 820 -700 {lab=VDD}
N 800 -580 820 -580 {lab=VSS}
N 800 -550 800 -520 {lab=VSS}
C {lab_pin.sym} 800 -760 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 820 -700 2 0 {name=l7 lab=VDD}
C {lab_pin.sym} 820 -580 2 0 {name=l8 lab=VSS}
C {lab_pin.sym} 800 -520 0 0 {name=l9 lab=VSS}
N 800 -670 800 -640 {lab=cki}
N 800 -640 800 -610 {lab=cki}
N 800 -640 1160 -640 {lab=cki}
C {lab_pin.sym} 1160 -640 2 0 {name=l10 lab=cki}

T {master} 240 -300 0 0 0.3 0.3 {}
N 60 160 230 160 {lab=D}
N 230 0 280 0 {lab=D}
N 230 0 230 160 {lab=D}
N 230 160 230 320 {lab=D}
N 230 320 280 320 {lab=D}
C {pfet.sym} 300 0 2 1 {name=N5 l=20n nfin=2}
C {pfet.sym} 300 100 2 1 {name=N6 l=20n nfin=2}
C {nfet.sym} 300 220 0 0 {name=N7 l=20n nfin=2}
C {nfet.sym} 300 320 0 0 {name=N8 l=20n nfin=2}
T {input stage, 2 fins for 7 GHz at ss_hot} 410 -8 0 0 0.2 0.2 {}
T {clock switch, same width as the stack} 410 92 0 0 0.2 0.2 {}
T {clock switch, same width as the stack} 410 212 0 0 0.2 0.2 {}
T {input stage, 2 fins for 7 GHz at ss_hot} 410 312 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 100 0 0 {name=l11 lab=cki}
C {lab_pin.sym} 280 220 0 0 {name=l12 lab=ckb}
N 320 -60 320 -30 {lab=VDD}
N 320 30 320 50 {lab=master_in_p}
N 320 50 320 70 {lab=master_in_p}
N 320 130 320 160 {lab=master}
N 320 160 320 190 {lab=master}
N 320 250 320 270 {lab=master_in_n}
N 320 270 320 290 {lab=master_in_n}
N 320 350 320 380 {lab=VSS}
N 320 0 340 0 {lab=VDD}
N 320 100 340 100 {lab=VDD}
N 320 220 340 220 {lab=VSS}
N 320 320 340 320 {lab=VSS}
C {lab_pin.sym} 320 -60 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 320 50 2 0 {name=l14 lab=master_in_p}
C {lab_pin.sym} 320 270 2 0 {name=l15 lab=master_in_n}
C {lab_pin.sym} 320 380 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 340 0 2 0 {name=l17 lab=VDD}
C {lab_pin.sym} 340 100 2 0 {name=l18 lab=VDD}
C {lab_pin.sym} 340 220 2 0 {name=l19 lab=VSS}
C {lab_pin.sym} 340 320 2 0 {name=l20 lab=VSS}

N 320 160 500 160 {lab=master}
N 500 160 660 160 {lab=master}
N 660 160 710 160 {lab=master}
C {lab_wire.sym} 500 160 0 0 {name=l21 lab=master}
N 710 100 760 100 {lab=master}
N 710 100 710 160 {lab=master}
N 710 160 710 220 {lab=master}
N 710 220 760 220 {lab=master}
C {pfet.sym} 780 100 2 1 {name=N9 l=20n nfin=2}
C {nfet.sym} 780 220 0 0 {name=N10 l=20n nfin=2}
T {matched pull-up} 890 92 0 0 0.2 0.2 {}
T {drives the slave stage and the keeper} 890 212 0 0 0.2 0.2 {}
N 800 40 800 70 {lab=VDD}
N 800 100 820 100 {lab=VDD}
N 800 220 820 220 {lab=VSS}
N 800 250 800 280 {lab=VSS}
C {lab_pin.sym} 800 40 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 820 100 2 0 {name=l23 lab=VDD}
C {lab_pin.sym} 820 220 2 0 {name=l24 lab=VSS}
C {lab_pin.sym} 800 280 0 0 {name=l25 lab=VSS}

N 800 130 800 160 {lab=master_b}
N 800 160 800 190 {lab=master_b}
N 800 160 1000 160 {lab=master_b}
N 1000 160 1140 160 {lab=master_b}
N 1140 160 1190 160 {lab=master_b}
C {lab_wire.sym} 1000 160 0 0 {name=l26 lab=master_b}
N 1190 0 1240 0 {lab=master_b}
N 1190 0 1190 160 {lab=master_b}
N 1190 160 1190 320 {lab=master_b}
N 1190 320 1240 320 {lab=master_b}
C {pfet.sym} 1260 0 2 1 {name=N11 l=20n nfin=1}
C {pfet.sym} 1260 100 2 1 {name=N12 l=20n nfin=1}
C {nfet.sym} 1260 220 0 0 {name=N13 l=20n nfin=1}
C {nfet.sym} 1260 320 0 0 {name=N14 l=20n nfin=1}
T {keeper, one fin is enough} 1370 -8 0 0 0.2 0.2 {}
T {clock switch, same width as the stack} 1370 92 0 0 0.2 0.2 {}
T {clock switch, same width as the stack} 1370 212 0 0 0.2 0.2 {}
T {keeper, one fin is enough} 1370 312 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 100 0 0 {name=l27 lab=ckb}
C {lab_pin.sym} 1240 220 0 0 {name=l28 lab=cki}
N 1280 -60 1280 -30 {lab=VDD}
N 1280 30 1280 50 {lab=master_hold_p}
N 1280 50 1280 70 {lab=master_hold_p}
N 1280 130 1280 160 {lab=master}
N 1280 160 1280 190 {lab=master}
N 1280 250 1280 270 {lab=master_hold_n}
N 1280 270 1280 290 {lab=master_hold_n}
N 1280 350 1280 380 {lab=VSS}
N 1280 0 1300 0 {lab=VDD}
N 1280 100 1300 100 {lab=VDD}
N 1280 220 1300 220 {lab=VSS}
N 1280 320 1300 320 {lab=VSS}
C {lab_pin.sym} 1280 -60 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1280 50 2 0 {name=l30 lab=master_hold_p}
C {lab_pin.sym} 1280 270 2 0 {name=l31 lab=master_hold_n}
C {lab_pin.sym} 1280 380 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 1300 0 2 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1300 100 2 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1300 220 2 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1300 320 2 0 {name=l36 lab=VSS}

N 1280 160 1600 160 {lab=master}
N 1600 -140 1600 160 {lab=master}
N 660 -140 1600 -140 {lab=master}
N 660 -140 660 160 {lab=master}

N 1140 160 1140 460 {lab=master_b}
N 1140 460 1630 460 {lab=master_b}
N 1630 160 1630 460 {lab=master_b}
N 1630 160 1670 160 {lab=master_b}

T {slave} 1680 -300 0 0 0.3 0.3 {}
N 1670 0 1720 0 {lab=master_b}
N 1670 0 1670 160 {lab=master_b}
N 1670 160 1670 320 {lab=master_b}
N 1670 320 1720 320 {lab=master_b}
C {pfet.sym} 1740 0 2 1 {name=N15 l=20n nfin=2}
C {pfet.sym} 1740 100 2 1 {name=N16 l=20n nfin=2}
C {nfet.sym} 1740 220 0 0 {name=N17 l=20n nfin=2}
C {nfet.sym} 1740 320 0 0 {name=N18 l=20n nfin=2}
T {transfer stage, 2 fins for 7 GHz} 1850 -8 0 0 0.2 0.2 {}
T {clock switch, same width as the stack} 1850 92 0 0 0.2 0.2 {}
T {clock switch, same width as the stack} 1850 212 0 0 0.2 0.2 {}
T {transfer stage, 2 fins for 7 GHz} 1850 312 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 100 0 0 {name=l37 lab=ckb}
C {lab_pin.sym} 1720 220 0 0 {name=l38 lab=cki}
N 1760 -60 1760 -30 {lab=VDD}
N 1760 30 1760 50 {lab=slave_in_p}
N 1760 50 1760 70 {lab=slave_in_p}
N 1760 130 1760 160 {lab=slave}
N 1760 160 1760 190 {lab=slave}
N 1760 250 1760 270 {lab=slave_in_n}
N 1760 270 1760 290 {lab=slave_in_n}
N 1760 350 1760 380 {lab=VSS}
N 1760 0 1780 0 {lab=VDD}
N 1760 100 1780 100 {lab=VDD}
N 1760 220 1780 220 {lab=VSS}
N 1760 320 1780 320 {lab=VSS}
C {lab_pin.sym} 1760 -60 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1760 50 2 0 {name=l40 lab=slave_in_p}
C {lab_pin.sym} 1760 270 2 0 {name=l41 lab=slave_in_n}
C {lab_pin.sym} 1760 380 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 1780 0 2 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1780 100 2 0 {name=l44 lab=VDD}
C {lab_pin.sym} 1780 220 2 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1780 320 2 0 {name=l46 lab=VSS}

N 1760 160 1940 160 {lab=slave}
N 1940 160 2100 160 {lab=slave}
N 2100 160 2150 160 {lab=slave}
C {lab_wire.sym} 1940 160 0 0 {name=l47 lab=slave}
N 2150 100 2200 100 {lab=slave}
N 2150 100 2150 160 {lab=slave}
N 2150 160 2150 220 {lab=slave}
N 2150 220 2200 220 {lab=slave}
C {pfet.sym} 2220 100 2 1 {name=N19 l=20n nfin=3}
C {nfet.sym} 2220 220 0 0 {name=N20 l=20n nfin=3}
T {matched pull-up} 2330 92 0 0 0.2 0.2 {}
T {output drive for the wire and the next flop} 2330 212 0 0 0.2 0.2 {}
N 2240 40 2240 70 {lab=VDD}
N 2240 100 2260 100 {lab=VDD}
N 2240 220 2260 220 {lab=VSS}
N 2240 250 2240 280 {lab=VSS}
C {lab_pin.sym} 2240 40 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 2260 100 2 0 {name=l49 lab=VDD}
C {lab_pin.sym} 2260 220 2 0 {name=l50 lab=VSS}
C {lab_pin.sym} 2240 280 0 0 {name=l51 lab=VSS}

N 2240 130 2240 160 {lab=Q}
N 2240 160 2240 190 {lab=Q}
N 2240 160 2600 160 {lab=Q}
N 2600 160 2630 160 {lab=Q}
N 2630 0 2680 0 {lab=Q}
N 2630 0 2630 160 {lab=Q}
N 2630 160 2630 320 {lab=Q}
N 2630 320 2680 320 {lab=Q}
C {pfet.sym} 2700 0 2 1 {name=N21 l=20n nfin=1}
C {pfet.sym} 2700 100 2 1 {name=N22 l=20n nfin=1}
C {nfet.sym} 2700 220 0 0 {name=N23 l=20n nfin=1}
C {nfet.sym} 2700 320 0 0 {name=N24 l=20n nfin=1}
T {keeper, one fin is enough} 2810 -8 0 0 0.2 0.2 {}
T {clock switch, same width as the stack} 2810 92 0 0 0.2 0.2 {}
T {clock switch, same width as the stack} 2810 212 0 0 0.2 0.2 {}
T {keeper, one fin is enough} 2810 312 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 100 0 0 {name=l52 lab=cki}
C {lab_pin.sym} 2680 220 0 0 {name=l53 lab=ckb}
N 2720 -60 2720 -30 {lab=VDD}
N 2720 30 2720 50 {lab=slave_hold_p}
N 2720 50 2720 70 {lab=slave_hold_p}
N 2720 130 2720 160 {lab=slave}
N 2720 160 2720 190 {lab=slave}
N 2720 250 2720 270 {lab=slave_hold_n}
N 2720 270 2720 290 {lab=slave_hold_n}
N 2720 350 2720 380 {lab=VSS}
N 2720 0 2740 0 {lab=VDD}
N 2720 100 2740 100 {lab=VDD}
N 2720 220 2740 220 {lab=VSS}
N 2720 320 2740 320 {lab=VSS}
C {lab_pin.sym} 2720 -60 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 2720 50 2 0 {name=l55 lab=slave_hold_p}
C {lab_pin.sym} 2720 270 2 0 {name=l56 lab=slave_hold_n}
C {lab_pin.sym} 2720 380 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 2740 0 2 0 {name=l58 lab=VDD}
C {lab_pin.sym} 2740 100 2 0 {name=l59 lab=VDD}
C {lab_pin.sym} 2740 220 2 0 {name=l60 lab=VSS}
C {lab_pin.sym} 2740 320 2 0 {name=l61 lab=VSS}

N 2720 160 3040 160 {lab=slave}
N 3040 -140 3040 160 {lab=slave}
N 2100 -140 3040 -140 {lab=slave}
N 2100 -140 2100 160 {lab=slave}

N 2600 160 2600 460 {lab=Q}
N 2600 460 3080 460 {lab=Q}
N 3080 160 3080 460 {lab=Q}
N 3080 160 3160 160 {lab=Q}

T {wire loads} 240 620 0 0 0.3 0.3 {}
C {capa.sym} 300 760 0 0 {name=C100 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 300 730 0 0 {name=l62 lab=ckb}
C {lab_pin.sym} 300 790 0 0 {name=l63 lab=VSS}
C {capa.sym} 600 760 0 0 {name=C101 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 600 730 0 0 {name=l64 lab=cki}
C {lab_pin.sym} 600 790 0 0 {name=l65 lab=VSS}
C {capa.sym} 900 760 0 0 {name=C102 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 900 730 0 0 {name=l66 lab=master_in_p}
C {lab_pin.sym} 900 790 0 0 {name=l67 lab=VSS}
C {capa.sym} 1200 760 0 0 {name=C103 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1200 730 0 0 {name=l68 lab=master_in_n}
C {lab_pin.sym} 1200 790 0 0 {name=l69 lab=VSS}
C {capa.sym} 1500 760 0 0 {name=C104 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1500 730 0 0 {name=l70 lab=master}
C {lab_pin.sym} 1500 790 0 0 {name=l71 lab=VSS}
C {capa.sym} 1800 760 0 0 {name=C105 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1800 730 0 0 {name=l72 lab=master_b}
C {lab_pin.sym} 1800 790 0 0 {name=l73 lab=VSS}
C {capa.sym} 2100 760 0 0 {name=C106 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2100 730 0 0 {name=l74 lab=master_hold_p}
C {lab_pin.sym} 2100 790 0 0 {name=l75 lab=VSS}
C {capa.sym} 300 960 0 0 {name=C107 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 300 930 0 0 {name=l76 lab=master_hold_n}
C {lab_pin.sym} 300 990 0 0 {name=l77 lab=VSS}
C {capa.sym} 600 960 0 0 {name=C108 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 600 930 0 0 {name=l78 lab=slave_in_p}
C {lab_pin.sym} 600 990 0 0 {name=l79 lab=VSS}
C {capa.sym} 900 960 0 0 {name=C109 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 900 930 0 0 {name=l80 lab=slave_in_n}
C {lab_pin.sym} 900 990 0 0 {name=l81 lab=VSS}
C {capa.sym} 1200 960 0 0 {name=C110 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1200 930 0 0 {name=l82 lab=slave}
C {lab_pin.sym} 1200 990 0 0 {name=l83 lab=VSS}
C {capa.sym} 1500 960 0 0 {name=C111 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1500 930 0 0 {name=l84 lab=slave_hold_p}
C {lab_pin.sym} 1500 990 0 0 {name=l85 lab=VSS}
C {capa.sym} 1800 960 0 0 {name=C112 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1800 930 0 0 {name=l86 lab=slave_hold_n}
C {lab_pin.sym} 1800 990 0 0 {name=l87 lab=VSS}
C {capa.sym} 2100 960 0 0 {name=C113 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2100 930 0 0 {name=l88 lab=Q}
C {lab_pin.sym} 2100 990 0 0 {name=l89 lab=VSS}
