v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcoc.sch  offset loop filter, two-stage amplifier and injection} 0 -420 0 0 0.4 0.4 {}
C {ipin.sym} 0 -100 0 0 {name=p1 lab=SENP}
C {ipin.sym} 0 220 0 0 {name=p2 lab=SENN}
C {opin.sym} 2840 -260 0 0 {name=p3 lab=INJP}
C {opin.sym} 2840 -220 0 0 {name=p4 lab=INJN}
C {ipin.sym} 0 500 0 0 {name=p5 lab=EN}
C {iopin.sym} 0 340 0 1 {name=p6 lab=VBN}
C {iopin.sym} 0 -320 0 1 {name=p7 lab=VDD}
C {iopin.sym} 0 660 0 1 {name=p8 lab=VSS}

T {low-pass filter} 100 -200 0 0 0.3 0.3 {}
N 0 -100 120 -100 {lab=SENP}
C {res.sym} 150 -100 3 0 {name=R1 value="\{4.0Meg*res_scale\}" m=1}
T {with C1 the filter pole, loop
corner 0.24 to 0.77 MHz over
corners and seeds} 190 -80 0 0 0.2 0.2 {}
N 180 -100 400 -100 {lab=FP}
N 400 -100 620 -100 {lab=FP}
C {lab_pin.sym} 400 -100 0 0 {name=l1 lab=FP}
C {capa.sym} 400 -70 0 0 {name=C1 value="\{6p*cap_scale\}" m=1}
C {lab_pin.sym} 400 -40 0 0 {name=l2 lab=VSS}
T {ideal filter capacitor} 415 -40 0 0 0.2 0.2 {}
N 0 220 120 220 {lab=SENN}
C {res.sym} 150 220 3 0 {name=R2 value="\{4.0Meg*res_scale\}" m=1}
T {matches the other side} 190 240 0 0 0.2 0.2 {}
N 180 220 400 220 {lab=FN}
N 400 220 1060 220 {lab=FN}
N 1060 220 1060 -100 {lab=FN}
N 980 -100 1060 -100 {lab=FN}
C {lab_pin.sym} 400 220 0 0 {name=l3 lab=FN}
C {capa.sym} 400 250 0 0 {name=C2 value="\{6p*cap_scale\}" m=1}
C {lab_pin.sym} 400 280 0 0 {name=l4 lab=VSS}
T {matches the other side} 415 300 0 0 0.2 0.2 {}

T {preamplifier} 740 -380 0 0 0.3 0.3 {}
N 0 -320 660 -320 {lab=VDD}
N 660 -320 940 -320 {lab=VDD}
N 940 -320 1320 -320 {lab=VDD}
N 1320 -320 1580 -320 {lab=VDD}
N 660 -320 660 -260 {lab=VDD}
N 940 -320 940 -260 {lab=VDD}
C {res.sym} 660 -230 0 0 {name=R6 value="\{13.5k*res_scale\}" m=1}
T {matches the other side} 645 -245 0 1 0.2 0.2 {}
C {res.sym} 940 -230 0 0 {name=R5 value="\{13.5k*res_scale\}" m=1}
T {gain near 4.9, 0.15 V drop at tt
and 0.20 V at ss_hot} 960 -300 0 0 0.2 0.2 {}
N 660 -200 660 -180 {lab=AN}
N 660 -180 660 -130 {lab=AN}
N 660 -180 740 -180 {lab=AN}
N 740 -180 1240 -180 {lab=AN}
N 1240 -180 1240 -100 {lab=AN}
N 1240 -100 1280 -100 {lab=AN}
N 940 -200 940 -150 {lab=AP}
N 940 -150 940 -130 {lab=AP}
N 940 -150 1140 -150 {lab=AP}
N 1140 -150 1660 -150 {lab=AP}
N 1660 -150 1660 -100 {lab=AP}
N 1620 -100 1660 -100 {lab=AP}
C {lab_pin.sym} 740 -180 0 0 {name=l5 lab=AN}
C {lab_pin.sym} 1140 -150 0 0 {name=l7 lab=AP}

