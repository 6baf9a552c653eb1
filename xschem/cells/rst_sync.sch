v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rst_sync.sch  reset release in step with the clock} 0 -320 0 0 0.4 0.4 {}
C {ipin.sym} 0 -240 0 0 {name=p1 lab=RST}
C {ipin.sym} 0 -210 0 0 {name=p2 lab=CK}
C {opin.sym} 0 -180 0 0 {name=p3 lab=RSTS}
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
T {drives both flops} 660 -10 0 0 0.2 0.2 {}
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
T {drives both flops} 1500 -10 0 0 0.2 0.2 {}

T {first flop} 160 240 0 0 0.3 0.3 {}
C {pfet.sym} 200 360 0 0 {name=N5 l=20n nfin=2}
C {lab_pin.sym} 220 330 0 0 {name=l17 lab=first_in_p}
C {lab_pin.sym} 180 360 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 220 390 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 220 360 0 0 {name=l20 lab=VDD}
T {input tied high, same stack as the second flop} 240 350 0 0 0.2 0.2 {}
C {pfet.sym} 620 360 0 0 {name=N6 l=20n nfin=2}
C {lab_pin.sym} 640 330 0 0 {name=l21 lab=first}
C {lab_pin.sym} 600 360 0 0 {name=l22 lab=cki}
C {lab_pin.sym} 640 390 0 0 {name=l23 lab=first_in_p}
C {lab_pin.sym} 640 360 0 0 {name=l24 lab=VDD}
T {clock switch, same width as the stack} 660 350 0 0 0.2 0.2 {}
C {nfet.sym} 1040 360 0 0 {name=N7 l=20n nfin=2}
C {lab_pin.sym} 1060 330 0 0 {name=l25 lab=first}
C {lab_pin.sym} 1020 360 0 0 {name=l26 lab=ckb}
C {lab_pin.sym} 1060 390 0 0 {name=l27 lab=first_in_n}
C {lab_pin.sym} 1060 360 0 0 {name=l28 lab=VSS}
T {clock switch, same width as the stack} 1080 350 0 0 0.2 0.2 {}
C {nfet.sym} 1460 360 0 0 {name=N8 l=20n nfin=2}
C {lab_pin.sym} 1480 330 0 0 {name=l29 lab=first_in_n}
C {lab_pin.sym} 1440 360 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1480 390 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1480 360 0 0 {name=l32 lab=VSS}
T {input tied high, same stack as the second flop} 1500 350 0 0 0.2 0.2 {}
C {pfet.sym} 1880 360 0 0 {name=N9 l=20n nfin=4}
C {lab_pin.sym} 1900 330 0 0 {name=l33 lab=first_nor}
C {lab_pin.sym} 1860 360 0 0 {name=l34 lab=RST}
C {lab_pin.sym} 1900 390 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1900 360 0 0 {name=l36 lab=VDD}
T {series pull-up, doubled to match the pull-down} 1920 350 0 0 0.2 0.2 {}
C {pfet.sym} 2300 360 0 0 {name=N10 l=20n nfin=4}
C {lab_pin.sym} 2320 330 0 0 {name=l37 lab=first_b}
C {lab_pin.sym} 2280 360 0 0 {name=l38 lab=first}
C {lab_pin.sym} 2320 390 0 0 {name=l39 lab=first_nor}
C {lab_pin.sym} 2320 360 0 0 {name=l40 lab=VDD}
T {series pull-up, doubled to match the pull-down} 2340 350 0 0 0.2 0.2 {}
C {nfet.sym} 2720 360 0 0 {name=N11 l=20n nfin=2}
C {lab_pin.sym} 2740 330 0 0 {name=l41 lab=first_b}
C {lab_pin.sym} 2700 360 0 0 {name=l42 lab=first}
C {lab_pin.sym} 2740 390 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 2740 360 0 0 {name=l44 lab=VSS}
T {pull-down of the master NOR} 2760 350 0 0 0.2 0.2 {}
C {nfet.sym} 3140 360 0 0 {name=N12 l=20n nfin=2}
C {lab_pin.sym} 3160 330 0 0 {name=l45 lab=first_b}
C {lab_pin.sym} 3120 360 0 0 {name=l46 lab=RST}
C {lab_pin.sym} 3160 390 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 3160 360 0 0 {name=l48 lab=VSS}
T {reset pull-down, same as the data side} 3180 350 0 0 0.2 0.2 {}
C {pfet.sym} 3560 360 0 0 {name=N13 l=20n nfin=1}
C {lab_pin.sym} 3580 330 0 0 {name=l49 lab=first_hold_p}
C {lab_pin.sym} 3540 360 0 0 {name=l50 lab=first_b}
C {lab_pin.sym} 3580 390 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 3580 360 0 0 {name=l52 lab=VDD}
T {keeper, one fin is enough} 3600 350 0 0 0.2 0.2 {}
C {pfet.sym} 3980 360 0 0 {name=N14 l=20n nfin=1}
C {lab_pin.sym} 4000 330 0 0 {name=l53 lab=first}
C {lab_pin.sym} 3960 360 0 0 {name=l54 lab=ckb}
C {lab_pin.sym} 4000 390 0 0 {name=l55 lab=first_hold_p}
C {lab_pin.sym} 4000 360 0 0 {name=l56 lab=VDD}
T {clock switch, same width as the stack} 4020 350 0 0 0.2 0.2 {}
C {nfet.sym} 4400 360 0 0 {name=N15 l=20n nfin=1}
C {lab_pin.sym} 4420 330 0 0 {name=l57 lab=first}
C {lab_pin.sym} 4380 360 0 0 {name=l58 lab=cki}
C {lab_pin.sym} 4420 390 0 0 {name=l59 lab=first_hold_n}
C {lab_pin.sym} 4420 360 0 0 {name=l60 lab=VSS}
T {clock switch, same width as the stack} 4440 350 0 0 0.2 0.2 {}
C {nfet.sym} 4820 360 0 0 {name=N16 l=20n nfin=1}
C {lab_pin.sym} 4840 330 0 0 {name=l61 lab=first_hold_n}
C {lab_pin.sym} 4800 360 0 0 {name=l62 lab=first_b}
C {lab_pin.sym} 4840 390 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 4840 360 0 0 {name=l64 lab=VSS}
T {keeper, one fin is enough} 4860 350 0 0 0.2 0.2 {}
C {pfet.sym} 5240 360 0 0 {name=N17 l=20n nfin=2}
C {lab_pin.sym} 5260 330 0 0 {name=l65 lab=first_slave_in_p}
C {lab_pin.sym} 5220 360 0 0 {name=l66 lab=first_b}
C {lab_pin.sym} 5260 390 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 5260 360 0 0 {name=l68 lab=VDD}
T {transfer stage, as in div2} 5280 350 0 0 0.2 0.2 {}
C {pfet.sym} 5660 360 0 0 {name=N18 l=20n nfin=2}
C {lab_pin.sym} 5680 330 0 0 {name=l69 lab=first_slave}
C {lab_pin.sym} 5640 360 0 0 {name=l70 lab=ckb}
C {lab_pin.sym} 5680 390 0 0 {name=l71 lab=first_slave_in_p}
C {lab_pin.sym} 5680 360 0 0 {name=l72 lab=VDD}
T {clock switch, same width as the stack} 5700 350 0 0 0.2 0.2 {}
C {nfet.sym} 6080 360 0 0 {name=N19 l=20n nfin=2}
C {lab_pin.sym} 6100 330 0 0 {name=l73 lab=first_slave}
C {lab_pin.sym} 6060 360 0 0 {name=l74 lab=cki}
C {lab_pin.sym} 6100 390 0 0 {name=l75 lab=first_slave_in_n}
C {lab_pin.sym} 6100 360 0 0 {name=l76 lab=VSS}
T {clock switch, same width as the stack} 6120 350 0 0 0.2 0.2 {}
C {nfet.sym} 6500 360 0 0 {name=N20 l=20n nfin=2}
C {lab_pin.sym} 6520 330 0 0 {name=l77 lab=first_slave_in_n}
C {lab_pin.sym} 6480 360 0 0 {name=l78 lab=first_b}
C {lab_pin.sym} 6520 390 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 6520 360 0 0 {name=l80 lab=VSS}
T {transfer stage, as in div2} 6540 350 0 0 0.2 0.2 {}
C {pfet.sym} 6920 360 0 0 {name=N21 l=20n nfin=4}
C {lab_pin.sym} 6940 330 0 0 {name=l81 lab=first_q_nor}
C {lab_pin.sym} 6900 360 0 0 {name=l82 lab=RST}
C {lab_pin.sym} 6940 390 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 6940 360 0 0 {name=l84 lab=VDD}
T {series pull-up, doubled to match the pull-down} 6960 350 0 0 0.2 0.2 {}
C {pfet.sym} 7340 360 0 0 {name=N22 l=20n nfin=4}
C {lab_pin.sym} 7360 330 0 0 {name=l85 lab=first_q}
C {lab_pin.sym} 7320 360 0 0 {name=l86 lab=first_slave}
C {lab_pin.sym} 7360 390 0 0 {name=l87 lab=first_q_nor}
C {lab_pin.sym} 7360 360 0 0 {name=l88 lab=VDD}
T {series pull-up, doubled to match the pull-down} 7380 350 0 0 0.2 0.2 {}
C {nfet.sym} 7760 360 0 0 {name=N23 l=20n nfin=2}
C {lab_pin.sym} 7780 330 0 0 {name=l89 lab=first_q}
C {lab_pin.sym} 7740 360 0 0 {name=l90 lab=first_slave}
C {lab_pin.sym} 7780 390 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 7780 360 0 0 {name=l92 lab=VSS}
T {pull-down of the output NOR} 7800 350 0 0 0.2 0.2 {}
C {nfet.sym} 8180 360 0 0 {name=N24 l=20n nfin=2}
C {lab_pin.sym} 8200 330 0 0 {name=l93 lab=first_q}
C {lab_pin.sym} 8160 360 0 0 {name=l94 lab=RST}
C {lab_pin.sym} 8200 390 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 8200 360 0 0 {name=l96 lab=VSS}
T {reset pull-down, same as the data side} 8220 350 0 0 0.2 0.2 {}
C {pfet.sym} 8600 360 0 0 {name=N25 l=20n nfin=1}
C {lab_pin.sym} 8620 330 0 0 {name=l97 lab=first_slave_hold_p}
C {lab_pin.sym} 8580 360 0 0 {name=l98 lab=first_q}
C {lab_pin.sym} 8620 390 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 8620 360 0 0 {name=l100 lab=VDD}
T {keeper, one fin is enough} 8640 350 0 0 0.2 0.2 {}
C {pfet.sym} 9020 360 0 0 {name=N26 l=20n nfin=1}
C {lab_pin.sym} 9040 330 0 0 {name=l101 lab=first_slave}
C {lab_pin.sym} 9000 360 0 0 {name=l102 lab=cki}
C {lab_pin.sym} 9040 390 0 0 {name=l103 lab=first_slave_hold_p}
C {lab_pin.sym} 9040 360 0 0 {name=l104 lab=VDD}
T {clock switch, same width as the stack} 9060 350 0 0 0.2 0.2 {}
C {nfet.sym} 9440 360 0 0 {name=N27 l=20n nfin=1}
C {lab_pin.sym} 9460 330 0 0 {name=l105 lab=first_slave}
C {lab_pin.sym} 9420 360 0 0 {name=l106 lab=ckb}
C {lab_pin.sym} 9460 390 0 0 {name=l107 lab=first_slave_hold_n}
C {lab_pin.sym} 9460 360 0 0 {name=l108 lab=VSS}
T {clock switch, same width as the stack} 9480 350 0 0 0.2 0.2 {}
C {nfet.sym} 9860 360 0 0 {name=N28 l=20n nfin=1}
C {lab_pin.sym} 9880 330 0 0 {name=l109 lab=first_slave_hold_n}
C {lab_pin.sym} 9840 360 0 0 {name=l110 lab=first_q}
C {lab_pin.sym} 9880 390 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 9880 360 0 0 {name=l112 lab=VSS}
T {keeper, one fin is enough} 9900 350 0 0 0.2 0.2 {}

