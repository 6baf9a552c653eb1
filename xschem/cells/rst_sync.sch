v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rst_sync.sch  reset release in step with the clock} -400 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 100 0 0 {name=p1 lab=RST}
C {ipin.sym} -400 700 0 0 {name=p2 lab=CK}
C {opin.sym} 6100 200 0 0 {name=p3 lab=RSTS}
C {iopin.sym} -400 0 0 1 {name=p4 lab=VDD}
C {iopin.sym} -400 880 0 1 {name=p5 lab=VSS}

T {local clock} -300 420 0 0 0.3 0.3 {}
N -400 700 -290 700 {lab=CK}
N -290 640 -290 700 {lab=CK}
N -290 700 -290 730 {lab=CK}
N -290 640 -220 640 {lab=CK}
N -290 730 -220 730 {lab=CK}
N -180 500 -180 610 {lab=VDD}
C {lab_pin.sym} -180 500 1 0 {name=l1 lab=VDD}
C {pfet.sym} -200 640 2 1 {name=N1 l=20n nfin=2}
C {lab_pin.sym} -180 640 2 0 {name=l2 lab=VDD}
T {matched to the n side for a centred edge} -110 630 0 0 0.2 0.2 {}
N -180 670 -180 700 {lab=ckb}
C {nfet.sym} -200 730 0 0 {name=N2 l=20n nfin=2}
C {lab_pin.sym} -180 730 2 0 {name=l3 lab=VSS}
T {drives both flops} -110 720 0 0 0.2 0.2 {}
N -180 760 -180 880 {lab=VSS}
C {lab_pin.sym} -180 880 3 0 {name=l4 lab=VSS}
N -180 700 110 700 {lab=ckb}
C {lab_wire.sym} 110 700 0 0 {name=l5 lab=ckb}
N 110 640 110 700 {lab=ckb}
N 110 700 110 730 {lab=ckb}
N 110 640 180 640 {lab=ckb}
N 110 730 180 730 {lab=ckb}
N 220 500 220 610 {lab=VDD}
C {lab_pin.sym} 220 500 1 0 {name=l6 lab=VDD}
C {pfet.sym} 200 640 2 1 {name=N3 l=20n nfin=2}
C {lab_pin.sym} 220 640 2 0 {name=l7 lab=VDD}
T {matched to the n side for a centred edge} 270 630 0 0 0.2 0.2 {}
N 220 670 220 700 {lab=cki}
C {nfet.sym} 200 730 0 0 {name=N4 l=20n nfin=2}
C {lab_pin.sym} 220 730 2 0 {name=l8 lab=VSS}
T {drives both flops} 270 720 0 0 0.2 0.2 {}
N 220 760 220 880 {lab=VSS}
C {lab_pin.sym} 220 880 3 0 {name=l9 lab=VSS}
N 220 700 300 700 {lab=cki}
C {lab_pin.sym} 300 700 2 0 {name=l10 lab=cki}

T {first flop} 400 -120 0 0 0.3 0.3 {}
N 520 0 520 30 {lab=VDD}
C {lab_pin.sym} 520 0 1 0 {name=l11 lab=VDD}
C {pfet.sym} 500 60 2 1 {name=N5 l=20n nfin=2}
C {lab_pin.sym} 480 60 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 520 60 2 0 {name=l13 lab=VDD}
T {input tied high, same stack as the second flop} 570 50 0 0 0.2 0.2 {}
N 520 90 520 100 {lab=first_in_p}
N 520 100 520 110 {lab=first_in_p}
C {lab_pin.sym} 520 100 2 0 {name=l14 lab=first_in_p}
C {pfet.sym} 500 140 2 1 {name=N6 l=20n nfin=2}
C {lab_pin.sym} 480 140 0 0 {name=l15 lab=cki}
C {lab_pin.sym} 520 140 2 0 {name=l16 lab=VDD}
T {clock switch, same width as the stack} 570 130 0 0 0.2 0.2 {}
N 520 170 520 200 {lab=first}
C {nfet.sym} 500 230 0 0 {name=N7 l=20n nfin=2}
C {lab_pin.sym} 480 230 0 0 {name=l17 lab=ckb}
C {lab_pin.sym} 520 230 2 0 {name=l18 lab=VSS}
T {clock switch, same width as the stack} 570 220 0 0 0.2 0.2 {}
N 520 260 520 270 {lab=first_in_n}
N 520 270 520 280 {lab=first_in_n}
C {lab_pin.sym} 520 270 2 0 {name=l19 lab=first_in_n}
C {nfet.sym} 500 310 0 0 {name=N8 l=20n nfin=2}
C {lab_pin.sym} 480 310 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 520 310 2 0 {name=l21 lab=VSS}
T {input tied high, same stack as the second flop} 570 300 0 0 0.2 0.2 {}
N 520 340 520 380 {lab=VSS}
C {lab_pin.sym} 520 380 3 0 {name=l22 lab=VSS}
N 520 200 850 200 {lab=first}
C {lab_wire.sym} 850 200 0 0 {name=l23 lab=first}
N 850 200 910 200 {lab=first}