C {nfet.sym} 640 -100 0 0 {name=N1 l=20n nfin=256}
C {lab_pin.sym} 660 -100 0 1 {name=l9 lab=VSS}
T {256 fins a side set the
loop offset near 1.8 mV sigma} 610 -160 0 1 0.2 0.2 {}
C {nfet.sym} 960 -100 0 1 {name=N2 l=20n nfin=256}
C {lab_pin.sym} 940 -100 0 0 {name=l10 lab=VSS}
T {matches the other side} 985 -112 0 0 0.2 0.2 {}
N 660 -70 660 40 {lab=TP1}
N 940 -70 940 40 {lab=TP1}
N 660 40 800 40 {lab=TP1}
N 800 40 940 40 {lab=TP1}
N 800 40 800 60 {lab=TP1}
C {lab_pin.sym} 800 40 0 0 {name=l13 lab=TP1}
T {no source resistors: the bias
current, not degeneration,
holds the gain over corners} 645 0 0 1 0.2 0.2 {}
C {nfet.sym} 780 90 0 0 {name=N3 l=20n nfin=1024}
C {lab_pin.sym} 800 90 0 1 {name=l14 lab=VSS}
T {4 times N16, 22 uA at tt} 850 80 0 0 0.2 0.2 {}
N 800 120 800 140 {lab=SP1}
C {lab_pin.sym} 800 140 0 1 {name=l11 lab=SP1}
C {res.sym} 800 170 0 0 {name=R3 value="\{1.875k*res_scale\}" m=1}
C {lab_pin.sym} 800 200 0 0 {name=l15 lab=VSS}
T {R15 over 4: the tail
copies N16 within 10 %} 900 140 0 0 0.2 0.2 {}
N 760 90 760 300 {lab=VGM}

T {second stage} 1380 -380 0 0 0.3 0.3 {}
N 1320 -320 1320 -260 {lab=VDD}
N 1580 -320 1580 -260 {lab=VDD}
C {res.sym} 1320 -230 0 0 {name=R10 value="\{11.5k*res_scale\}" m=1}
T {matches the other side} 1305 -245 0 1 0.2 0.2 {}
C {res.sym} 1580 -230 0 0 {name=R9 value="\{11.5k*res_scale\}" m=1}
T {gain near 4.3, 0.13 V drop at tt
and 0.17 V at ss_hot} 1600 -300 0 0 0.2 0.2 {}
N 1320 -200 1320 -170 {lab=BP}
N 1320 -170 1320 -130 {lab=BP}
N 1320 -170 1740 -170 {lab=BP}
N 1740 -170 1860 -170 {lab=BP}
N 1860 -170 1860 -100 {lab=BP}
N 1860 -100 1880 -100 {lab=BP}
N 1580 -200 1580 -190 {lab=BN}
N 1580 -190 1580 -130 {lab=BN}
N 1580 -190 2100 -190 {lab=BN}
N 2100 -190 2360 -190 {lab=BN}
N 2360 -190 2360 -100 {lab=BN}
N 2320 -100 2360 -100 {lab=BN}
C {lab_pin.sym} 1740 -170 0 1 {name=l16 lab=BP}
C {lab_pin.sym} 2100 -190 0 1 {name=l17 lab=BN}
C {capa.sym} 1740 -140 0 0 {name=C18 value="\{0.3p*cap_scale\}" m=1}
C {lab_pin.sym} 1740 -110 0 0 {name=l8 lab=VSS}
T {outweighs the 1.6 fF Cgd
of N4 from n0, pole near 46 MHz,
60x the top loop corner} 1755 -90 0 0 0.2 0.2 {}
C {capa.sym} 2100 -160 0 0 {name=C19 value="\{0.3p*cap_scale\}" m=1}
C {lab_pin.sym} 2100 -130 0 0 {name=l6 lab=VSS}
T {matches the other side} 2115 -140 0 0 0.2 0.2 {}

