v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2.sch  divide by two with asynchronous reset} 0 -1100 0 0 0.4 0.4 {}
C {ipin.sym} 60 -640 0 0 {name=p1 lab=CK}
C {ipin.sym} 60 -440 0 0 {name=p2 lab=RST}
C {opin.sym} 5340 -140 0 0 {name=p3 lab=Q}
C {opin.sym} 5340 160 0 0 {name=p4 lab=QB}
C {iopin.sym} 60 -1000 0 1 {name=p5 lab=VDD}
C {iopin.sym} 60 -960 0 1 {name=p6 lab=VSS}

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
N 180 160 230 160 {lab=loop}
N 230 0 280 0 {lab=loop}
N 230 0 230 160 {lab=loop}
N 230 160 230 320 {lab=loop}
N 230 320 280 320 {lab=loop}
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
C {pfet.sym} 780 0 2 1 {name=N9 l=20n nfin=4}
C {pfet.sym} 780 100 2 1 {name=N10 l=20n nfin=4}
C {nfet.sym} 780 220 0 0 {name=N11 l=20n nfin=2}
C {nfet.sym} 1120 220 0 0 {name=N12 l=20n nfin=2}
T {series pull-up, doubled to match the pull-down} 890 -8 0 0 0.2 0.2 {}
T {series pull-up, doubled to match the pull-down} 890 92 0 0 0.2 0.2 {}
T {pull-down of the master NOR} 890 212 0 0 0.2 0.2 {}
T {reset pull-down, same as the data side} 1230 212 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 0 0 0 {name=l22 lab=RST}
C {lab_pin.sym} 1100 220 0 0 {name=l23 lab=RST}
N 800 -60 800 -30 {lab=VDD}
N 800 30 800 50 {lab=master_nor}
N 800 50 800 70 {lab=master_nor}
N 800 130 800 160 {lab=master_b}
N 800 160 800 190 {lab=master_b}
N 800 250 800 280 {lab=VSS}
N 1140 160 1140 190 {lab=master_b}
N 1140 250 1140 280 {lab=VSS}
N 800 0 820 0 {lab=VDD}
N 800 100 820 100 {lab=VDD}
N 800 220 820 220 {lab=VSS}
N 1140 220 1160 220 {lab=VSS}
C {lab_pin.sym} 800 -60 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 800 50 2 0 {name=l25 lab=master_nor}
C {lab_pin.sym} 800 280 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1140 280 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 820 0 2 0 {name=l28 lab=VDD}
C {lab_pin.sym} 820 100 2 0 {name=l29 lab=VDD}
C {lab_pin.sym} 820 220 2 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1160 220 2 0 {name=l31 lab=VSS}

N 800 160 1140 160 {lab=master_b}
N 1140 160 1300 160 {lab=master_b}
N 1300 160 1480 160 {lab=master_b}
N 1480 160 1510 160 {lab=master_b}
C {lab_wire.sym} 1300 160 0 0 {name=l32 lab=master_b}
N 1510 0 1560 0 {lab=master_b}
N 1510 0 1510 160 {lab=master_b}
N 1510 160 1510 320 {lab=master_b}
N 1510 320 1560 320 {lab=master_b}
C {pfet.sym} 1580 0 2 1 {name=N13 l=20n nfin=1}
C {pfet.sym} 1580 100 2 1 {name=N14 l=20n nfin=1}
C {nfet.sym} 1580 220 0 0 {name=N15 l=20n nfin=1}
C {nfet.sym} 1580 320 0 0 {name=N16 l=20n nfin=1}
T {keeper, one fin is enough} 1690 -8 0 0 0.2 0.2 {}
T {clock switch, same width as the stack} 1690 92 0 0 0.2 0.2 {}
T {clock switch, same width as the stack} 1690 212 0 0 0.2 0.2 {}
T {keeper, one fin is enough} 1690 312 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 100 0 0 {name=l33 lab=ckb}
C {lab_pin.sym} 1560 220 0 0 {name=l34 lab=cki}
N 1600 -60 1600 -30 {lab=VDD}
N 1600 30 1600 50 {lab=master_hold_p}
N 1600 50 1600 70 {lab=master_hold_p}
N 1600 130 1600 160 {lab=master}
N 1600 160 1600 190 {lab=master}
N 1600 250 1600 270 {lab=master_hold_n}
N 1600 270 1600 290 {lab=master_hold_n}
N 1600 350 1600 380 {lab=VSS}
N 1600 0 1620 0 {lab=VDD}
N 1600 100 1620 100 {lab=VDD}
N 1600 220 1620 220 {lab=VSS}
N 1600 320 1620 320 {lab=VSS}
C {lab_pin.sym} 1600 -60 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1600 50 2 0 {name=l36 lab=master_hold_p}
C {lab_pin.sym} 1600 270 2 0 {name=l37 lab=master_hold_n}
C {lab_pin.sym} 1600 380 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1620 0 2 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1620 100 2 0 {name=l40 lab=VDD}
C {lab_pin.sym} 1620 220 2 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1620 320 2 0 {name=l42 lab=VSS}