N 910 140 910 200 {lab=first}
N 910 200 910 310 {lab=first}
N 910 140 980 140 {lab=first}
N 910 310 980 310 {lab=first}
N 1020 0 1020 30 {lab=VDD}
C {lab_pin.sym} 1020 0 1 0 {name=l24 lab=VDD}
C {pfet.sym} 1000 60 2 1 {name=N9 l=20n nfin=4}
C {lab_pin.sym} 980 60 0 0 {name=l25 lab=RST}
C {lab_pin.sym} 1020 60 2 0 {name=l26 lab=VDD}
T {series pull-up, doubled to match the pull-down} 1070 50 0 0 0.2 0.2 {}
N 1020 90 1020 100 {lab=first_nor}
N 1020 100 1020 110 {lab=first_nor}
C {lab_pin.sym} 1020 100 2 0 {name=l27 lab=first_nor}
C {pfet.sym} 1000 140 2 1 {name=N10 l=20n nfin=4}
C {lab_pin.sym} 1020 140 2 0 {name=l28 lab=VDD}
T {series pull-up, doubled to match the pull-down} 1070 130 0 0 0.2 0.2 {}
N 1020 170 1020 200 {lab=first_b}
N 1020 200 1020 280 {lab=first_b}
N 1020 280 1320 280 {lab=first_b}
C {nfet.sym} 1000 310 0 0 {name=N11 l=20n nfin=2}
C {lab_pin.sym} 1020 310 2 0 {name=l29 lab=VSS}
T {pull-down of the master NOR} 1070 300 0 0 0.2 0.2 {}
N 1020 340 1020 380 {lab=VSS}
C {lab_pin.sym} 1020 380 3 0 {name=l30 lab=VSS}
C {nfet.sym} 1300 310 0 0 {name=N12 l=20n nfin=2}
C {lab_pin.sym} 1280 310 0 0 {name=l31 lab=RST}
C {lab_pin.sym} 1320 310 2 0 {name=l32 lab=VSS}
T {reset pull-down, same as the data side} 1370 300 0 0 0.2 0.2 {}
N 1320 340 1320 380 {lab=VSS}
C {lab_pin.sym} 1320 380 3 0 {name=l33 lab=VSS}
N 1020 200 1630 200 {lab=first_b}
C {lab_wire.sym} 1630 200 0 0 {name=l34 lab=first_b}
N 1630 200 1690 200 {lab=first_b}

N 1180 500 1180 530 {lab=VDD}
C {lab_pin.sym} 1180 500 1 0 {name=l35 lab=VDD}
C {pfet.sym} 1200 560 2 0 {name=N13 l=20n nfin=1}
C {lab_pin.sym} 1180 560 0 0 {name=l36 lab=VDD}
T {keeper, one fin is enough} 1115 550 0 1 0.2 0.2 {}
N 1180 590 1180 600 {lab=first_hold_p}
N 1180 600 1180 610 {lab=first_hold_p}
C {lab_pin.sym} 1180 600 0 0 {name=l37 lab=first_hold_p}
C {pfet.sym} 1200 640 2 0 {name=N14 l=20n nfin=1}
C {lab_pin.sym} 1220 640 2 0 {name=l38 lab=ckb}
C {lab_pin.sym} 1180 640 0 0 {name=l39 lab=VDD}
T {clock switch, same width as the stack} 1115 630 0 1 0.2 0.2 {}
N 1180 670 1180 700 {lab=first}
C {nfet.sym} 1200 730 0 1 {name=N15 l=20n nfin=1}
C {lab_pin.sym} 1220 730 2 0 {name=l40 lab=cki}
C {lab_pin.sym} 1180 730 0 0 {name=l41 lab=VSS}
T {clock switch, same width as the stack} 1115 720 0 1 0.2 0.2 {}
N 1180 760 1180 770 {lab=first_hold_n}
N 1180 770 1180 780 {lab=first_hold_n}
C {lab_pin.sym} 1180 770 0 0 {name=l42 lab=first_hold_n}
C {nfet.sym} 1200 810 0 1 {name=N16 l=20n nfin=1}
C {lab_pin.sym} 1180 810 0 0 {name=l43 lab=VSS}
T {keeper, one fin is enough} 1115 800 0 1 0.2 0.2 {}
N 1180 840 1180 880 {lab=VSS}
C {lab_pin.sym} 1180 880 3 0 {name=l44 lab=VSS}
N 1220 560 1290 560 {lab=first_b}
N 1220 810 1290 810 {lab=first_b}
N 1290 560 1290 700 {lab=first_b}
N 1290 700 1290 810 {lab=first_b}
N 1630 200 1630 700 {lab=first_b}
N 1290 700 1630 700 {lab=first_b}
N 850 700 1180 700 {lab=first}
N 850 200 850 700 {lab=first}