C {nfet.sym} 1300 -100 0 0 {name=N13 l=20n nfin=256}
C {lab_pin.sym} 1320 -100 0 1 {name=l18 lab=VSS}
T {256 fins, offset divided
by the first gain} 1290 -40 0 1 0.2 0.2 {}
C {nfet.sym} 1600 -100 0 1 {name=N14 l=20n nfin=256}
C {lab_pin.sym} 1580 -100 0 0 {name=l19 lab=VSS}
T {matches the other side} 1625 -60 0 0 0.2 0.2 {}
N 1320 -70 1320 40 {lab=TP2}
N 1580 -70 1580 40 {lab=TP2}
N 1320 40 1450 40 {lab=TP2}
N 1450 40 1580 40 {lab=TP2}
N 1450 40 1450 60 {lab=TP2}
C {lab_pin.sym} 1450 40 0 0 {name=l20 lab=TP2}
C {nfet.sym} 1430 90 0 0 {name=N15 l=20n nfin=1024}
C {lab_pin.sym} 1450 90 0 1 {name=l21 lab=VSS}
T {4 times N16, 22 uA at tt} 1500 80 0 0 0.2 0.2 {}
N 1450 120 1450 140 {lab=SP2}
C {lab_pin.sym} 1450 140 0 1 {name=l22 lab=SP2}
C {res.sym} 1450 170 0 0 {name=R4 value="\{1.875k*res_scale\}" m=1}
C {lab_pin.sym} 1450 200 0 0 {name=l23 lab=VSS}
T {matches R3} 1550 140 0 0 0.2 0.2 {}
N 1410 90 1410 300 {lab=VGM}
N 760 300 1240 300 {lab=VGM}
N 1240 300 1410 300 {lab=VGM}

T {injection pair} 2020 -380 0 0 0.3 0.3 {}
C {nfet.sym} 1900 -100 0 0 {name=N4 l=20n nfin=144}
C {lab_pin.sym} 1920 -100 0 1 {name=l24 lab=VSS}
T {144 fins, twice the input
pair at the same density} 1970 -160 0 0 0.2 0.2 {}
C {nfet.sym} 2300 -100 0 1 {name=N5 l=20n nfin=144}
C {lab_pin.sym} 2280 -100 0 0 {name=l25 lab=VSS}
T {matches the other side} 2240 -125 0 1 0.2 0.2 {}
N 1920 -260 1920 -130 {lab=INJP}
N 2280 -220 2280 -130 {lab=INJN}
N 1920 -70 1920 -50 {lab=TIP}
N 2280 -70 2280 -50 {lab=TIN}
C {lab_pin.sym} 1920 -50 0 0 {name=l26 lab=TIP}
C {lab_pin.sym} 2280 -50 0 1 {name=l27 lab=TIN}
C {res.sym} 1920 -20 0 0 {name=R7 value="\{250*res_scale\}" m=1}
T {degeneration as in the input
pair, 34 mV drop} 1935 5 0 0 0.2 0.2 {}
C {res.sym} 2280 -20 0 0 {name=R8 value="\{250*res_scale\}" m=1}
T {matches the other side} 2265 -30 0 1 0.2 0.2 {}
N 1920 10 1920 40 {lab=TI}
N 1920 40 2100 40 {lab=TI}
N 2100 40 2280 40 {lab=TI}
N 2280 10 2280 40 {lab=TI}
N 2100 40 2100 60 {lab=TI}
C {lab_pin.sym} 2100 40 0 0 {name=l28 lab=TI}
C {nfet.sym} 2080 90 0 0 {name=N6 l=20n nfin=96}
C {lab_pin.sym} 2060 90 0 0 {name=l29 lab=EN}
C {lab_pin.sym} 2100 90 0 1 {name=l30 lab=VSS}
T {96 fins above the tail, so
the tail stays an exact mirror} 2150 80 0 0 0.2 0.2 {}
N 2100 120 2100 140 {lab=TS}
C {lab_pin.sym} 2100 140 0 1 {name=l31 lab=TS}
C {nfet.sym} 2080 170 0 0 {name=N7 l=20n nfin=48}
C {lab_pin.sym} 2100 170 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 2100 200 0 0 {name=l33 lab=VSS}
T {48 fins give 134 uA a side} 2150 165 0 0 0.2 0.2 {}
N 2060 170 2060 340 {lab=VBN}