T {second flop} 160 600 0 0 0.3 0.3 {}
C {pfet.sym} 200 720 0 0 {name=N29 l=20n nfin=2}
C {lab_pin.sym} 220 690 0 0 {name=l113 lab=second_in_p}
C {lab_pin.sym} 180 720 0 0 {name=l114 lab=first_q}
C {lab_pin.sym} 220 750 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 220 720 0 0 {name=l116 lab=VDD}
T {input stage, 2 fins as in div2} 240 710 0 0 0.2 0.2 {}
C {pfet.sym} 620 720 0 0 {name=N30 l=20n nfin=2}
C {lab_pin.sym} 640 690 0 0 {name=l117 lab=second}
C {lab_pin.sym} 600 720 0 0 {name=l118 lab=cki}
C {lab_pin.sym} 640 750 0 0 {name=l119 lab=second_in_p}
C {lab_pin.sym} 640 720 0 0 {name=l120 lab=VDD}
T {clock switch, same width as the stack} 660 710 0 0 0.2 0.2 {}
C {nfet.sym} 1040 720 0 0 {name=N31 l=20n nfin=2}
C {lab_pin.sym} 1060 690 0 0 {name=l121 lab=second}
C {lab_pin.sym} 1020 720 0 0 {name=l122 lab=ckb}
C {lab_pin.sym} 1060 750 0 0 {name=l123 lab=second_in_n}
C {lab_pin.sym} 1060 720 0 0 {name=l124 lab=VSS}
T {clock switch, same width as the stack} 1080 710 0 0 0.2 0.2 {}
C {nfet.sym} 1460 720 0 0 {name=N32 l=20n nfin=2}
C {lab_pin.sym} 1480 690 0 0 {name=l125 lab=second_in_n}
C {lab_pin.sym} 1440 720 0 0 {name=l126 lab=first_q}
C {lab_pin.sym} 1480 750 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1480 720 0 0 {name=l128 lab=VSS}
T {input stage, 2 fins as in div2} 1500 710 0 0 0.2 0.2 {}
C {pfet.sym} 1880 720 0 0 {name=N33 l=20n nfin=4}
C {lab_pin.sym} 1900 690 0 0 {name=l129 lab=second_nor}
C {lab_pin.sym} 1860 720 0 0 {name=l130 lab=RST}
C {lab_pin.sym} 1900 750 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 1900 720 0 0 {name=l132 lab=VDD}
T {series pull-up, doubled to match the pull-down} 1920 710 0 0 0.2 0.2 {}
C {pfet.sym} 2300 720 0 0 {name=N34 l=20n nfin=4}
C {lab_pin.sym} 2320 690 0 0 {name=l133 lab=second_b}
C {lab_pin.sym} 2280 720 0 0 {name=l134 lab=second}
C {lab_pin.sym} 2320 750 0 0 {name=l135 lab=second_nor}
C {lab_pin.sym} 2320 720 0 0 {name=l136 lab=VDD}
T {series pull-up, doubled to match the pull-down} 2340 710 0 0 0.2 0.2 {}
C {nfet.sym} 2720 720 0 0 {name=N35 l=20n nfin=2}
C {lab_pin.sym} 2740 690 0 0 {name=l137 lab=second_b}
C {lab_pin.sym} 2700 720 0 0 {name=l138 lab=second}
C {lab_pin.sym} 2740 750 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 2740 720 0 0 {name=l140 lab=VSS}
T {pull-down of the master NOR} 2760 710 0 0 0.2 0.2 {}
C {nfet.sym} 3140 720 0 0 {name=N36 l=20n nfin=2}
C {lab_pin.sym} 3160 690 0 0 {name=l141 lab=second_b}
C {lab_pin.sym} 3120 720 0 0 {name=l142 lab=RST}
C {lab_pin.sym} 3160 750 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 3160 720 0 0 {name=l144 lab=VSS}
T {reset pull-down, same as the data side} 3180 710 0 0 0.2 0.2 {}
C {pfet.sym} 3560 720 0 0 {name=N37 l=20n nfin=1}
C {lab_pin.sym} 3580 690 0 0 {name=l145 lab=second_hold_p}
C {lab_pin.sym} 3540 720 0 0 {name=l146 lab=second_b}
C {lab_pin.sym} 3580 750 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 3580 720 0 0 {name=l148 lab=VDD}
T {keeper, one fin is enough} 3600 710 0 0 0.2 0.2 {}
C {pfet.sym} 3980 720 0 0 {name=N38 l=20n nfin=1}
C {lab_pin.sym} 4000 690 0 0 {name=l149 lab=second}
C {lab_pin.sym} 3960 720 0 0 {name=l150 lab=ckb}
C {lab_pin.sym} 4000 750 0 0 {name=l151 lab=second_hold_p}
C {lab_pin.sym} 4000 720 0 0 {name=l152 lab=VDD}
T {clock switch, same width as the stack} 4020 710 0 0 0.2 0.2 {}
C {nfet.sym} 4400 720 0 0 {name=N39 l=20n nfin=1}
C {lab_pin.sym} 4420 690 0 0 {name=l153 lab=second}
C {lab_pin.sym} 4380 720 0 0 {name=l154 lab=cki}
C {lab_pin.sym} 4420 750 0 0 {name=l155 lab=second_hold_n}
C {lab_pin.sym} 4420 720 0 0 {name=l156 lab=VSS}
T {clock switch, same width as the stack} 4440 710 0 0 0.2 0.2 {}
C {nfet.sym} 4820 720 0 0 {name=N40 l=20n nfin=1}
C {lab_pin.sym} 4840 690 0 0 {name=l157 lab=second_hold_n}
C {lab_pin.sym} 4800 720 0 0 {name=l158 lab=second_b}
C {lab_pin.sym} 4840 750 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 4840 720 0 0 {name=l160 lab=VSS}
T {keeper, one fin is enough} 4860 710 0 0 0.2 0.2 {}
C {pfet.sym} 5240 720 0 0 {name=N41 l=20n nfin=2}
C {lab_pin.sym} 5260 690 0 0 {name=l161 lab=second_slave_in_p}
C {lab_pin.sym} 5220 720 0 0 {name=l162 lab=second_b}
C {lab_pin.sym} 5260 750 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 5260 720 0 0 {name=l164 lab=VDD}
T {transfer stage, as in div2} 5280 710 0 0 0.2 0.2 {}
C {pfet.sym} 5660 720 0 0 {name=N42 l=20n nfin=2}
C {lab_pin.sym} 5680 690 0 0 {name=l165 lab=second_slave}
C {lab_pin.sym} 5640 720 0 0 {name=l166 lab=ckb}
C {lab_pin.sym} 5680 750 0 0 {name=l167 lab=second_slave_in_p}
C {lab_pin.sym} 5680 720 0 0 {name=l168 lab=VDD}
T {clock switch, same width as the stack} 5700 710 0 0 0.2 0.2 {}
C {nfet.sym} 6080 720 0 0 {name=N43 l=20n nfin=2}
C {lab_pin.sym} 6100 690 0 0 {name=l169 lab=second_slave}
C {lab_pin.sym} 6060 720 0 0 {name=l170 lab=cki}
C {lab_pin.sym} 6100 750 0 0 {name=l171 lab=second_slave_in_n}
C {lab_pin.sym} 6100 720 0 0 {name=l172 lab=VSS}
T {clock switch, same width as the stack} 6120 710 0 0 0.2 0.2 {}
C {nfet.sym} 6500 720 0 0 {name=N44 l=20n nfin=2}
C {lab_pin.sym} 6520 690 0 0 {name=l173 lab=second_slave_in_n}
C {lab_pin.sym} 6480 720 0 0 {name=l174 lab=second_b}
C {lab_pin.sym} 6520 750 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 6520 720 0 0 {name=l176 lab=VSS}
T {transfer stage, as in div2} 6540 710 0 0 0.2 0.2 {}
C {pfet.sym} 6920 720 0 0 {name=N45 l=20n nfin=4}
C {lab_pin.sym} 6940 690 0 0 {name=l177 lab=second_q_nor}
C {lab_pin.sym} 6900 720 0 0 {name=l178 lab=RST}
C {lab_pin.sym} 6940 750 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 6940 720 0 0 {name=l180 lab=VDD}
T {series pull-up, doubled to match the pull-down} 6960 710 0 0 0.2 0.2 {}
C {pfet.sym} 7340 720 0 0 {name=N46 l=20n nfin=4}
C {lab_pin.sym} 7360 690 0 0 {name=l181 lab=second_q}
C {lab_pin.sym} 7320 720 0 0 {name=l182 lab=second_slave}
C {lab_pin.sym} 7360 750 0 0 {name=l183 lab=second_q_nor}
C {lab_pin.sym} 7360 720 0 0 {name=l184 lab=VDD}
T {series pull-up, doubled to match the pull-down} 7380 710 0 0 0.2 0.2 {}
C {nfet.sym} 7760 720 0 0 {name=N47 l=20n nfin=2}
C {lab_pin.sym} 7780 690 0 0 {name=l185 lab=second_q}
C {lab_pin.sym} 7740 720 0 0 {name=l186 lab=second_slave}
C {lab_pin.sym} 7780 750 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 7780 720 0 0 {name=l188 lab=VSS}
T {pull-down of the output NOR} 7800 710 0 0 0.2 0.2 {}
C {nfet.sym} 8180 720 0 0 {name=N48 l=20n nfin=2}
C {lab_pin.sym} 8200 690 0 0 {name=l189 lab=second_q}
C {lab_pin.sym} 8160 720 0 0 {name=l190 lab=RST}
C {lab_pin.sym} 8200 750 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 8200 720 0 0 {name=l192 lab=VSS}
T {reset pull-down, same as the data side} 8220 710 0 0 0.2 0.2 {}
C {pfet.sym} 8600 720 0 0 {name=N49 l=20n nfin=1}
C {lab_pin.sym} 8620 690 0 0 {name=l193 lab=second_slave_hold_p}
C {lab_pin.sym} 8580 720 0 0 {name=l194 lab=second_q}
C {lab_pin.sym} 8620 750 0 0 {name=l195 lab=VDD}
C {lab_pin.sym} 8620 720 0 0 {name=l196 lab=VDD}
T {keeper, one fin is enough} 8640 710 0 0 0.2 0.2 {}
C {pfet.sym} 9020 720 0 0 {name=N50 l=20n nfin=1}
C {lab_pin.sym} 9040 690 0 0 {name=l197 lab=second_slave}
C {lab_pin.sym} 9000 720 0 0 {name=l198 lab=cki}
C {lab_pin.sym} 9040 750 0 0 {name=l199 lab=second_slave_hold_p}
C {lab_pin.sym} 9040 720 0 0 {name=l200 lab=VDD}
T {clock switch, same width as the stack} 9060 710 0 0 0.2 0.2 {}
C {nfet.sym} 9440 720 0 0 {name=N51 l=20n nfin=1}
C {lab_pin.sym} 9460 690 0 0 {name=l201 lab=second_slave}
C {lab_pin.sym} 9420 720 0 0 {name=l202 lab=ckb}
C {lab_pin.sym} 9460 750 0 0 {name=l203 lab=second_slave_hold_n}
C {lab_pin.sym} 9460 720 0 0 {name=l204 lab=VSS}
T {clock switch, same width as the stack} 9480 710 0 0 0.2 0.2 {}
C {nfet.sym} 9860 720 0 0 {name=N52 l=20n nfin=1}
C {lab_pin.sym} 9880 690 0 0 {name=l205 lab=second_slave_hold_n}
C {lab_pin.sym} 9840 720 0 0 {name=l206 lab=second_q}
C {lab_pin.sym} 9880 750 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 9880 720 0 0 {name=l208 lab=VSS}
T {keeper, one fin is enough} 9900 710 0 0 0.2 0.2 {}