N 1690 60 1690 200 {lab=first_b}
N 1690 200 1690 310 {lab=first_b}
N 1690 60 1760 60 {lab=first_b}
N 1690 310 1760 310 {lab=first_b}
N 1800 0 1800 30 {lab=VDD}
C {lab_pin.sym} 1800 0 1 0 {name=l45 lab=VDD}
C {pfet.sym} 1780 60 2 1 {name=N17 l=20n nfin=2}
C {lab_pin.sym} 1800 60 2 0 {name=l46 lab=VDD}
T {transfer stage, as in div2} 1850 50 0 0 0.2 0.2 {}
N 1800 90 1800 100 {lab=first_slave_in_p}
N 1800 100 1800 110 {lab=first_slave_in_p}
C {lab_pin.sym} 1800 100 2 0 {name=l47 lab=first_slave_in_p}
C {pfet.sym} 1780 140 2 1 {name=N18 l=20n nfin=2}
C {lab_pin.sym} 1760 140 0 0 {name=l48 lab=ckb}
C {lab_pin.sym} 1800 140 2 0 {name=l49 lab=VDD}
T {clock switch, same width as the stack} 1850 130 0 0 0.2 0.2 {}
N 1800 170 1800 200 {lab=first_slave}
C {nfet.sym} 1780 230 0 0 {name=N19 l=20n nfin=2}
C {lab_pin.sym} 1760 230 0 0 {name=l50 lab=cki}
C {lab_pin.sym} 1800 230 2 0 {name=l51 lab=VSS}
T {clock switch, same width as the stack} 1850 220 0 0 0.2 0.2 {}
N 1800 260 1800 270 {lab=first_slave_in_n}
N 1800 270 1800 280 {lab=first_slave_in_n}
C {lab_pin.sym} 1800 270 2 0 {name=l52 lab=first_slave_in_n}
C {nfet.sym} 1780 310 0 0 {name=N20 l=20n nfin=2}
C {lab_pin.sym} 1800 310 2 0 {name=l53 lab=VSS}
T {transfer stage, as in div2} 1850 300 0 0 0.2 0.2 {}
N 1800 340 1800 380 {lab=VSS}
C {lab_pin.sym} 1800 380 3 0 {name=l54 lab=VSS}
N 1800 200 2100 200 {lab=first_slave}
C {lab_wire.sym} 2100 200 0 0 {name=l55 lab=first_slave}
N 2100 200 2190 200 {lab=first_slave}

N 2190 140 2190 200 {lab=first_slave}
N 2190 200 2190 310 {lab=first_slave}
N 2190 140 2260 140 {lab=first_slave}
N 2190 310 2260 310 {lab=first_slave}
N 2300 0 2300 30 {lab=VDD}
C {lab_pin.sym} 2300 0 1 0 {name=l56 lab=VDD}
C {pfet.sym} 2280 60 2 1 {name=N21 l=20n nfin=4}
C {lab_pin.sym} 2260 60 0 0 {name=l57 lab=RST}
C {lab_pin.sym} 2300 60 2 0 {name=l58 lab=VDD}
T {series pull-up, doubled to match the pull-down} 2350 50 0 0 0.2 0.2 {}
N 2300 90 2300 100 {lab=first_q_nor}
N 2300 100 2300 110 {lab=first_q_nor}
C {lab_pin.sym} 2300 100 2 0 {name=l59 lab=first_q_nor}
C {pfet.sym} 2280 140 2 1 {name=N22 l=20n nfin=4}
C {lab_pin.sym} 2300 140 2 0 {name=l60 lab=VDD}
T {series pull-up, doubled to match the pull-down} 2350 130 0 0 0.2 0.2 {}
N 2300 170 2300 200 {lab=first_q}
N 2300 200 2300 280 {lab=first_q}
N 2300 280 2600 280 {lab=first_q}
C {nfet.sym} 2280 310 0 0 {name=N23 l=20n nfin=2}
C {lab_pin.sym} 2300 310 2 0 {name=l61 lab=VSS}
T {pull-down of the output NOR} 2350 300 0 0 0.2 0.2 {}
N 2300 340 2300 380 {lab=VSS}
C {lab_pin.sym} 2300 380 3 0 {name=l62 lab=VSS}
C {nfet.sym} 2580 310 0 0 {name=N24 l=20n nfin=2}
C {lab_pin.sym} 2560 310 0 0 {name=l63 lab=RST}
C {lab_pin.sym} 2600 310 2 0 {name=l64 lab=VSS}
T {reset pull-down, same as the data side} 2650 300 0 0 0.2 0.2 {}
N 2600 340 2600 380 {lab=VSS}
C {lab_pin.sym} 2600 380 3 0 {name=l65 lab=VSS}
N 2300 200 2900 200 {lab=first_q}
C {lab_wire.sym} 2900 200 0 0 {name=l66 lab=first_q}
N 2900 200 3010 200 {lab=first_q}