T {idle current while disabled} 2480 -380 0 0 0.3 0.3 {}
N 1920 -260 2500 -260 {lab=INJP}
N 2500 -260 2840 -260 {lab=INJP}
N 2280 -220 2680 -220 {lab=INJN}
N 2680 -220 2840 -220 {lab=INJN}
N 2500 -260 2500 -130 {lab=INJP}
N 2680 -220 2680 -130 {lab=INJN}
C {nfet.sym} 2480 -100 0 0 {name=N8 l=20n nfin=48}
C {lab_pin.sym} 2460 -100 0 0 {name=l34 lab=ENB}
C {lab_pin.sym} 2500 -100 0 1 {name=l35 lab=VSS}
T {take the tail current while
EN is low so n0 keeps
its bias} 2510 -205 0 0 0.2 0.2 {}
C {nfet.sym} 2700 -100 0 1 {name=N9 l=20n nfin=48}
C {lab_pin.sym} 2720 -100 0 1 {name=l36 lab=ENB}
C {lab_pin.sym} 2680 -100 0 0 {name=l37 lab=VSS}
T {matches the other side} 2740 -60 0 0 0.2 0.2 {}
N 2500 -70 2500 -20 {lab=TD}
N 2500 -20 2590 -20 {lab=TD}
N 2590 -20 2680 -20 {lab=TD}
N 2680 -70 2680 -20 {lab=TD}
N 2590 -20 2590 0 {lab=TD}
C {lab_pin.sym} 2590 0 0 1 {name=l38 lab=TD}
C {nfet.sym} 2570 30 0 0 {name=N10 l=20n nfin=48}
C {lab_pin.sym} 2590 30 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 2590 60 0 0 {name=l40 lab=VSS}
T {48 fins, same current
as the injection tail} 2650 25 0 0 0.2 0.2 {}
N 2550 30 2550 340 {lab=VBN}

N 0 340 2060 340 {lab=VBN}
N 2060 340 2550 340 {lab=VBN}

T {constant-gm bias} 1300 380 0 0 0.3 0.3 {}
C {res.sym} 1300 460 0 0 {name=R12 value="\{30k*res_scale\}" m=1}
C {lab_pin.sym} 1300 430 0 0 {name=l41 lab=VDD}
T {matches the other side} 1225 470 0 1 0.2 0.2 {}
C {res.sym} 1600 460 0 0 {name=R13 value="\{30k*res_scale\}" m=1}
C {lab_pin.sym} 1600 430 0 0 {name=l42 lab=VDD}
T {0.16 V drop cuts the mirror's
mismatch about seven times} 1640 395 0 0 0.2 0.2 {}
N 1300 490 1300 500 {lab=SPA}
N 1300 500 1300 510 {lab=SPA}
N 1600 490 1600 500 {lab=SPB}
N 1600 500 1600 510 {lab=SPB}
C {lab_pin.sym} 1300 500 0 0 {name=l43 lab=SPA}
C {lab_pin.sym} 1600 500 0 1 {name=l44 lab=SPB}
C {pfet.sym} 1320 540 2 0 {name=N18 l=20n nfin=128}
C {lab_pin.sym} 1300 540 0 0 {name=l45 lab=VDD}
T {matches the other side} 1225 545 0 1 0.2 0.2 {}
C {pfet.sym} 1580 540 2 1 {name=N19 l=20n nfin=128}
C {lab_pin.sym} 1600 540 0 1 {name=l46 lab=VDD}
T {128 fins at 41 nA a fin keep
3.3 kT/q across the diode at ss_hot} 1615 555 0 0 0.2 0.2 {}
N 1340 540 1450 540 {lab=VGP}
N 1450 540 1560 540 {lab=VGP}
N 1450 540 1450 580 {lab=VGP}
N 1450 580 1450 620 {lab=VGP}
N 1450 620 1600 620 {lab=VGP}
N 1600 570 1600 620 {lab=VGP}
N 1600 620 1600 650 {lab=VGP}
N 1600 620 1960 620 {lab=VGP}
C {lab_pin.sym} 1450 580 0 0 {name=l47 lab=VGP}
C {res.sym} 1960 650 0 0 {name=R14 value="\{10Meg*res_scale\}" m=1}
C {lab_pin.sym} 1960 680 0 0 {name=l48 lab=VSS}
T {start-up: leaks 40 nA, so the
zero-current state has no solution} 2060 640 0 0 0.2 0.2 {}

