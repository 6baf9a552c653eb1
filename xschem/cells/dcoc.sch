v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcoc.sch  offset loop filter and injection} 0 -420 0 0 0.4 0.4 {}
C {ipin.sym} 0 -100 0 0 {name=p1 lab=SENP}
C {ipin.sym} 0 220 0 0 {name=p2 lab=SENN}
C {opin.sym} 2240 -260 0 0 {name=p3 lab=INJP}
C {opin.sym} 2240 -220 0 0 {name=p4 lab=INJN}
C {ipin.sym} 0 500 0 0 {name=p5 lab=EN}
C {iopin.sym} 0 340 0 1 {name=p6 lab=VBN}
C {iopin.sym} 0 -320 0 1 {name=p7 lab=VDD}
C {iopin.sym} 0 660 0 1 {name=p8 lab=VSS}

T {low-pass filter} 100 -200 0 0 0.3 0.3 {}
N 0 -100 120 -100 {lab=SENP}
C {res.sym} 150 -100 3 0 {name=R1 value="\{0.84Meg*res_scale\}" m=1}
T {with C1 the filter pole,
loop corner near 0.45 MHz} 190 -80 0 0 0.2 0.2 {}
N 180 -100 400 -100 {lab=FP}
N 400 -100 620 -100 {lab=FP}
C {lab_pin.sym} 400 -100 0 0 {name=l1 lab=FP}
C {capa.sym} 400 -70 0 0 {name=C1 value="\{5p*cap_scale\}" m=1}
C {lab_pin.sym} 400 -40 0 0 {name=l2 lab=VSS}
T {ideal filter capacitor} 415 -40 0 0 0.2 0.2 {}
N 0 220 120 220 {lab=SENN}
C {res.sym} 150 220 3 0 {name=R2 value="\{0.84Meg*res_scale\}" m=1}
T {matches the other side} 190 240 0 0 0.2 0.2 {}
N 180 220 400 220 {lab=FN}
N 400 220 1060 220 {lab=FN}
N 1060 220 1060 -100 {lab=FN}
N 980 -100 1060 -100 {lab=FN}
C {lab_pin.sym} 400 220 0 0 {name=l3 lab=FN}
C {capa.sym} 400 250 0 0 {name=C2 value="\{5p*cap_scale\}" m=1}
C {lab_pin.sym} 400 280 0 0 {name=l4 lab=VSS}
T {matches the other side} 415 300 0 0 0.2 0.2 {}

T {preamplifier} 740 -380 0 0 0.3 0.3 {}
N 0 -320 660 -320 {lab=VDD}
N 660 -320 940 -320 {lab=VDD}
N 660 -320 660 -260 {lab=VDD}
N 940 -320 940 -260 {lab=VDD}
C {res.sym} 660 -230 0 0 {name=R6 value="\{13.4k*res_scale\}" m=1}
T {matches the other side} 645 -245 0 1 0.2 0.2 {}
C {res.sym} 940 -230 0 0 {name=R5 value="\{13.4k*res_scale\}" m=1}
T {0.15 V drop keeps the
pair out of triode} 960 -300 0 0 0.2 0.2 {}
N 660 -200 660 -180 {lab=AN}
N 660 -180 660 -130 {lab=AN}
N 660 -180 740 -180 {lab=AN}
N 740 -180 1760 -180 {lab=AN}
N 1760 -180 1760 -100 {lab=AN}
N 1720 -100 1760 -100 {lab=AN}
C {lab_pin.sym} 740 -180 0 0 {name=l5 lab=AN}
C {capa.sym} 740 -150 0 0 {name=C19 value="\{0.3p*cap_scale\}" m=1}
C {lab_pin.sym} 740 -120 0 0 {name=l6 lab=VSS}
T {matches the other side} 755 -112 0 0 0.2 0.2 {}
N 940 -200 940 -150 {lab=AP}
N 940 -150 940 -130 {lab=AP}
N 940 -150 1140 -150 {lab=AP}
N 1140 -150 1260 -150 {lab=AP}
N 1260 -150 1260 -100 {lab=AP}
N 1260 -100 1280 -100 {lab=AP}
C {lab_pin.sym} 1140 -150 0 0 {name=l7 lab=AP}
C {capa.sym} 1140 -120 0 0 {name=C18 value="\{0.3p*cap_scale\}" m=1}
C {lab_pin.sym} 1140 -90 0 0 {name=l8 lab=VSS}
T {outweighs the 1.6 fF Cgd
of N4 from n0, pole near 39 MHz,
48x the top loop corner} 1080 -45 0 0 0.2 0.2 {}