N 2460 500 2460 530 {lab=VDD}
C {lab_pin.sym} 2460 500 1 0 {name=l67 lab=VDD}
C {pfet.sym} 2480 560 2 0 {name=N25 l=20n nfin=1}
C {lab_pin.sym} 2460 560 0 0 {name=l68 lab=VDD}
T {keeper, one fin is enough} 2395 550 0 1 0.2 0.2 {}
N 2460 590 2460 600 {lab=first_slave_hold_p}
N 2460 600 2460 610 {lab=first_slave_hold_p}
C {lab_pin.sym} 2460 600 0 0 {name=l69 lab=first_slave_hold_p}
C {pfet.sym} 2480 640 2 0 {name=N26 l=20n nfin=1}
C {lab_pin.sym} 2500 640 2 0 {name=l70 lab=cki}
C {lab_pin.sym} 2460 640 0 0 {name=l71 lab=VDD}
T {clock switch, same width as the stack} 2395 630 0 1 0.2 0.2 {}
N 2460 670 2460 700 {lab=first_slave}
C {nfet.sym} 2480 730 0 1 {name=N27 l=20n nfin=1}
C {lab_pin.sym} 2500 730 2 0 {name=l72 lab=ckb}
C {lab_pin.sym} 2460 730 0 0 {name=l73 lab=VSS}
T {clock switch, same width as the stack} 2395 720 0 1 0.2 0.2 {}
N 2460 760 2460 770 {lab=first_slave_hold_n}
N 2460 770 2460 780 {lab=first_slave_hold_n}
C {lab_pin.sym} 2460 770 0 0 {name=l74 lab=first_slave_hold_n}
C {nfet.sym} 2480 810 0 1 {name=N28 l=20n nfin=1}
C {lab_pin.sym} 2460 810 0 0 {name=l75 lab=VSS}
T {keeper, one fin is enough} 2395 800 0 1 0.2 0.2 {}
N 2460 840 2460 880 {lab=VSS}
C {lab_pin.sym} 2460 880 3 0 {name=l76 lab=VSS}
N 2500 560 2570 560 {lab=first_q}
N 2500 810 2570 810 {lab=first_q}
N 2570 560 2570 700 {lab=first_q}
N 2570 700 2570 810 {lab=first_q}
N 2900 200 2900 700 {lab=first_q}
N 2570 700 2900 700 {lab=first_q}
N 2100 700 2460 700 {lab=first_slave}
N 2100 200 2100 700 {lab=first_slave}

T {second flop} 3000 -120 0 0 0.3 0.3 {}
N 3010 60 3010 200 {lab=first_q}
N 3010 200 3010 310 {lab=first_q}
N 3010 60 3080 60 {lab=first_q}
N 3010 310 3080 310 {lab=first_q}
N 3120 0 3120 30 {lab=VDD}
C {lab_pin.sym} 3120 0 1 0 {name=l77 lab=VDD}
C {pfet.sym} 3100 60 2 1 {name=N29 l=20n nfin=2}
C {lab_pin.sym} 3120 60 2 0 {name=l78 lab=VDD}
T {input stage, 2 fins as in div2} 3170 50 0 0 0.2 0.2 {}
N 3120 90 3120 100 {lab=second_in_p}
N 3120 100 3120 110 {lab=second_in_p}
C {lab_pin.sym} 3120 100 2 0 {name=l79 lab=second_in_p}
C {pfet.sym} 3100 140 2 1 {name=N30 l=20n nfin=2}
C {lab_pin.sym} 3080 140 0 0 {name=l80 lab=cki}
C {lab_pin.sym} 3120 140 2 0 {name=l81 lab=VDD}
T {clock switch, same width as the stack} 3170 130 0 0 0.2 0.2 {}
N 3120 170 3120 200 {lab=second}
C {nfet.sym} 3100 230 0 0 {name=N31 l=20n nfin=2}
C {lab_pin.sym} 3080 230 0 0 {name=l82 lab=ckb}
C {lab_pin.sym} 3120 230 2 0 {name=l83 lab=VSS}
T {clock switch, same width as the stack} 3170 220 0 0 0.2 0.2 {}
N 3120 260 3120 270 {lab=second_in_n}
N 3120 270 3120 280 {lab=second_in_n}
C {lab_pin.sym} 3120 270 2 0 {name=l84 lab=second_in_n}
C {nfet.sym} 3100 310 0 0 {name=N32 l=20n nfin=2}
C {lab_pin.sym} 3120 310 2 0 {name=l85 lab=VSS}
T {input stage, 2 fins as in div2} 3170 300 0 0 0.2 0.2 {}
N 3120 340 3120 380 {lab=VSS}
C {lab_pin.sym} 3120 380 3 0 {name=l86 lab=VSS}
N 3120 200 3450 200 {lab=second}
C {lab_wire.sym} 3450 200 0 0 {name=l87 lab=second}
N 3450 200 3510 200 {lab=second}