N 1300 570 1300 610 {lab=VGM}
N 1300 610 1300 650 {lab=VGM}
N 1240 610 1300 610 {lab=VGM}
N 1300 610 1400 610 {lab=VGM}
N 1400 610 1400 680 {lab=VGM}
N 1240 300 1240 380 {lab=VGM}
N 1240 380 1240 610 {lab=VGM}
C {lab_pin.sym} 1240 380 0 0 {name=l49 lab=VGM}
C {nfet.sym} 1320 680 0 1 {name=N16 l=20n nfin=256}
C {lab_pin.sym} 1300 680 0 0 {name=l50 lab=VSS}
T {256 fins at 20 nA a fin, weak
inversion with 3.4 kT/q at ss_hot} 1285 700 0 1 0.2 0.2 {}
C {nfet.sym} 1580 680 0 0 {name=N17 l=20n nfin=4096}
C {lab_pin.sym} 1600 680 0 1 {name=l51 lab=VSS}
T {16 times N16, so the gates
differ by nVt ln 16} 1615 690 0 0 0.2 0.2 {}
N 1340 680 1400 680 {lab=VGM}
N 1400 680 1560 680 {lab=VGM}
N 1300 710 1300 720 {lab=SGM}
N 1300 720 1300 730 {lab=SGM}
C {lab_pin.sym} 1300 720 0 0 {name=l52 lab=SGM}
C {res.sym} 1300 760 0 0 {name=R15 value="\{7.5k*res_scale\}" m=1}
C {lab_pin.sym} 1300 790 0 0 {name=l53 lab=VSS}
T {degenerates N16 as R3 and
R4 degenerate the tails} 1285 770 0 1 0.2 0.2 {}
N 1600 710 1600 730 {lab=SRB}
N 1600 730 1640 730 {lab=SRB}
N 1640 730 1800 730 {lab=SRB}
C {lab_pin.sym} 1640 730 0 1 {name=l54 lab=SRB}
C {res.sym} 1600 760 0 0 {name=R11 value="\{20k*res_scale\}" m=1}
C {lab_pin.sym} 1600 790 0 0 {name=l55 lab=VSS}
T {less R15 sets 5.2 uA at tt,
nearly in proportion to T over R} 1615 790 0 0 0.2 0.2 {}
C {res.sym} 1800 700 0 0 {name=R16 value="\{700k*res_scale\}" m=1}
N 1800 670 1800 660 {lab=VDD}
C {lab_pin.sym} 1800 660 0 1 {name=l56 lab=VDD}
T {takes 17 mV off the gate difference at tt,
so the gain falls with the supply and rises
with temperature, against the trend of the
gain stage} 1815 760 0 0 0.2 0.2 {}

T {enable inverter} 20 400 0 0 0.3 0.3 {}
N 0 500 160 500 {lab=EN}
N 160 460 160 500 {lab=EN}
N 160 500 160 540 {lab=EN}
N 160 460 180 460 {lab=EN}
N 160 540 180 540 {lab=EN}
C {pfet.sym} 200 460 2 1 {name=N11 l=20n nfin=1}
C {lab_pin.sym} 220 430 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 220 460 0 1 {name=l58 lab=VDD}
T {1 fin, static EN level} 300 430 0 0 0.2 0.2 {}
C {nfet.sym} 200 540 0 0 {name=N12 l=20n nfin=1}
C {lab_pin.sym} 220 570 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 220 540 0 1 {name=l60 lab=VSS}
T {1 fin, static EN level} 300 555 0 0 0.2 0.2 {}
N 220 490 220 500 {lab=ENB}
N 220 500 220 510 {lab=ENB}
N 220 500 300 500 {lab=ENB}
C {lab_pin.sym} 300 500 0 1 {name=l61 lab=ENB}