C {nfet.sym} 640 -100 0 0 {name=N1 l=20n nfin=256}
C {lab_pin.sym} 660 -100 0 1 {name=l9 lab=VSS}
T {256 fins a side set the
loop offset near 1.8 mV sigma} 610 -160 0 1 0.2 0.2 {}
C {nfet.sym} 960 -100 0 1 {name=N2 l=20n nfin=256}
C {lab_pin.sym} 940 -100 0 0 {name=l10 lab=VSS}
T {matches the other side} 985 -112 0 0 0.2 0.2 {}
N 660 -70 660 -50 {lab=TP1P}
N 940 -70 940 -50 {lab=TP1N}
C {lab_pin.sym} 660 -50 0 0 {name=l11 lab=TP1P}
C {lab_pin.sym} 940 -50 0 1 {name=l12 lab=TP1N}
C {res.sym} 660 -20 0 0 {name=R3 value="\{1.5k*res_scale\}" m=1}
T {shared tail keeps tail mismatch
out of the loop offset} 645 0 0 1 0.2 0.2 {}
C {res.sym} 940 -20 0 0 {name=R4 value="\{1.5k*res_scale\}" m=1}
T {matches the other side} 925 -5 0 1 0.2 0.2 {}
N 660 10 660 40 {lab=TP1}
N 660 40 800 40 {lab=TP1}
N 800 40 940 40 {lab=TP1}
N 940 10 940 40 {lab=TP1}
N 800 40 800 60 {lab=TP1}
C {lab_pin.sym} 800 60 0 1 {name=l13 lab=TP1}
C {nfet.sym} 780 90 0 0 {name=N3 l=20n nfin=4}
C {lab_pin.sym} 800 90 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 800 120 0 0 {name=l15 lab=VSS}
T {4 fins, 11 uA a side} 850 100 0 0 0.2 0.2 {}
N 760 90 760 340 {lab=VBN}

T {injection pair} 1420 -380 0 0 0.3 0.3 {}
C {nfet.sym} 1300 -100 0 0 {name=N4 l=20n nfin=144}
C {lab_pin.sym} 1320 -100 0 1 {name=l16 lab=VSS}
T {144 fins, twice the input
pair at the same density} 1370 -160 0 0 0.2 0.2 {}
C {nfet.sym} 1700 -100 0 1 {name=N5 l=20n nfin=144}
C {lab_pin.sym} 1680 -100 0 0 {name=l17 lab=VSS}
T {matches the other side} 1640 -125 0 1 0.2 0.2 {}
N 1320 -260 1320 -130 {lab=INJP}
N 1680 -220 1680 -130 {lab=INJN}
N 1320 -70 1320 -50 {lab=TIP}
N 1680 -70 1680 -50 {lab=TIN}
C {lab_pin.sym} 1320 -50 0 0 {name=l18 lab=TIP}
C {lab_pin.sym} 1680 -50 0 1 {name=l19 lab=TIN}
C {res.sym} 1320 -20 0 0 {name=R7 value="\{250*res_scale\}" m=1}
T {degeneration as in the input
pair, 34 mV drop} 1335 5 0 0 0.2 0.2 {}
C {res.sym} 1680 -20 0 0 {name=R8 value="\{250*res_scale\}" m=1}
T {matches the other side} 1665 -30 0 1 0.2 0.2 {}
N 1320 10 1320 40 {lab=TI}
N 1320 40 1500 40 {lab=TI}
N 1500 40 1680 40 {lab=TI}
N 1680 10 1680 40 {lab=TI}
N 1500 40 1500 60 {lab=TI}
C {lab_pin.sym} 1500 40 0 0 {name=l20 lab=TI}
C {nfet.sym} 1480 90 0 0 {name=N6 l=20n nfin=96}
C {lab_pin.sym} 1460 90 0 0 {name=l21 lab=EN}
C {lab_pin.sym} 1500 90 0 1 {name=l22 lab=VSS}
T {96 fins above the tail, so
the tail stays an exact mirror} 1550 80 0 0 0.2 0.2 {}
N 1500 120 1500 140 {lab=TS}
C {lab_pin.sym} 1500 140 0 1 {name=l23 lab=TS}
C {nfet.sym} 1480 170 0 0 {name=N7 l=20n nfin=48}
C {lab_pin.sym} 1500 170 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 1500 200 0 0 {name=l25 lab=VSS}
T {48 fins give 134 uA a side} 1550 165 0 0 0.2 0.2 {}
N 1460 170 1460 340 {lab=VBN}

T {idle current while disabled} 1880 -380 0 0 0.3 0.3 {}
N 1320 -260 1900 -260 {lab=INJP}
N 1900 -260 2240 -260 {lab=INJP}
N 1680 -220 2080 -220 {lab=INJN}
N 2080 -220 2240 -220 {lab=INJN}
N 1900 -260 1900 -130 {lab=INJP}
N 2080 -220 2080 -130 {lab=INJN}
C {nfet.sym} 1880 -100 0 0 {name=N8 l=20n nfin=48}
C {lab_pin.sym} 1860 -100 0 0 {name=l26 lab=ENB}
C {lab_pin.sym} 1900 -100 0 1 {name=l27 lab=VSS}
T {take the tail current while
EN is low so n0 keeps
its bias} 1910 -205 0 0 0.2 0.2 {}
C {nfet.sym} 2100 -100 0 1 {name=N9 l=20n nfin=48}
C {lab_pin.sym} 2120 -100 0 1 {name=l28 lab=ENB}
C {lab_pin.sym} 2080 -100 0 0 {name=l29 lab=VSS}
T {matches the other side} 2140 -60 0 0 0.2 0.2 {}
N 1900 -70 1900 -20 {lab=TD}
N 1900 -20 1990 -20 {lab=TD}
N 1990 -20 2080 -20 {lab=TD}
N 2080 -70 2080 -20 {lab=TD}
N 1990 -20 1990 0 {lab=TD}
C {lab_pin.sym} 1990 0 0 1 {name=l30 lab=TD}
C {nfet.sym} 1970 30 0 0 {name=N10 l=20n nfin=48}
C {lab_pin.sym} 1990 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1990 60 0 0 {name=l32 lab=VSS}
T {48 fins, same current
as the injection tail} 2050 25 0 0 0.2 0.2 {}
N 1950 30 1950 340 {lab=VBN}