N 3510 140 3510 200 {lab=second}
N 3510 200 3510 310 {lab=second}
N 3510 140 3580 140 {lab=second}
N 3510 310 3580 310 {lab=second}
N 3620 0 3620 30 {lab=VDD}
C {lab_pin.sym} 3620 0 1 0 {name=l88 lab=VDD}
C {pfet.sym} 3600 60 2 1 {name=N33 l=20n nfin=4}
C {lab_pin.sym} 3580 60 0 0 {name=l89 lab=RST}
C {lab_pin.sym} 3620 60 2 0 {name=l90 lab=VDD}
T {series pull-up, doubled to match the pull-down} 3670 50 0 0 0.2 0.2 {}
N 3620 90 3620 100 {lab=second_nor}
N 3620 100 3620 110 {lab=second_nor}
C {lab_pin.sym} 3620 100 2 0 {name=l91 lab=second_nor}
C {pfet.sym} 3600 140 2 1 {name=N34 l=20n nfin=4}
C {lab_pin.sym} 3620 140 2 0 {name=l92 lab=VDD}
T {series pull-up, doubled to match the pull-down} 3670 130 0 0 0.2 0.2 {}
N 3620 170 3620 200 {lab=second_b}
N 3620 200 3620 280 {lab=second_b}
N 3620 280 3920 280 {lab=second_b}
C {nfet.sym} 3600 310 0 0 {name=N35 l=20n nfin=2}
C {lab_pin.sym} 3620 310 2 0 {name=l93 lab=VSS}
T {pull-down of the master NOR} 3670 300 0 0 0.2 0.2 {}
N 3620 340 3620 380 {lab=VSS}
C {lab_pin.sym} 3620 380 3 0 {name=l94 lab=VSS}
C {nfet.sym} 3900 310 0 0 {name=N36 l=20n nfin=2}
C {lab_pin.sym} 3880 310 0 0 {name=l95 lab=RST}
C {lab_pin.sym} 3920 310 2 0 {name=l96 lab=VSS}
T {reset pull-down, same as the data side} 3970 300 0 0 0.2 0.2 {}
N 3920 340 3920 380 {lab=VSS}
C {lab_pin.sym} 3920 380 3 0 {name=l97 lab=VSS}
N 3620 200 4230 200 {lab=second_b}
C {lab_wire.sym} 4230 200 0 0 {name=l98 lab=second_b}
N 4230 200 4290 200 {lab=second_b}

N 3780 500 3780 530 {lab=VDD}
C {lab_pin.sym} 3780 500 1 0 {name=l99 lab=VDD}
C {pfet.sym} 3800 560 2 0 {name=N37 l=20n nfin=1}
C {lab_pin.sym} 3780 560 0 0 {name=l100 lab=VDD}
T {keeper, one fin is enough} 3715 550 0 1 0.2 0.2 {}
N 3780 590 3780 600 {lab=second_hold_p}
N 3780 600 3780 610 {lab=second_hold_p}
C {lab_pin.sym} 3780 600 0 0 {name=l101 lab=second_hold_p}
C {pfet.sym} 3800 640 2 0 {name=N38 l=20n nfin=1}
C {lab_pin.sym} 3820 640 2 0 {name=l102 lab=ckb}
C {lab_pin.sym} 3780 640 0 0 {name=l103 lab=VDD}
T {clock switch, same width as the stack} 3715 630 0 1 0.2 0.2 {}
N 3780 670 3780 700 {lab=second}
C {nfet.sym} 3800 730 0 1 {name=N39 l=20n nfin=1}
C {lab_pin.sym} 3820 730 2 0 {name=l104 lab=cki}
C {lab_pin.sym} 3780 730 0 0 {name=l105 lab=VSS}
T {clock switch, same width as the stack} 3715 720 0 1 0.2 0.2 {}
N 3780 760 3780 770 {lab=second_hold_n}
N 3780 770 3780 780 {lab=second_hold_n}
C {lab_pin.sym} 3780 770 0 0 {name=l106 lab=second_hold_n}
C {nfet.sym} 3800 810 0 1 {name=N40 l=20n nfin=1}
C {lab_pin.sym} 3780 810 0 0 {name=l107 lab=VSS}
T {keeper, one fin is enough} 3715 800 0 1 0.2 0.2 {}
N 3780 840 3780 880 {lab=VSS}
C {lab_pin.sym} 3780 880 3 0 {name=l108 lab=VSS}
N 3820 560 3890 560 {lab=second_b}
N 3820 810 3890 810 {lab=second_b}
N 3890 560 3890 700 {lab=second_b}
N 3890 700 3890 810 {lab=second_b}
N 4230 200 4230 700 {lab=second_b}
N 3890 700 4230 700 {lab=second_b}
N 3450 700 3780 700 {lab=second}
N 3450 200 3450 700 {lab=second}