N 1600 160 1920 160 {lab=master}
N 1920 -140 1920 160 {lab=master}
N 660 -140 1920 -140 {lab=master}
N 660 -140 660 160 {lab=master}

N 1480 160 1480 460 {lab=master_b}
N 1480 460 1950 460 {lab=master_b}
N 1950 160 1950 460 {lab=master_b}
N 1950 160 1990 160 {lab=master_b}

T {slave} 2000 -300 0 0 0.3 0.3 {}
N 1990 0 2040 0 {lab=master_b}
N 1990 0 1990 160 {lab=master_b}
N 1990 160 1990 320 {lab=master_b}
N 1990 320 2040 320 {lab=master_b}
C {pfet.sym} 2060 0 2 1 {name=N17 l=20n nfin=2}
C {pfet.sym} 2060 100 2 1 {name=N18 l=20n nfin=2}
C {nfet.sym} 2060 220 0 0 {name=N19 l=20n nfin=2}
C {nfet.sym} 2060 320 0 0 {name=N20 l=20n nfin=2}
T {transfer stage, 2 fins for 7 GHz} 2170 -8 0 0 0.2 0.2 {}
T {clock switch, same width as the stack} 2170 92 0 0 0.2 0.2 {}
T {clock switch, same width as the stack} 2170 212 0 0 0.2 0.2 {}
T {transfer stage, 2 fins for 7 GHz} 2170 312 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 100 0 0 {name=l43 lab=ckb}
C {lab_pin.sym} 2040 220 0 0 {name=l44 lab=cki}
N 2080 -60 2080 -30 {lab=VDD}
N 2080 30 2080 50 {lab=slave_in_p}
N 2080 50 2080 70 {lab=slave_in_p}
N 2080 130 2080 160 {lab=slave}
N 2080 160 2080 190 {lab=slave}
N 2080 250 2080 270 {lab=slave_in_n}
N 2080 270 2080 290 {lab=slave_in_n}
N 2080 350 2080 380 {lab=VSS}
N 2080 0 2100 0 {lab=VDD}
N 2080 100 2100 100 {lab=VDD}
N 2080 220 2100 220 {lab=VSS}
N 2080 320 2100 320 {lab=VSS}
C {lab_pin.sym} 2080 -60 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 2080 50 2 0 {name=l46 lab=slave_in_p}
C {lab_pin.sym} 2080 270 2 0 {name=l47 lab=slave_in_n}
C {lab_pin.sym} 2080 380 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 2100 0 2 0 {name=l49 lab=VDD}
C {lab_pin.sym} 2100 100 2 0 {name=l50 lab=VDD}
C {lab_pin.sym} 2100 220 2 0 {name=l51 lab=VSS}
C {lab_pin.sym} 2100 320 2 0 {name=l52 lab=VSS}