T {wire loads} 500 400 0 0 0.3 0.3 {}
C {capa.sym} 520 520 0 0 {name=C3 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 520 490 0 0 {name=l62 lab=FP}
C {lab_pin.sym} 520 550 0 0 {name=l63 lab=VSS}
C {capa.sym} 660 520 0 0 {name=C4 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 660 490 0 0 {name=l64 lab=FN}
C {lab_pin.sym} 660 550 0 0 {name=l65 lab=VSS}
C {capa.sym} 800 520 0 0 {name=C5 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 800 490 0 0 {name=l66 lab=AP}
C {lab_pin.sym} 800 550 0 0 {name=l67 lab=VSS}
C {capa.sym} 940 520 0 0 {name=C6 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 940 490 0 0 {name=l68 lab=AN}
C {lab_pin.sym} 940 550 0 0 {name=l69 lab=VSS}
C {capa.sym} 1080 520 0 0 {name=C7 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1080 490 0 0 {name=l70 lab=BP}
C {lab_pin.sym} 1080 550 0 0 {name=l71 lab=VSS}
C {capa.sym} 520 680 0 0 {name=C8 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 520 650 0 0 {name=l72 lab=BN}
C {lab_pin.sym} 520 710 0 0 {name=l73 lab=VSS}
C {capa.sym} 660 680 0 0 {name=C9 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 660 650 0 0 {name=l74 lab=TP1}
C {lab_pin.sym} 660 710 0 0 {name=l75 lab=VSS}
C {capa.sym} 800 680 0 0 {name=C10 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 800 650 0 0 {name=l76 lab=TIP}
C {lab_pin.sym} 800 710 0 0 {name=l77 lab=VSS}
C {capa.sym} 940 680 0 0 {name=C11 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 940 650 0 0 {name=l78 lab=TIN}
C {lab_pin.sym} 940 710 0 0 {name=l79 lab=VSS}
C {capa.sym} 1080 680 0 0 {name=C12 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1080 650 0 0 {name=l80 lab=TI}
C {lab_pin.sym} 1080 710 0 0 {name=l81 lab=VSS}
C {capa.sym} 520 840 0 0 {name=C13 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 520 810 0 0 {name=l82 lab=TS}
C {lab_pin.sym} 520 870 0 0 {name=l83 lab=VSS}
C {capa.sym} 660 840 0 0 {name=C14 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 660 810 0 0 {name=l84 lab=TD}
C {lab_pin.sym} 660 870 0 0 {name=l85 lab=VSS}
C {capa.sym} 800 840 0 0 {name=C15 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 800 810 0 0 {name=l86 lab=ENB}
C {lab_pin.sym} 800 870 0 0 {name=l87 lab=VSS}
C {capa.sym} 940 840 0 0 {name=C16 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 940 810 0 0 {name=l88 lab=INJP}
C {lab_pin.sym} 940 870 0 0 {name=l89 lab=VSS}
C {capa.sym} 1080 840 0 0 {name=C17 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1080 810 0 0 {name=l90 lab=INJN}
C {lab_pin.sym} 1080 870 0 0 {name=l91 lab=VSS}
C {capa.sym} 520 1000 0 0 {name=C20 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 520 970 0 0 {name=l92 lab=SP1}
C {lab_pin.sym} 520 1030 0 0 {name=l93 lab=VSS}
C {capa.sym} 660 1000 0 0 {name=C21 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 660 970 0 0 {name=l94 lab=TP2}
C {lab_pin.sym} 660 1030 0 0 {name=l95 lab=VSS}
C {capa.sym} 800 1000 0 0 {name=C22 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 800 970 0 0 {name=l96 lab=SP2}
C {lab_pin.sym} 800 1030 0 0 {name=l97 lab=VSS}
C {capa.sym} 940 1000 0 0 {name=C23 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 940 970 0 0 {name=l98 lab=VGM}
C {lab_pin.sym} 940 1030 0 0 {name=l99 lab=VSS}
C {capa.sym} 1080 1000 0 0 {name=C24 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1080 970 0 0 {name=l100 lab=VGP}
C {lab_pin.sym} 1080 1030 0 0 {name=l101 lab=VSS}
C {capa.sym} 520 1160 0 0 {name=C25 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 520 1130 0 0 {name=l102 lab=SGM}
C {lab_pin.sym} 520 1190 0 0 {name=l103 lab=VSS}
C {capa.sym} 660 1160 0 0 {name=C26 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 660 1130 0 0 {name=l104 lab=SRB}
C {lab_pin.sym} 660 1190 0 0 {name=l105 lab=VSS}
C {capa.sym} 800 1160 0 0 {name=C27 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 800 1130 0 0 {name=l106 lab=SPA}
C {lab_pin.sym} 800 1190 0 0 {name=l107 lab=VSS}
C {capa.sym} 940 1160 0 0 {name=C28 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 940 1130 0 0 {name=l108 lab=SPB}
C {lab_pin.sym} 940 1190 0 0 {name=l109 lab=VSS}