N 4290 60 4290 200 {lab=second_b}
N 4290 200 4290 310 {lab=second_b}
N 4290 60 4360 60 {lab=second_b}
N 4290 310 4360 310 {lab=second_b}
N 4400 0 4400 30 {lab=VDD}
C {lab_pin.sym} 4400 0 1 0 {name=l109 lab=VDD}
C {pfet.sym} 4380 60 2 1 {name=N41 l=20n nfin=2}
C {lab_pin.sym} 4400 60 2 0 {name=l110 lab=VDD}
T {transfer stage, as in div2} 4450 50 0 0 0.2 0.2 {}
N 4400 90 4400 100 {lab=second_slave_in_p}
N 4400 100 4400 110 {lab=second_slave_in_p}
C {lab_pin.sym} 4400 100 2 0 {name=l111 lab=second_slave_in_p}
C {pfet.sym} 4380 140 2 1 {name=N42 l=20n nfin=2}
C {lab_pin.sym} 4360 140 0 0 {name=l112 lab=ckb}
C {lab_pin.sym} 4400 140 2 0 {name=l113 lab=VDD}
T {clock switch, same width as the stack} 4450 130 0 0 0.2 0.2 {}
N 4400 170 4400 200 {lab=second_slave}
C {nfet.sym} 4380 230 0 0 {name=N43 l=20n nfin=2}
C {lab_pin.sym} 4360 230 0 0 {name=l114 lab=cki}
C {lab_pin.sym} 4400 230 2 0 {name=l115 lab=VSS}
T {clock switch, same width as the stack} 4450 220 0 0 0.2 0.2 {}
N 4400 260 4400 270 {lab=second_slave_in_n}
N 4400 270 4400 280 {lab=second_slave_in_n}
C {lab_pin.sym} 4400 270 2 0 {name=l116 lab=second_slave_in_n}
C {nfet.sym} 4380 310 0 0 {name=N44 l=20n nfin=2}
C {lab_pin.sym} 4400 310 2 0 {name=l117 lab=VSS}
T {transfer stage, as in div2} 4450 300 0 0 0.2 0.2 {}
N 4400 340 4400 380 {lab=VSS}
C {lab_pin.sym} 4400 380 3 0 {name=l118 lab=VSS}
N 4400 200 4700 200 {lab=second_slave}
C {lab_wire.sym} 4700 200 0 0 {name=l119 lab=second_slave}
N 4700 200 4790 200 {lab=second_slave}

N 4790 140 4790 200 {lab=second_slave}
N 4790 200 4790 310 {lab=second_slave}
N 4790 140 4860 140 {lab=second_slave}
N 4790 310 4860 310 {lab=second_slave}
N 4900 0 4900 30 {lab=VDD}
C {lab_pin.sym} 4900 0 1 0 {name=l120 lab=VDD}
C {pfet.sym} 4880 60 2 1 {name=N45 l=20n nfin=4}
C {lab_pin.sym} 4860 60 0 0 {name=l121 lab=RST}
C {lab_pin.sym} 4900 60 2 0 {name=l122 lab=VDD}
T {series pull-up, doubled to match the pull-down} 4950 50 0 0 0.2 0.2 {}
N 4900 90 4900 100 {lab=second_q_nor}
N 4900 100 4900 110 {lab=second_q_nor}
C {lab_pin.sym} 4900 100 2 0 {name=l123 lab=second_q_nor}
C {pfet.sym} 4880 140 2 1 {name=N46 l=20n nfin=4}
C {lab_pin.sym} 4900 140 2 0 {name=l124 lab=VDD}
T {series pull-up, doubled to match the pull-down} 4950 130 0 0 0.2 0.2 {}
N 4900 170 4900 200 {lab=second_q}
N 4900 200 4900 280 {lab=second_q}
N 4900 280 5200 280 {lab=second_q}
C {nfet.sym} 4880 310 0 0 {name=N47 l=20n nfin=2}
C {lab_pin.sym} 4900 310 2 0 {name=l125 lab=VSS}
T {pull-down of the output NOR} 4950 300 0 0 0.2 0.2 {}
N 4900 340 4900 380 {lab=VSS}
C {lab_pin.sym} 4900 380 3 0 {name=l126 lab=VSS}
C {nfet.sym} 5180 310 0 0 {name=N48 l=20n nfin=2}
C {lab_pin.sym} 5160 310 0 0 {name=l127 lab=RST}
C {lab_pin.sym} 5200 310 2 0 {name=l128 lab=VSS}
T {reset pull-down, same as the data side} 5250 300 0 0 0.2 0.2 {}
N 5200 340 5200 380 {lab=VSS}
C {lab_pin.sym} 5200 380 3 0 {name=l129 lab=VSS}
N 4900 200 5500 200 {lab=second_q}
C {lab_wire.sym} 5500 200 0 0 {name=l130 lab=second_q}
N 5500 200 5610 200 {lab=second_q}