N 2080 160 2260 160 {lab=slave}
N 2260 160 2420 160 {lab=slave}
N 2420 160 2470 160 {lab=slave}
C {lab_wire.sym} 2260 160 0 0 {name=l53 lab=slave}
N 2470 100 2520 100 {lab=slave}
N 2470 100 2470 160 {lab=slave}
N 2470 160 2470 220 {lab=slave}
N 2470 220 2520 220 {lab=slave}
C {pfet.sym} 2540 0 2 1 {name=N21 l=20n nfin=4}
C {pfet.sym} 2540 100 2 1 {name=N22 l=20n nfin=4}
C {nfet.sym} 2540 220 0 0 {name=N23 l=20n nfin=2}
C {nfet.sym} 2880 220 0 0 {name=N24 l=20n nfin=2}
T {series pull-up, doubled to match the pull-down} 2650 -8 0 0 0.2 0.2 {}
T {series pull-up, doubled to match the pull-down} 2650 92 0 0 0.2 0.2 {}
T {pull-down of the slave NOR} 2650 212 0 0 0.2 0.2 {}
T {reset pull-down, same as the data side} 2990 212 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 0 0 0 {name=l54 lab=RST}
C {lab_pin.sym} 2860 220 0 0 {name=l55 lab=RST}
N 2560 -60 2560 -30 {lab=VDD}
N 2560 30 2560 50 {lab=slave_nor}
N 2560 50 2560 70 {lab=slave_nor}
N 2560 130 2560 160 {lab=state}
N 2560 160 2560 190 {lab=state}
N 2560 250 2560 280 {lab=VSS}
N 2900 160 2900 190 {lab=state}
N 2900 250 2900 280 {lab=VSS}
N 2560 0 2580 0 {lab=VDD}
N 2560 100 2580 100 {lab=VDD}
N 2560 220 2580 220 {lab=VSS}
N 2900 220 2920 220 {lab=VSS}
C {lab_pin.sym} 2560 -60 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 2560 50 2 0 {name=l57 lab=slave_nor}
C {lab_pin.sym} 2560 280 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 2900 280 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 2580 0 2 0 {name=l60 lab=VDD}
C {lab_pin.sym} 2580 100 2 0 {name=l61 lab=VDD}
C {lab_pin.sym} 2580 220 2 0 {name=l62 lab=VSS}
C {lab_pin.sym} 2920 220 2 0 {name=l63 lab=VSS}

N 2560 160 2900 160 {lab=state}
N 2900 160 3060 160 {lab=state}
N 3060 160 3240 160 {lab=state}
N 3240 160 3270 160 {lab=state}
C {lab_wire.sym} 3060 160 0 0 {name=l64 lab=state}
N 3270 0 3320 0 {lab=state}
N 3270 0 3270 160 {lab=state}
N 3270 160 3270 320 {lab=state}
N 3270 320 3320 320 {lab=state}
C {pfet.sym} 3340 0 2 1 {name=N25 l=20n nfin=1}
C {pfet.sym} 3340 100 2 1 {name=N26 l=20n nfin=1}
C {nfet.sym} 3340 220 0 0 {name=N27 l=20n nfin=1}
C {nfet.sym} 3340 320 0 0 {name=N28 l=20n nfin=1}
T {keeper, one fin is enough} 3450 -8 0 0 0.2 0.2 {}
T {clock switch, same width as the stack} 3450 92 0 0 0.2 0.2 {}
T {clock switch, same width as the stack} 3450 212 0 0 0.2 0.2 {}
T {keeper, one fin is enough} 3450 312 0 0 0.2 0.2 {}
C {lab_pin.sym} 3320 100 0 0 {name=l65 lab=cki}
C {lab_pin.sym} 3320 220 0 0 {name=l66 lab=ckb}
N 3360 -60 3360 -30 {lab=VDD}
N 3360 30 3360 50 {lab=slave_hold_p}
N 3360 50 3360 70 {lab=slave_hold_p}
N 3360 130 3360 160 {lab=slave}
N 3360 160 3360 190 {lab=slave}
N 3360 250 3360 270 {lab=slave_hold_n}
N 3360 270 3360 290 {lab=slave_hold_n}
N 3360 350 3360 380 {lab=VSS}
N 3360 0 3380 0 {lab=VDD}
N 3360 100 3380 100 {lab=VDD}
N 3360 220 3380 220 {lab=VSS}
N 3360 320 3380 320 {lab=VSS}
C {lab_pin.sym} 3360 -60 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 3360 50 2 0 {name=l68 lab=slave_hold_p}
C {lab_pin.sym} 3360 270 2 0 {name=l69 lab=slave_hold_n}
C {lab_pin.sym} 3360 380 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 3380 0 2 0 {name=l71 lab=VDD}
C {lab_pin.sym} 3380 100 2 0 {name=l72 lab=VDD}
C {lab_pin.sym} 3380 220 2 0 {name=l73 lab=VSS}
C {lab_pin.sym} 3380 320 2 0 {name=l74 lab=VSS}

N 3360 160 3680 160 {lab=slave}
N 3680 -140 3680 160 {lab=slave}
N 2420 -140 3680 -140 {lab=slave}
N 2420 -140 2420 160 {lab=slave}