T {output} 160 960 0 0 0.3 0.3 {}
C {pfet.sym} 200 1080 0 0 {name=N53 l=20n nfin=3}
C {lab_pin.sym} 220 1050 0 0 {name=l209 lab=RSTS}
C {lab_pin.sym} 180 1080 0 0 {name=l210 lab=second_q}
C {lab_pin.sym} 220 1110 0 0 {name=l211 lab=VDD}
C {lab_pin.sym} 220 1080 0 0 {name=l212 lab=VDD}
T {matched pull-up} 240 1070 0 0 0.2 0.2 {}
C {nfet.sym} 620 1080 0 0 {name=N54 l=20n nfin=3}
C {lab_pin.sym} 640 1050 0 0 {name=l213 lab=RSTS}
C {lab_pin.sym} 600 1080 0 0 {name=l214 lab=second_q}
C {lab_pin.sym} 640 1110 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 640 1080 0 0 {name=l216 lab=VSS}
T {drives the reset inputs of three dividers} 660 1070 0 0 0.2 0.2 {}

T {wire loads} 160 1320 0 0 0.3 0.3 {}
C {capa.sym} 200 1540 0 0 {name=C100 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 200 1510 0 0 {name=l217 lab=ckb}
C {lab_pin.sym} 200 1570 0 0 {name=l218 lab=VSS}
C {capa.sym} 350 1540 0 0 {name=C101 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 350 1510 0 0 {name=l219 lab=cki}
C {lab_pin.sym} 350 1570 0 0 {name=l220 lab=VSS}
C {capa.sym} 500 1540 0 0 {name=C102 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 500 1510 0 0 {name=l221 lab=first_in_p}
C {lab_pin.sym} 500 1570 0 0 {name=l222 lab=VSS}
C {capa.sym} 650 1540 0 0 {name=C103 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 650 1510 0 0 {name=l223 lab=first_in_n}
C {lab_pin.sym} 650 1570 0 0 {name=l224 lab=VSS}
C {capa.sym} 800 1540 0 0 {name=C104 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 800 1510 0 0 {name=l225 lab=first}
C {lab_pin.sym} 800 1570 0 0 {name=l226 lab=VSS}
C {capa.sym} 950 1540 0 0 {name=C105 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 950 1510 0 0 {name=l227 lab=first_nor}
C {lab_pin.sym} 950 1570 0 0 {name=l228 lab=VSS}
C {capa.sym} 1100 1540 0 0 {name=C106 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1100 1510 0 0 {name=l229 lab=first_b}
C {lab_pin.sym} 1100 1570 0 0 {name=l230 lab=VSS}
C {capa.sym} 1250 1540 0 0 {name=C107 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1250 1510 0 0 {name=l231 lab=first_hold_p}
C {lab_pin.sym} 1250 1570 0 0 {name=l232 lab=VSS}
C {capa.sym} 1400 1540 0 0 {name=C108 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1400 1510 0 0 {name=l233 lab=first_hold_n}
C {lab_pin.sym} 1400 1570 0 0 {name=l234 lab=VSS}
C {capa.sym} 1550 1540 0 0 {name=C109 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1550 1510 0 0 {name=l235 lab=first_slave_in_p}
C {lab_pin.sym} 1550 1570 0 0 {name=l236 lab=VSS}
C {capa.sym} 200 1700 0 0 {name=C110 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 200 1670 0 0 {name=l237 lab=first_slave_in_n}
C {lab_pin.sym} 200 1730 0 0 {name=l238 lab=VSS}
C {capa.sym} 350 1700 0 0 {name=C111 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 350 1670 0 0 {name=l239 lab=first_slave}
C {lab_pin.sym} 350 1730 0 0 {name=l240 lab=VSS}
C {capa.sym} 500 1700 0 0 {name=C112 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 500 1670 0 0 {name=l241 lab=first_q_nor}
C {lab_pin.sym} 500 1730 0 0 {name=l242 lab=VSS}
C {capa.sym} 650 1700 0 0 {name=C113 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 650 1670 0 0 {name=l243 lab=first_q}
C {lab_pin.sym} 650 1730 0 0 {name=l244 lab=VSS}
C {capa.sym} 800 1700 0 0 {name=C114 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 800 1670 0 0 {name=l245 lab=first_slave_hold_p}
C {lab_pin.sym} 800 1730 0 0 {name=l246 lab=VSS}
C {capa.sym} 950 1700 0 0 {name=C115 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 950 1670 0 0 {name=l247 lab=first_slave_hold_n}
C {lab_pin.sym} 950 1730 0 0 {name=l248 lab=VSS}
C {capa.sym} 1100 1700 0 0 {name=C116 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1100 1670 0 0 {name=l249 lab=second_in_p}
C {lab_pin.sym} 1100 1730 0 0 {name=l250 lab=VSS}
C {capa.sym} 1250 1700 0 0 {name=C117 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1250 1670 0 0 {name=l251 lab=second_in_n}
C {lab_pin.sym} 1250 1730 0 0 {name=l252 lab=VSS}
C {capa.sym} 1400 1700 0 0 {name=C118 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1400 1670 0 0 {name=l253 lab=second}
C {lab_pin.sym} 1400 1730 0 0 {name=l254 lab=VSS}
C {capa.sym} 1550 1700 0 0 {name=C119 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1550 1670 0 0 {name=l255 lab=second_nor}
C {lab_pin.sym} 1550 1730 0 0 {name=l256 lab=VSS}
C {capa.sym} 200 1860 0 0 {name=C120 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 200 1830 0 0 {name=l257 lab=second_b}
C {lab_pin.sym} 200 1890 0 0 {name=l258 lab=VSS}
C {capa.sym} 350 1860 0 0 {name=C121 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 350 1830 0 0 {name=l259 lab=second_hold_p}
C {lab_pin.sym} 350 1890 0 0 {name=l260 lab=VSS}
C {capa.sym} 500 1860 0 0 {name=C122 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 500 1830 0 0 {name=l261 lab=second_hold_n}
C {lab_pin.sym} 500 1890 0 0 {name=l262 lab=VSS}
C {capa.sym} 650 1860 0 0 {name=C123 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 650 1830 0 0 {name=l263 lab=second_slave_in_p}
C {lab_pin.sym} 650 1890 0 0 {name=l264 lab=VSS}
C {capa.sym} 800 1860 0 0 {name=C124 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 800 1830 0 0 {name=l265 lab=second_slave_in_n}
C {lab_pin.sym} 800 1890 0 0 {name=l266 lab=VSS}
C {capa.sym} 950 1860 0 0 {name=C125 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 950 1830 0 0 {name=l267 lab=second_slave}
C {lab_pin.sym} 950 1890 0 0 {name=l268 lab=VSS}
C {capa.sym} 1100 1860 0 0 {name=C126 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1100 1830 0 0 {name=l269 lab=second_q_nor}
C {lab_pin.sym} 1100 1890 0 0 {name=l270 lab=VSS}
C {capa.sym} 1250 1860 0 0 {name=C127 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1250 1830 0 0 {name=l271 lab=second_q}
C {lab_pin.sym} 1250 1890 0 0 {name=l272 lab=VSS}
C {capa.sym} 1400 1860 0 0 {name=C128 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1400 1830 0 0 {name=l273 lab=second_slave_hold_p}
C {lab_pin.sym} 1400 1890 0 0 {name=l274 lab=VSS}
C {capa.sym} 1550 1860 0 0 {name=C129 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1550 1830 0 0 {name=l275 lab=second_slave_hold_n}
C {lab_pin.sym} 1550 1890 0 0 {name=l276 lab=VSS}
C {capa.sym} 200 2020 0 0 {name=C130 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 200 1990 0 0 {name=l277 lab=RSTS}
C {lab_pin.sym} 200 2050 0 0 {name=l278 lab=VSS}