N 5060 500 5060 530 {lab=VDD}
C {lab_pin.sym} 5060 500 1 0 {name=l131 lab=VDD}
C {pfet.sym} 5080 560 2 0 {name=N49 l=20n nfin=1}
C {lab_pin.sym} 5060 560 0 0 {name=l132 lab=VDD}
T {keeper, one fin is enough} 4995 550 0 1 0.2 0.2 {}
N 5060 590 5060 600 {lab=second_slave_hold_p}
N 5060 600 5060 610 {lab=second_slave_hold_p}
C {lab_pin.sym} 5060 600 0 0 {name=l133 lab=second_slave_hold_p}
C {pfet.sym} 5080 640 2 0 {name=N50 l=20n nfin=1}
C {lab_pin.sym} 5100 640 2 0 {name=l134 lab=cki}
C {lab_pin.sym} 5060 640 0 0 {name=l135 lab=VDD}
T {clock switch, same width as the stack} 4995 630 0 1 0.2 0.2 {}
N 5060 670 5060 700 {lab=second_slave}
C {nfet.sym} 5080 730 0 1 {name=N51 l=20n nfin=1}
C {lab_pin.sym} 5100 730 2 0 {name=l136 lab=ckb}
C {lab_pin.sym} 5060 730 0 0 {name=l137 lab=VSS}
T {clock switch, same width as the stack} 4995 720 0 1 0.2 0.2 {}
N 5060 760 5060 770 {lab=second_slave_hold_n}
N 5060 770 5060 780 {lab=second_slave_hold_n}
C {lab_pin.sym} 5060 770 0 0 {name=l138 lab=second_slave_hold_n}
C {nfet.sym} 5080 810 0 1 {name=N52 l=20n nfin=1}
C {lab_pin.sym} 5060 810 0 0 {name=l139 lab=VSS}
T {keeper, one fin is enough} 4995 800 0 1 0.2 0.2 {}
N 5060 840 5060 880 {lab=VSS}
C {lab_pin.sym} 5060 880 3 0 {name=l140 lab=VSS}
N 5100 560 5170 560 {lab=second_q}
N 5100 810 5170 810 {lab=second_q}
N 5170 560 5170 700 {lab=second_q}
N 5170 700 5170 810 {lab=second_q}
N 5500 200 5500 700 {lab=second_q}
N 5170 700 5500 700 {lab=second_q}
N 4700 700 5060 700 {lab=second_slave}
N 4700 200 4700 700 {lab=second_slave}

T {output} 5600 -120 0 0 0.3 0.3 {}
N 5610 140 5610 200 {lab=second_q}
N 5610 200 5610 230 {lab=second_q}
N 5610 140 5680 140 {lab=second_q}
N 5610 230 5680 230 {lab=second_q}
N 5720 0 5720 110 {lab=VDD}
C {lab_pin.sym} 5720 0 1 0 {name=l141 lab=VDD}
C {pfet.sym} 5700 140 2 1 {name=N53 l=20n nfin=3}
C {lab_pin.sym} 5720 140 2 0 {name=l142 lab=VDD}
T {matched pull-up} 5770 130 0 0 0.2 0.2 {}
N 5720 170 5720 200 {lab=RSTS}
C {nfet.sym} 5700 230 0 0 {name=N54 l=20n nfin=3}
C {lab_pin.sym} 5720 230 2 0 {name=l143 lab=VSS}
T {drives the reset inputs of three dividers} 5770 220 0 0 0.2 0.2 {}
N 5720 260 5720 380 {lab=VSS}
C {lab_pin.sym} 5720 380 3 0 {name=l144 lab=VSS}
N 5720 200 6100 200 {lab=RSTS}