N 3240 160 3240 460 {lab=state}
N 3240 460 3710 460 {lab=state}
N 3710 460 4760 460 {lab=state}
N 3710 160 3710 460 {lab=state}
N 3710 160 3750 160 {lab=state}

T {feedback} 3760 -300 0 0 0.3 0.3 {}
N 3750 100 3800 100 {lab=state}
N 3750 100 3750 160 {lab=state}
N 3750 160 3750 220 {lab=state}
N 3750 220 3800 220 {lab=state}
C {pfet.sym} 3820 100 2 1 {name=N29 l=20n nfin=2}
C {nfet.sym} 3820 220 0 0 {name=N30 l=20n nfin=2}
T {matched pull-up} 3930 92 0 0 0.2 0.2 {}
T {light loop, the outputs have their own drivers} 3930 212 0 0 0.2 0.2 {}
N 3840 40 3840 70 {lab=VDD}
N 3840 100 3860 100 {lab=VDD}
N 3840 220 3860 220 {lab=VSS}
N 3840 250 3840 280 {lab=VSS}
C {lab_pin.sym} 3840 40 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 3860 100 2 0 {name=l76 lab=VDD}
C {lab_pin.sym} 3860 220 2 0 {name=l77 lab=VSS}
C {lab_pin.sym} 3840 280 0 0 {name=l78 lab=VSS}

N 3840 130 3840 160 {lab=loop}
N 3840 160 3840 190 {lab=loop}
N 3840 160 4000 160 {lab=loop}
N 4000 160 4200 160 {lab=loop}
N 4200 160 4230 160 {lab=loop}
C {lab_wire.sym} 4000 160 0 0 {name=l79 lab=loop}
N 4200 -220 4200 160 {lab=loop}
N 180 -220 4200 -220 {lab=loop}
N 180 -220 180 160 {lab=loop}

T {output drivers} 4240 -300 0 0 0.3 0.3 {}
N 4230 100 4280 100 {lab=loop}
N 4230 100 4230 160 {lab=loop}
N 4230 160 4230 220 {lab=loop}
N 4230 220 4280 220 {lab=loop}
C {pfet.sym} 4300 100 2 1 {name=N31 l=20n nfin=8}
C {nfet.sym} 4300 220 0 0 {name=N32 l=20n nfin=8}
T {matched pull-up} 4410 92 0 0 0.2 0.2 {}
T {drives up to nine flop clock pins and the clock wire} 4410 212 0 0 0.2 0.2 {}
N 4320 40 4320 70 {lab=VDD}
N 4320 100 4340 100 {lab=VDD}
N 4320 220 4340 220 {lab=VSS}
N 4320 250 4320 280 {lab=VSS}
C {lab_pin.sym} 4320 40 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} 4340 100 2 0 {name=l81 lab=VDD}
C {lab_pin.sym} 4340 220 2 0 {name=l82 lab=VSS}
C {lab_pin.sym} 4320 280 0 0 {name=l83 lab=VSS}
N 4320 130 4320 160 {lab=Q}
N 4320 160 4320 190 {lab=Q}
N 4320 160 4700 160 {lab=Q}
N 4700 -140 4700 160 {lab=Q}
N 4700 -140 5340 -140 {lab=Q}

N 4760 160 4760 460 {lab=state}
N 4760 160 4790 160 {lab=state}
N 4790 100 4840 100 {lab=state}
N 4790 100 4790 160 {lab=state}
N 4790 160 4790 220 {lab=state}
N 4790 220 4840 220 {lab=state}
C {pfet.sym} 4860 100 2 1 {name=N33 l=20n nfin=8}
C {nfet.sym} 4860 220 0 0 {name=N34 l=20n nfin=8}
T {matched pull-up} 4970 92 0 0 0.2 0.2 {}
T {drives up to nine flop clock pins and the clock wire} 4970 212 0 0 0.2 0.2 {}
N 4880 40 4880 70 {lab=VDD}
N 4880 100 4900 100 {lab=VDD}
N 4880 220 4900 220 {lab=VSS}
N 4880 250 4880 280 {lab=VSS}
C {lab_pin.sym} 4880 40 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 4900 100 2 0 {name=l85 lab=VDD}
C {lab_pin.sym} 4900 220 2 0 {name=l86 lab=VSS}
C {lab_pin.sym} 4880 280 0 0 {name=l87 lab=VSS}
N 4880 130 4880 160 {lab=QB}
N 4880 160 4880 190 {lab=QB}
N 4880 160 5340 160 {lab=QB}