N 0 340 760 340 {lab=VBN}
N 760 340 1460 340 {lab=VBN}
N 1460 340 1950 340 {lab=VBN}

T {enable inverter} 20 400 0 0 0.3 0.3 {}
N 0 500 160 500 {lab=EN}
N 160 460 160 500 {lab=EN}
N 160 500 160 540 {lab=EN}
N 160 460 180 460 {lab=EN}
N 160 540 180 540 {lab=EN}
C {pfet.sym} 200 460 2 1 {name=N11 l=20n nfin=1}
C {lab_pin.sym} 220 430 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 220 460 0 1 {name=l34 lab=VDD}
T {1 fin, static EN level} 300 430 0 0 0.2 0.2 {}
C {nfet.sym} 200 540 0 0 {name=N12 l=20n nfin=1}
C {lab_pin.sym} 220 570 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 220 540 0 1 {name=l36 lab=VSS}
T {1 fin, static EN level} 300 555 0 0 0.2 0.2 {}
N 220 490 220 500 {lab=ENB}
N 220 500 220 510 {lab=ENB}
N 220 500 300 500 {lab=ENB}
C {lab_pin.sym} 300 500 0 1 {name=l37 lab=ENB}

T {wire loads} 500 400 0 0 0.3 0.3 {}
C {capa.sym} 520 520 0 0 {name=C3 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 520 490 0 0 {name=l38 lab=FP}
C {lab_pin.sym} 520 550 0 0 {name=l39 lab=VSS}
C {capa.sym} 660 520 0 0 {name=C4 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 660 490 0 0 {name=l40 lab=FN}
C {lab_pin.sym} 660 550 0 0 {name=l41 lab=VSS}
C {capa.sym} 800 520 0 0 {name=C5 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 800 490 0 0 {name=l42 lab=AP}
C {lab_pin.sym} 800 550 0 0 {name=l43 lab=VSS}
C {capa.sym} 940 520 0 0 {name=C6 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 940 490 0 0 {name=l44 lab=AN}
C {lab_pin.sym} 940 550 0 0 {name=l45 lab=VSS}
C {capa.sym} 1080 520 0 0 {name=C7 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1080 490 0 0 {name=l46 lab=TP1P}
C {lab_pin.sym} 1080 550 0 0 {name=l47 lab=VSS}
C {capa.sym} 520 680 0 0 {name=C8 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 520 650 0 0 {name=l48 lab=TP1N}
C {lab_pin.sym} 520 710 0 0 {name=l49 lab=VSS}
C {capa.sym} 660 680 0 0 {name=C9 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 660 650 0 0 {name=l50 lab=TP1}
C {lab_pin.sym} 660 710 0 0 {name=l51 lab=VSS}
C {capa.sym} 800 680 0 0 {name=C10 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 800 650 0 0 {name=l52 lab=TIP}
C {lab_pin.sym} 800 710 0 0 {name=l53 lab=VSS}
C {capa.sym} 940 680 0 0 {name=C11 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 940 650 0 0 {name=l54 lab=TIN}
C {lab_pin.sym} 940 710 0 0 {name=l55 lab=VSS}
C {capa.sym} 1080 680 0 0 {name=C12 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1080 650 0 0 {name=l56 lab=TI}
C {lab_pin.sym} 1080 710 0 0 {name=l57 lab=VSS}
C {capa.sym} 520 840 0 0 {name=C13 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 520 810 0 0 {name=l58 lab=TS}
C {lab_pin.sym} 520 870 0 0 {name=l59 lab=VSS}
C {capa.sym} 660 840 0 0 {name=C14 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 660 810 0 0 {name=l60 lab=TD}
C {lab_pin.sym} 660 870 0 0 {name=l61 lab=VSS}
C {capa.sym} 800 840 0 0 {name=C15 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 800 810 0 0 {name=l62 lab=ENB}
C {lab_pin.sym} 800 870 0 0 {name=l63 lab=VSS}
C {capa.sym} 940 840 0 0 {name=C16 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 940 810 0 0 {name=l64 lab=INJP}
C {lab_pin.sym} 940 870 0 0 {name=l65 lab=VSS}
C {capa.sym} 1080 840 0 0 {name=C17 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1080 810 0 0 {name=l66 lab=INJN}
C {lab_pin.sym} 1080 870 0 0 {name=l67 lab=VSS}