T {wire loads} -300 980 0 0 0.3 0.3 {}
C {capa.sym} 0 1200 0 0 {name=C100 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 0 1170 1 0 {name=l145 lab=ckb}
C {lab_pin.sym} 0 1230 3 0 {name=l146 lab=VSS}
C {capa.sym} 100 1200 0 0 {name=C101 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 100 1170 1 0 {name=l147 lab=cki}
C {lab_pin.sym} 100 1230 3 0 {name=l148 lab=VSS}
C {capa.sym} 200 1200 0 0 {name=C102 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 200 1170 1 0 {name=l149 lab=first_in_p}
C {lab_pin.sym} 200 1230 3 0 {name=l150 lab=VSS}
C {capa.sym} 300 1200 0 0 {name=C103 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 300 1170 1 0 {name=l151 lab=first_in_n}
C {lab_pin.sym} 300 1230 3 0 {name=l152 lab=VSS}
C {capa.sym} 400 1200 0 0 {name=C104 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 400 1170 1 0 {name=l153 lab=first}
C {lab_pin.sym} 400 1230 3 0 {name=l154 lab=VSS}
C {capa.sym} 500 1200 0 0 {name=C105 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 500 1170 1 0 {name=l155 lab=first_nor}
C {lab_pin.sym} 500 1230 3 0 {name=l156 lab=VSS}
C {capa.sym} 600 1200 0 0 {name=C106 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 600 1170 1 0 {name=l157 lab=first_b}
C {lab_pin.sym} 600 1230 3 0 {name=l158 lab=VSS}
C {capa.sym} 700 1200 0 0 {name=C107 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 700 1170 1 0 {name=l159 lab=first_hold_p}
C {lab_pin.sym} 700 1230 3 0 {name=l160 lab=VSS}
C {capa.sym} 800 1200 0 0 {name=C108 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 800 1170 1 0 {name=l161 lab=first_hold_n}
C {lab_pin.sym} 800 1230 3 0 {name=l162 lab=VSS}
C {capa.sym} 900 1200 0 0 {name=C109 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 900 1170 1 0 {name=l163 lab=first_slave_in_p}
C {lab_pin.sym} 900 1230 3 0 {name=l164 lab=VSS}
C {capa.sym} 1000 1200 0 0 {name=C110 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1000 1170 1 0 {name=l165 lab=first_slave_in_n}
C {lab_pin.sym} 1000 1230 3 0 {name=l166 lab=VSS}
C {capa.sym} 1100 1200 0 0 {name=C111 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1100 1170 1 0 {name=l167 lab=first_slave}
C {lab_pin.sym} 1100 1230 3 0 {name=l168 lab=VSS}
C {capa.sym} 1200 1200 0 0 {name=C112 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1200 1170 1 0 {name=l169 lab=first_q_nor}
C {lab_pin.sym} 1200 1230 3 0 {name=l170 lab=VSS}
C {capa.sym} 1300 1200 0 0 {name=C113 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1300 1170 1 0 {name=l171 lab=first_q}
C {lab_pin.sym} 1300 1230 3 0 {name=l172 lab=VSS}
C {capa.sym} 1400 1200 0 0 {name=C114 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1400 1170 1 0 {name=l173 lab=first_slave_hold_p}
C {lab_pin.sym} 1400 1230 3 0 {name=l174 lab=VSS}
C {capa.sym} 1500 1200 0 0 {name=C115 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1500 1170 1 0 {name=l175 lab=first_slave_hold_n}
C {lab_pin.sym} 1500 1230 3 0 {name=l176 lab=VSS}
C {capa.sym} 1600 1200 0 0 {name=C116 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1600 1170 1 0 {name=l177 lab=second_in_p}
C {lab_pin.sym} 1600 1230 3 0 {name=l178 lab=VSS}
C {capa.sym} 1700 1200 0 0 {name=C117 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1700 1170 1 0 {name=l179 lab=second_in_n}
C {lab_pin.sym} 1700 1230 3 0 {name=l180 lab=VSS}
C {capa.sym} 1800 1200 0 0 {name=C118 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1800 1170 1 0 {name=l181 lab=second}
C {lab_pin.sym} 1800 1230 3 0 {name=l182 lab=VSS}
C {capa.sym} 1900 1200 0 0 {name=C119 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1900 1170 1 0 {name=l183 lab=second_nor}
C {lab_pin.sym} 1900 1230 3 0 {name=l184 lab=VSS}
C {capa.sym} 2000 1200 0 0 {name=C120 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2000 1170 1 0 {name=l185 lab=second_b}
C {lab_pin.sym} 2000 1230 3 0 {name=l186 lab=VSS}
C {capa.sym} 2100 1200 0 0 {name=C121 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2100 1170 1 0 {name=l187 lab=second_hold_p}
C {lab_pin.sym} 2100 1230 3 0 {name=l188 lab=VSS}
C {capa.sym} 2200 1200 0 0 {name=C122 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2200 1170 1 0 {name=l189 lab=second_hold_n}
C {lab_pin.sym} 2200 1230 3 0 {name=l190 lab=VSS}
C {capa.sym} 2300 1200 0 0 {name=C123 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2300 1170 1 0 {name=l191 lab=second_slave_in_p}
C {lab_pin.sym} 2300 1230 3 0 {name=l192 lab=VSS}
C {capa.sym} 2400 1200 0 0 {name=C124 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2400 1170 1 0 {name=l193 lab=second_slave_in_n}
C {lab_pin.sym} 2400 1230 3 0 {name=l194 lab=VSS}
C {capa.sym} 2500 1200 0 0 {name=C125 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2500 1170 1 0 {name=l195 lab=second_slave}
C {lab_pin.sym} 2500 1230 3 0 {name=l196 lab=VSS}
C {capa.sym} 2600 1200 0 0 {name=C126 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2600 1170 1 0 {name=l197 lab=second_q_nor}
C {lab_pin.sym} 2600 1230 3 0 {name=l198 lab=VSS}
C {capa.sym} 2700 1200 0 0 {name=C127 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2700 1170 1 0 {name=l199 lab=second_q}
C {lab_pin.sym} 2700 1230 3 0 {name=l200 lab=VSS}
C {capa.sym} 2800 1200 0 0 {name=C128 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2800 1170 1 0 {name=l201 lab=second_slave_hold_p}
C {lab_pin.sym} 2800 1230 3 0 {name=l202 lab=VSS}
C {capa.sym} 2900 1200 0 0 {name=C129 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2900 1170 1 0 {name=l203 lab=second_slave_hold_n}
C {lab_pin.sym} 2900 1230 3 0 {name=l204 lab=VSS}
C {capa.sym} 3000 1200 0 0 {name=C130 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 3000 1170 1 0 {name=l205 lab=RSTS}
C {lab_pin.sym} 3000 1230 3 0 {name=l206 lab=VSS}