T {wire loads} 240 620 0 0 0.3 0.3 {}
C {capa.sym} 300 760 0 0 {name=C100 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 300 730 0 0 {name=l88 lab=ckb}
C {lab_pin.sym} 300 790 0 0 {name=l89 lab=VSS}
C {capa.sym} 600 760 0 0 {name=C101 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 600 730 0 0 {name=l90 lab=cki}
C {lab_pin.sym} 600 790 0 0 {name=l91 lab=VSS}
C {capa.sym} 900 760 0 0 {name=C102 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 900 730 0 0 {name=l92 lab=master_in_p}
C {lab_pin.sym} 900 790 0 0 {name=l93 lab=VSS}
C {capa.sym} 1200 760 0 0 {name=C103 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1200 730 0 0 {name=l94 lab=master_in_n}
C {lab_pin.sym} 1200 790 0 0 {name=l95 lab=VSS}
C {capa.sym} 1500 760 0 0 {name=C104 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1500 730 0 0 {name=l96 lab=master}
C {lab_pin.sym} 1500 790 0 0 {name=l97 lab=VSS}
C {capa.sym} 1800 760 0 0 {name=C105 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1800 730 0 0 {name=l98 lab=master_nor}
C {lab_pin.sym} 1800 790 0 0 {name=l99 lab=VSS}
C {capa.sym} 2100 760 0 0 {name=C106 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2100 730 0 0 {name=l100 lab=master_b}
C {lab_pin.sym} 2100 790 0 0 {name=l101 lab=VSS}
C {capa.sym} 300 960 0 0 {name=C107 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 300 930 0 0 {name=l102 lab=master_hold_p}
C {lab_pin.sym} 300 990 0 0 {name=l103 lab=VSS}
C {capa.sym} 600 960 0 0 {name=C108 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 600 930 0 0 {name=l104 lab=master_hold_n}
C {lab_pin.sym} 600 990 0 0 {name=l105 lab=VSS}
C {capa.sym} 900 960 0 0 {name=C109 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 900 930 0 0 {name=l106 lab=slave_in_p}
C {lab_pin.sym} 900 990 0 0 {name=l107 lab=VSS}
C {capa.sym} 1200 960 0 0 {name=C110 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1200 930 0 0 {name=l108 lab=slave_in_n}
C {lab_pin.sym} 1200 990 0 0 {name=l109 lab=VSS}
C {capa.sym} 1500 960 0 0 {name=C111 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1500 930 0 0 {name=l110 lab=slave}
C {lab_pin.sym} 1500 990 0 0 {name=l111 lab=VSS}
C {capa.sym} 1800 960 0 0 {name=C112 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1800 930 0 0 {name=l112 lab=slave_nor}
C {lab_pin.sym} 1800 990 0 0 {name=l113 lab=VSS}
C {capa.sym} 2100 960 0 0 {name=C113 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2100 930 0 0 {name=l114 lab=state}
C {lab_pin.sym} 2100 990 0 0 {name=l115 lab=VSS}
C {capa.sym} 300 1160 0 0 {name=C114 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 300 1130 0 0 {name=l116 lab=slave_hold_p}
C {lab_pin.sym} 300 1190 0 0 {name=l117 lab=VSS}
C {capa.sym} 600 1160 0 0 {name=C115 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 600 1130 0 0 {name=l118 lab=slave_hold_n}
C {lab_pin.sym} 600 1190 0 0 {name=l119 lab=VSS}
C {capa.sym} 900 1160 0 0 {name=C116 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 900 1130 0 0 {name=l120 lab=loop}
C {lab_pin.sym} 900 1190 0 0 {name=l121 lab=VSS}
C {capa.sym} 1200 1160 0 0 {name=C117 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1200 1130 0 0 {name=l122 lab=Q}
C {lab_pin.sym} 1200 1190 0 0 {name=l123 lab=VSS}
C {capa.sym} 1500 1160 0 0 {name=C118 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1500 1130 0 0 {name=l124 lab=QB}
C {lab_pin.sym} 1500 1190 0 0 {name=l125 lab=VSS}
