v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain_afb.sch  third-order interleaving active feedback gain stage} 0 -820 0 0 0.4 0.4 {}
T {Interleaving active feedback after "4-channel, 40 Gb/s front-end amplifier for parallel optical receiver in 0.18 um CMOS", section 2.2} 0 -785 0 0 0.25 0.25 {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} 0 -260 0 0 {name=p2 lab=INN}
C {opin.sym} 5200 -380 0 0 {name=p3 lab=OUTP}
C {opin.sym} 5200 -440 0 0 {name=p4 lab=OUTN}
C {iopin.sym} 0 -300 0 1 {name=p5 lab=INJP}
C {iopin.sym} 0 -340 0 1 {name=p6 lab=INJN}
C {ipin.sym} 0 420 0 0 {name=p7 lab=CAL}
C {iopin.sym} 0 120 0 1 {name=p8 lab=VBN}
C {iopin.sym} 0 -580 0 1 {name=p9 lab=VDD}
C {iopin.sym} 0 620 0 1 {name=p10 lab=VSS}

N 0 -580 370 -580 {lab=VDD}
N 370 -580 630 -580 {lab=VDD}
N 630 -580 2770 -580 {lab=VDD}
N 2770 -580 3030 -580 {lab=VDD}
N 3030 -580 3970 -580 {lab=VDD}
N 3970 -580 4230 -580 {lab=VDD}
N 4230 -580 4570 -580 {lab=VDD}
N 4570 -580 4830 -580 {lab=VDD}

N 0 120 560 120 {lab=VBN}
N 560 120 1760 120 {lab=VBN}
N 1760 120 2300 120 {lab=VBN}
N 2300 120 2860 120 {lab=VBN}
N 2860 120 3500 120 {lab=VBN}
N 3500 120 4060 120 {lab=VBN}
N 4060 120 4660 120 {lab=VBN}

T {input pair into n0} 300 -700 0 0 0.3 0.3 {}
N 0 -200 60 -200 {lab=INP}
N 60 -200 120 -200 {lab=INP}
N 120 -200 330 -200 {lab=INP}
N 0 -260 60 -260 {lab=INN}
N 60 -260 800 -260 {lab=INN}
N 800 -260 800 -200 {lab=INN}
C {nfet.sym} 40 -230 2 1 {name=N4 l=20n nfin=16}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=CAL}
C {lab_pin.sym} 60 -230 0 1 {name=l2 lab=VSS}
T {16 fins, weak at 0.5 V, so
the tails are steered too} 110 -250 0 0 0.2 0.2 {}
N 120 -200 120 70 {lab=INP}
N 120 70 1370 70 {lab=INP}
N 1370 70 1370 -200 {lab=INP}
N 1270 -200 1370 -200 {lab=INP}

N 0 -340 370 -340 {lab=INJN}
N 0 -300 630 -300 {lab=INJP}
N 370 -580 370 -520 {lab=VDD}
N 630 -580 630 -520 {lab=VDD}
C {res.sym} 370 -490 0 0 {name=R4 value="\{810*res_scale\}" m=1}
T {matches the other side} 355 -495 0 1 0.2 0.2 {}
C {res.sym} 630 -490 0 0 {name=R3 value="\{810*res_scale\}" m=1}
T {0.19 V drop with input, feedback
and dcoc currents} 740 -505 0 0 0.2 0.2 {}
N 370 -460 370 -340 {lab=INJN}
N 370 -340 370 -230 {lab=INJN}
N 630 -460 630 -300 {lab=INJP}
N 630 -300 630 -230 {lab=INJP}
C {nfet.sym} 350 -200 0 0 {name=N1 l=20n nfin=144}
C {lab_pin.sym} 370 -200 0 1 {name=l3 lab=VSS}
T {144 fins at 0.5 uA
a fin for offset
and headroom} 355 -180 0 1 0.2 0.2 {}
C {nfet.sym} 650 -200 0 1 {name=N2 l=20n nfin=144}
C {lab_pin.sym} 630 -200 0 0 {name=l4 lab=VSS}
T {matches the other side} 680 -185 0 0 0.2 0.2 {}
N 670 -200 800 -200 {lab=INN}
N 800 -200 930 -200 {lab=INN}
N 370 -170 370 -140 {lab=TINP}
N 630 -170 630 -140 {lab=TINN}
C {lab_pin.sym} 370 -140 0 1 {name=l5 lab=TINP}
C {lab_pin.sym} 630 -140 0 0 {name=l6 lab=TINN}
C {res.sym} 370 -110 0 0 {name=R1 value="\{250*res_scale\}" m=1}
T {sets G and linear
range, 17 mV drop} 355 -120 0 1 0.2 0.2 {}
C {res.sym} 630 -110 0 0 {name=R2 value="\{250*res_scale\}" m=1}
T {matches the other side} 645 -80 0 0 0.2 0.2 {}
N 370 -80 370 -50 {lab=TIN}
N 370 -50 500 -50 {lab=TIN}
N 500 -50 630 -50 {lab=TIN}
N 630 -80 630 -50 {lab=TIN}
N 500 -50 500 -30 {lab=TIN}
C {lab_pin.sym} 500 -30 0 1 {name=l7 lab=TIN}
C {nfet.sym} 480 0 0 0 {name=N3 l=20n nfin=24}
C {lab_pin.sym} 500 0 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 500 30 0 0 {name=l9 lab=VSS}
T {24 fins give 67 uA a side} 545 -5 0 0 0.2 0.2 {}
N 460 0 460 245 {lab=GIN}

T {replica of the input pair} 900 -700 0 0 0.3 0.3 {}
T {Never biased, with drains crossed. Under CAL the off pair still passes the CTLE output into n0 through its gate-drain
capacitance and by conducting at the signal peaks, because its source floats. The replica carries the same currents
into the opposite side.} 900 -675 0 0 0.2 0.2 {}
N 370 -340 970 -340 {lab=INJN}
N 630 -300 1230 -300 {lab=INJP}
N 970 -340 970 -230 {lab=INJN}
N 1230 -300 1230 -230 {lab=INJP}
C {nfet.sym} 950 -200 0 0 {name=N32 l=20n nfin=144}
C {lab_pin.sym} 970 -200 0 1 {name=l10 lab=VSS}
T {matches the other side} 955 -165 0 1 0.2 0.2 {}
C {nfet.sym} 1250 -200 0 1 {name=N31 l=20n nfin=144}
C {lab_pin.sym} 1230 -200 0 0 {name=l11 lab=VSS}
T {144 fins copy N1,
drain crossed} 1245 -185 0 0 0.2 0.2 {}
N 970 -170 970 -140 {lab=TRN}
N 1230 -170 1230 -140 {lab=TRP}
C {lab_pin.sym} 970 -140 0 1 {name=l12 lab=TRN}
C {lab_pin.sym} 1230 -140 0 0 {name=l13 lab=TRP}
C {res.sym} 970 -110 0 0 {name=R21 value="\{250*res_scale\}" m=1}
T {matches the other side} 955 -120 0 1 0.2 0.2 {}
C {res.sym} 1230 -110 0 0 {name=R20 value="\{250*res_scale\}" m=1}
T {copies R1, so the
sources move alike} 1245 -80 0 0 0.2 0.2 {}
N 970 -80 970 -50 {lab=TR}
N 970 -50 1100 -50 {lab=TR}
N 1100 -50 1230 -50 {lab=TR}
N 1230 -80 1230 -50 {lab=TR}
N 1100 -50 1100 -30 {lab=TR}
C {lab_pin.sym} 1100 -30 0 1 {name=l14 lab=TR}
C {nfet.sym} 1080 0 0 0 {name=N33 l=20n nfin=24}
C {lab_pin.sym} 1060 0 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 1100 30 0 0 {name=l17 lab=VSS}
T {24 fins, always off, leaks
as the idle tail N3} 1145 -5 0 0 0.2 0.2 {}

T {calibration steering} 1500 -700 0 0 0.3 0.3 {}
N 970 -340 1570 -340 {lab=INJN}
N 1230 -300 1830 -300 {lab=INJP}
N 1570 -340 1570 -230 {lab=INJN}
N 1830 -300 1830 -230 {lab=INJP}
C {nfet.sym} 1550 -200 0 0 {name=N6 l=20n nfin=24}
C {lab_pin.sym} 1530 -200 0 0 {name=l18 lab=CAL}
C {lab_pin.sym} 1570 -200 0 1 {name=l19 lab=VSS}
T {matches the other side} 1555 -170 0 1 0.2 0.2 {}
C {nfet.sym} 1850 -200 0 1 {name=N5 l=20n nfin=24}
C {lab_pin.sym} 1870 -200 0 1 {name=l20 lab=CAL}
C {lab_pin.sym} 1830 -200 0 0 {name=l21 lab=VSS}
T {24 fins take the input current
while CAL is high} 1845 -170 0 0 0.2 0.2 {}
N 1570 -170 1570 -50 {lab=TDUMP}
N 1570 -50 1700 -50 {lab=TDUMP}
N 1700 -50 1830 -50 {lab=TDUMP}
N 1830 -170 1830 -50 {lab=TDUMP}
N 1700 -50 1700 -30 {lab=TDUMP}
C {lab_pin.sym} 1700 -30 0 1 {name=l22 lab=TDUMP}
C {nfet.sym} 1680 0 0 0 {name=N7 l=20n nfin=24}
C {lab_pin.sym} 1700 0 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1700 30 0 0 {name=l24 lab=VSS}
T {24 fins, same current
as the input tail} 1745 -5 0 0 0.2 0.2 {}
N 1660 0 1660 245 {lab=GDUMP}

T {calibration switches} 20 165 0 0 0.3 0.3 {}
N 560 120 560 170 {lab=VBN}
C {nfet.sym} 540 200 0 0 {name=N8 l=20n nfin=1}
C {lab_pin.sym} 520 200 0 0 {name=l25 lab=CALB}
C {lab_pin.sym} 560 200 0 1 {name=l26 lab=VSS}
T {1 fin passes VBN to
the active tail gate} 620 185 0 0 0.2 0.2 {}
N 560 230 560 245 {lab=GIN}
N 560 245 560 260 {lab=GIN}
N 460 245 560 245 {lab=GIN}
C {lab_pin.sym} 460 245 0 0 {name=l27 lab=GIN}
C {nfet.sym} 540 290 0 0 {name=N9 l=20n nfin=1}
C {lab_pin.sym} 520 290 0 0 {name=l28 lab=CAL}
C {lab_pin.sym} 560 290 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 560 320 0 0 {name=l30 lab=VSS}
T {1 fin holds the
idle tail off} 620 280 0 0 0.2 0.2 {}

N 1760 120 1760 170 {lab=VBN}
C {nfet.sym} 1740 200 0 0 {name=N10 l=20n nfin=1}
C {lab_pin.sym} 1720 200 0 0 {name=l31 lab=CAL}
C {lab_pin.sym} 1760 200 0 1 {name=l32 lab=VSS}
T {1 fin passes VBN to
the active tail gate} 1820 185 0 0 0.2 0.2 {}
N 1760 230 1760 245 {lab=GDUMP}
N 1760 245 1760 260 {lab=GDUMP}
N 1660 245 1760 245 {lab=GDUMP}
C {lab_pin.sym} 1660 245 0 0 {name=l33 lab=GDUMP}
C {nfet.sym} 1740 290 0 0 {name=N11 l=20n nfin=1}
C {lab_pin.sym} 1720 290 0 0 {name=l34 lab=CALB}
C {lab_pin.sym} 1760 290 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1760 320 0 0 {name=l36 lab=VSS}
T {1 fin holds the
idle tail off} 1820 280 0 0 0.2 0.2 {}

N 0 420 160 420 {lab=CAL}
N 160 380 160 420 {lab=CAL}
N 160 420 160 460 {lab=CAL}
N 160 380 180 380 {lab=CAL}
N 160 460 180 460 {lab=CAL}
C {pfet.sym} 200 380 2 1 {name=N12 l=20n nfin=1}
C {lab_pin.sym} 220 350 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 220 380 0 1 {name=l38 lab=VDD}
T {1 fin, static CAL level} 290 355 0 0 0.2 0.2 {}
C {nfet.sym} 200 460 0 0 {name=N13 l=20n nfin=1}
C {lab_pin.sym} 220 490 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 220 460 0 1 {name=l40 lab=VSS}
T {1 fin, static CAL level} 290 465 0 0 0.2 0.2 {}
N 220 410 220 420 {lab=CALB}
N 220 420 220 430 {lab=CALB}
N 220 420 300 420 {lab=CALB}
C {lab_pin.sym} 300 420 0 1 {name=l41 lab=CALB}

T {feedback n2 to n0} 2200 -700 0 0 0.3 0.3 {}
N 1570 -340 2170 -340 {lab=INJN}
N 1830 -300 2430 -300 {lab=INJP}
N 2170 -340 2170 -230 {lab=INJN}
N 2430 -300 2430 -230 {lab=INJP}
C {nfet.sym} 2150 -200 0 0 {name=N15 l=20n nfin=48}
C {lab_pin.sym} 2130 -200 0 0 {name=l42 lab=N2N}
C {lab_pin.sym} 2170 -200 0 1 {name=l43 lab=VSS}
T {matches the other side} 2155 -180 0 1 0.2 0.2 {}
C {nfet.sym} 2450 -200 0 1 {name=N14 l=20n nfin=48}
C {lab_pin.sym} 2470 -200 0 1 {name=l44 lab=N2P}
C {lab_pin.sym} 2430 -200 0 0 {name=l45 lab=VSS}
T {48 fins keep the tails above
0.15 V at full swing} 2445 -180 0 0 0.2 0.2 {}
N 2170 -170 2170 -70 {lab=TF0N}
N 2170 -70 2170 -30 {lab=TF0N}
N 2430 -170 2430 -130 {lab=TF0P}
N 2430 -130 2430 -30 {lab=TF0P}
C {lab_pin.sym} 2170 -70 0 0 {name=l46 lab=TF0N}
C {lab_pin.sym} 2430 -130 0 1 {name=l47 lab=TF0P}
N 2170 -70 2300 -70 {lab=TF0N}
N 2300 -130 2430 -130 {lab=TF0P}
C {res.sym} 2300 -100 0 0 {name=R5 value="\{7k*res_scale\}" m=1}
T {sets Af into n0 and
holds it over corners} 2215 -165 0 0 0.2 0.2 {}
C {nfet.sym} 2190 0 0 1 {name=N17 l=20n nfin=6}
C {lab_pin.sym} 2170 0 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 2170 30 0 0 {name=l49 lab=VSS}
T {matches the other side} 2130 -5 0 1 0.2 0.2 {}
C {nfet.sym} 2410 0 0 0 {name=N16 l=20n nfin=6}
C {lab_pin.sym} 2430 0 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 2430 30 0 1 {name=l51 lab=VSS}
T {6 fins, 34 uA a side} 2470 -5 0 0 0.2 0.2 {}
N 2210 0 2300 0 {lab=VBN}
N 2300 0 2390 0 {lab=VBN}
N 2300 0 2300 120 {lab=VBN}

T {stage n0 to n1} 2800 -700 0 0 0.3 0.3 {}
N 2170 -340 3090 -340 {lab=INJN}
N 2430 -300 2730 -300 {lab=INJP}
N 2730 -300 2730 -200 {lab=INJP}
N 3090 -340 3090 -200 {lab=INJN}
N 3070 -200 3090 -200 {lab=INJN}
N 2770 -580 2770 -520 {lab=VDD}
N 3030 -580 3030 -520 {lab=VDD}
C {res.sym} 2770 -490 0 0 {name=R9 value="\{1.89k*res_scale\}" m=1}
T {matches the other side} 2755 -495 0 1 0.2 0.2 {}
C {res.sym} 3030 -490 0 0 {name=R8 value="\{1.89k*res_scale\}" m=1}
T {0.19 V drop with forward
and feedback currents} 3140 -505 0 0 0.2 0.2 {}
N 2770 -460 2770 -420 {lab=N1N}
N 2770 -420 2770 -230 {lab=N1N}
N 3030 -460 3030 -380 {lab=N1P}
N 3030 -380 3030 -230 {lab=N1P}
C {lab_pin.sym} 2770 -420 0 0 {name=l52 lab=N1N}
C {lab_pin.sym} 3030 -380 0 0 {name=l53 lab=N1P}
C {nfet.sym} 2750 -200 0 0 {name=N18 l=20n nfin=72}
C {lab_pin.sym} 2770 -200 0 1 {name=l54 lab=VSS}
T {72 fins at 0.9 uA a fin} 2755 -180 0 1 0.2 0.2 {}
C {nfet.sym} 3050 -200 0 1 {name=N19 l=20n nfin=72}
C {lab_pin.sym} 3030 -200 0 0 {name=l55 lab=VSS}
T {matches the other side} 3045 -180 0 0 0.2 0.2 {}
N 2770 -170 2770 -140 {lab=T1P}
N 3030 -170 3030 -140 {lab=T1N}
C {lab_pin.sym} 2770 -140 0 1 {name=l56 lab=T1P}
C {lab_pin.sym} 3030 -140 0 0 {name=l57 lab=T1N}
C {res.sym} 2770 -110 0 0 {name=R6 value="\{450*res_scale\}" m=1}
T {sets A1, 30 mV drop} 2755 -120 0 1 0.2 0.2 {}
C {res.sym} 3030 -110 0 0 {name=R7 value="\{450*res_scale\}" m=1}
T {matches the other side} 3045 -80 0 0 0.2 0.2 {}
N 2770 -80 2770 -50 {lab=T1}
N 2770 -50 2900 -50 {lab=T1}
N 2900 -50 3030 -50 {lab=T1}
N 3030 -80 3030 -50 {lab=T1}
N 2900 -50 2900 -30 {lab=T1}
C {lab_pin.sym} 2900 -30 0 1 {name=l58 lab=T1}
C {nfet.sym} 2880 0 0 0 {name=N20 l=20n nfin=24}
C {lab_pin.sym} 2900 0 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 2900 30 0 0 {name=l60 lab=VSS}
T {24 fins give 67 uA a side} 2945 -5 0 0 0.2 0.2 {}
N 2860 0 2860 120 {lab=VBN}

T {feedback n3 to n1} 3400 -700 0 0 0.3 0.3 {}
N 2770 -420 3370 -420 {lab=N1N}
N 3030 -380 3630 -380 {lab=N1P}
N 3370 -420 3370 -230 {lab=N1N}
N 3630 -380 3630 -230 {lab=N1P}
C {nfet.sym} 3350 -200 0 0 {name=N22 l=20n nfin=72}
C {lab_pin.sym} 3330 -200 0 0 {name=l61 lab=OUTN}
C {lab_pin.sym} 3370 -200 0 1 {name=l62 lab=VSS}
T {matches the other side} 3355 -180 0 1 0.2 0.2 {}
C {nfet.sym} 3650 -200 0 1 {name=N21 l=20n nfin=72}
C {lab_pin.sym} 3670 -200 0 1 {name=l63 lab=OUTP}
C {lab_pin.sym} 3630 -200 0 0 {name=l64 lab=VSS}
T {72 fins keep the tails above
0.15 V at full swing} 3645 -180 0 0 0.2 0.2 {}
N 3370 -170 3370 -70 {lab=TF1N}
N 3370 -70 3370 -30 {lab=TF1N}
N 3630 -170 3630 -130 {lab=TF1P}
N 3630 -130 3630 -30 {lab=TF1P}
C {lab_pin.sym} 3370 -70 0 0 {name=l65 lab=TF1N}
C {lab_pin.sym} 3630 -130 0 1 {name=l66 lab=TF1P}
N 3370 -70 3500 -70 {lab=TF1N}
N 3500 -130 3630 -130 {lab=TF1P}
C {res.sym} 3500 -100 0 0 {name=R10 value="\{10k*res_scale\}" m=1}
T {sets Af into n1 and
holds it over corners} 3415 -165 0 0 0.2 0.2 {}
C {nfet.sym} 3390 0 0 1 {name=N24 l=20n nfin=6}
C {lab_pin.sym} 3370 0 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 3370 30 0 0 {name=l68 lab=VSS}
T {matches the other side} 3330 -5 0 1 0.2 0.2 {}
C {nfet.sym} 3610 0 0 0 {name=N23 l=20n nfin=6}
C {lab_pin.sym} 3630 0 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 3630 30 0 1 {name=l70 lab=VSS}
T {6 fins, 34 uA a side} 3670 -5 0 0 0.2 0.2 {}
N 3410 0 3500 0 {lab=VBN}
N 3500 0 3590 0 {lab=VBN}
N 3500 0 3500 120 {lab=VBN}

T {stage n1 to n2} 4000 -700 0 0 0.3 0.3 {}
N 3370 -420 4290 -420 {lab=N1N}
N 3630 -380 3930 -380 {lab=N1P}
N 3930 -380 3930 -200 {lab=N1P}
N 4290 -420 4290 -200 {lab=N1N}
N 4270 -200 4290 -200 {lab=N1N}
N 3970 -580 3970 -520 {lab=VDD}
N 4230 -580 4230 -520 {lab=VDD}
C {res.sym} 3970 -490 0 0 {name=R14 value="\{2.83k*res_scale\}" m=1}
T {matches the other side} 3955 -495 0 1 0.2 0.2 {}
C {res.sym} 4230 -490 0 0 {name=R13 value="\{2.83k*res_scale\}" m=1}
T {0.19 V drop at 67 uA} 4245 -455 0 0 0.2 0.2 {}
N 3970 -460 3970 -340 {lab=N2N}
N 3970 -340 3970 -230 {lab=N2N}
N 4230 -460 4230 -300 {lab=N2P}
N 4230 -300 4230 -230 {lab=N2P}
C {lab_pin.sym} 3970 -340 0 0 {name=l71 lab=N2N}
C {lab_pin.sym} 4230 -300 0 0 {name=l72 lab=N2P}
C {nfet.sym} 3950 -200 0 0 {name=N25 l=20n nfin=72}
C {lab_pin.sym} 3970 -200 0 1 {name=l73 lab=VSS}
T {72 fins at 0.9 uA a fin} 3955 -180 0 1 0.2 0.2 {}
C {nfet.sym} 4250 -200 0 1 {name=N26 l=20n nfin=72}
C {lab_pin.sym} 4230 -200 0 0 {name=l74 lab=VSS}
T {matches the other side} 4245 -180 0 0 0.2 0.2 {}
N 3970 -170 3970 -140 {lab=T2P}
N 4230 -170 4230 -140 {lab=T2N}
C {lab_pin.sym} 3970 -140 0 1 {name=l75 lab=T2P}
C {lab_pin.sym} 4230 -140 0 0 {name=l76 lab=T2N}
C {res.sym} 3970 -110 0 0 {name=R11 value="\{625*res_scale\}" m=1}
T {sets A2, 42 mV drop} 3955 -120 0 1 0.2 0.2 {}
C {res.sym} 4230 -110 0 0 {name=R12 value="\{625*res_scale\}" m=1}
T {matches the other side} 4245 -80 0 0 0.2 0.2 {}
N 3970 -80 3970 -50 {lab=T2}
N 3970 -50 4100 -50 {lab=T2}
N 4100 -50 4230 -50 {lab=T2}
N 4230 -80 4230 -50 {lab=T2}
N 4100 -50 4100 -30 {lab=T2}
C {lab_pin.sym} 4100 -30 0 1 {name=l77 lab=T2}
C {nfet.sym} 4080 0 0 0 {name=N27 l=20n nfin=24}
C {lab_pin.sym} 4100 0 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 4100 30 0 0 {name=l79 lab=VSS}
T {24 fins give 67 uA a side} 4145 -5 0 0 0.2 0.2 {}
N 4060 0 4060 120 {lab=VBN}

T {stage n2 to n3} 4600 -700 0 0 0.3 0.3 {}
N 3970 -340 4890 -340 {lab=N2N}
N 4230 -300 4530 -300 {lab=N2P}
N 4530 -300 4530 -200 {lab=N2P}
N 4890 -340 4890 -200 {lab=N2N}
N 4870 -200 4890 -200 {lab=N2N}
N 4570 -580 4570 -520 {lab=VDD}
N 4830 -580 4830 -520 {lab=VDD}
C {res.sym} 4570 -490 0 0 {name=R18 value="\{1.42k*res_scale\}" m=1}
T {matches the other side} 4555 -495 0 1 0.2 0.2 {}
C {res.sym} 4830 -490 0 0 {name=R17 value="\{1.42k*res_scale\}" m=1}
T {0.19 V drop at 134 uA} 4940 -510 0 0 0.2 0.2 {}
N 4570 -460 4570 -440 {lab=OUTN}
N 4570 -440 4570 -230 {lab=OUTN}
N 4830 -460 4830 -380 {lab=OUTP}
N 4830 -380 4830 -230 {lab=OUTP}
N 4570 -440 5000 -440 {lab=OUTN}
N 5000 -440 5200 -440 {lab=OUTN}
N 4830 -380 5000 -380 {lab=OUTP}
N 5000 -380 5200 -380 {lab=OUTP}
C {res.sym} 5000 -410 2 0 {name=R19 value="\{2.5k*res_scale\}" m=1}
T {limits the output to 0.3 to
0.45 Vppd over corners} 5015 -430 0 0 0.2 0.2 {}
C {nfet.sym} 4550 -200 0 0 {name=N28 l=20n nfin=96}
C {lab_pin.sym} 4570 -200 0 1 {name=l80 lab=VSS}
T {96 fins drive both
summer input pairs} 4555 -180 0 1 0.2 0.2 {}
C {nfet.sym} 4850 -200 0 1 {name=N29 l=20n nfin=96}
C {lab_pin.sym} 4830 -200 0 0 {name=l81 lab=VSS}
T {matches the other side} 4845 -180 0 0 0.2 0.2 {}
N 4570 -170 4570 -140 {lab=T3P}
N 4830 -170 4830 -140 {lab=T3N}
C {lab_pin.sym} 4570 -140 0 1 {name=l82 lab=T3P}
C {lab_pin.sym} 4830 -140 0 0 {name=l83 lab=T3N}
C {res.sym} 4570 -110 0 0 {name=R15 value="\{125*res_scale\}" m=1}
T {sets A3, 17 mV drop} 4555 -120 0 1 0.2 0.2 {}
C {res.sym} 4830 -110 0 0 {name=R16 value="\{125*res_scale\}" m=1}
T {matches the other side} 4845 -80 0 0 0.2 0.2 {}
N 4570 -80 4570 -50 {lab=T3}
N 4570 -50 4700 -50 {lab=T3}
N 4700 -50 4830 -50 {lab=T3}
N 4830 -80 4830 -50 {lab=T3}
N 4700 -50 4700 -30 {lab=T3}
C {lab_pin.sym} 4700 -30 0 1 {name=l84 lab=T3}
C {nfet.sym} 4680 0 0 0 {name=N30 l=20n nfin=48}
C {lab_pin.sym} 4700 0 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 4700 30 0 0 {name=l86 lab=VSS}
T {48 fins give 134 uA a side} 4745 -5 0 0 0.2 0.2 {}
N 4660 0 4660 120 {lab=VBN}

T {wire loads} 2080 190 0 0 0.3 0.3 {}
C {capa.sym} 2100 280 0 0 {name=C1 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2100 250 0 0 {name=l87 lab=INJP}
C {lab_pin.sym} 2100 310 0 0 {name=l88 lab=VSS}
C {capa.sym} 2240 280 0 0 {name=C2 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2240 250 0 0 {name=l89 lab=INJN}
C {lab_pin.sym} 2240 310 0 0 {name=l90 lab=VSS}
C {capa.sym} 2380 280 0 0 {name=C3 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2380 250 0 0 {name=l91 lab=N1P}
C {lab_pin.sym} 2380 310 0 0 {name=l92 lab=VSS}
C {capa.sym} 2520 280 0 0 {name=C4 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2520 250 0 0 {name=l93 lab=N1N}
C {lab_pin.sym} 2520 310 0 0 {name=l94 lab=VSS}
C {capa.sym} 2660 280 0 0 {name=C5 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2660 250 0 0 {name=l95 lab=N2P}
C {lab_pin.sym} 2660 310 0 0 {name=l96 lab=VSS}
C {capa.sym} 2800 280 0 0 {name=C6 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2800 250 0 0 {name=l97 lab=N2N}
C {lab_pin.sym} 2800 310 0 0 {name=l98 lab=VSS}
C {capa.sym} 2940 280 0 0 {name=C7 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2940 250 0 0 {name=l99 lab=OUTP}
C {lab_pin.sym} 2940 310 0 0 {name=l100 lab=VSS}
C {capa.sym} 3080 280 0 0 {name=C8 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 3080 250 0 0 {name=l101 lab=OUTN}
C {lab_pin.sym} 3080 310 0 0 {name=l102 lab=VSS}
C {capa.sym} 2100 440 0 0 {name=C9 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2100 410 0 0 {name=l103 lab=GIN}
C {lab_pin.sym} 2100 470 0 0 {name=l104 lab=VSS}
C {capa.sym} 2240 440 0 0 {name=C10 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2240 410 0 0 {name=l105 lab=GDUMP}
C {lab_pin.sym} 2240 470 0 0 {name=l106 lab=VSS}
C {capa.sym} 2380 440 0 0 {name=C11 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2380 410 0 0 {name=l107 lab=CALB}
C {lab_pin.sym} 2380 470 0 0 {name=l108 lab=VSS}
C {capa.sym} 2520 440 0 0 {name=C12 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2520 410 0 0 {name=l109 lab=TDUMP}
C {lab_pin.sym} 2520 470 0 0 {name=l110 lab=VSS}
C {capa.sym} 2660 440 0 0 {name=C13 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2660 410 0 0 {name=l111 lab=TINP}
C {lab_pin.sym} 2660 470 0 0 {name=l112 lab=VSS}
C {capa.sym} 2800 440 0 0 {name=C14 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2800 410 0 0 {name=l113 lab=TINN}
C {lab_pin.sym} 2800 470 0 0 {name=l114 lab=VSS}
C {capa.sym} 2940 440 0 0 {name=C15 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2940 410 0 0 {name=l115 lab=TIN}
C {lab_pin.sym} 2940 470 0 0 {name=l116 lab=VSS}
C {capa.sym} 3080 440 0 0 {name=C16 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 3080 410 0 0 {name=l117 lab=TF0P}
C {lab_pin.sym} 3080 470 0 0 {name=l118 lab=VSS}
C {capa.sym} 2100 600 0 0 {name=C17 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2100 570 0 0 {name=l119 lab=TF0N}
C {lab_pin.sym} 2100 630 0 0 {name=l120 lab=VSS}
C {capa.sym} 2240 600 0 0 {name=C18 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2240 570 0 0 {name=l121 lab=T1P}
C {lab_pin.sym} 2240 630 0 0 {name=l122 lab=VSS}
C {capa.sym} 2380 600 0 0 {name=C19 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2380 570 0 0 {name=l123 lab=T1N}
C {lab_pin.sym} 2380 630 0 0 {name=l124 lab=VSS}
C {capa.sym} 2520 600 0 0 {name=C20 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2520 570 0 0 {name=l125 lab=T1}
C {lab_pin.sym} 2520 630 0 0 {name=l126 lab=VSS}
C {capa.sym} 2660 600 0 0 {name=C21 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2660 570 0 0 {name=l127 lab=TF1P}
C {lab_pin.sym} 2660 630 0 0 {name=l128 lab=VSS}
C {capa.sym} 2800 600 0 0 {name=C22 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2800 570 0 0 {name=l129 lab=TF1N}
C {lab_pin.sym} 2800 630 0 0 {name=l130 lab=VSS}
C {capa.sym} 2940 600 0 0 {name=C23 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2940 570 0 0 {name=l131 lab=T2P}
C {lab_pin.sym} 2940 630 0 0 {name=l132 lab=VSS}
C {capa.sym} 3080 600 0 0 {name=C24 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 3080 570 0 0 {name=l133 lab=T2N}
C {lab_pin.sym} 3080 630 0 0 {name=l134 lab=VSS}
C {capa.sym} 2100 760 0 0 {name=C25 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2100 730 0 0 {name=l135 lab=T2}
C {lab_pin.sym} 2100 790 0 0 {name=l136 lab=VSS}
C {capa.sym} 2240 760 0 0 {name=C26 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2240 730 0 0 {name=l137 lab=T3P}
C {lab_pin.sym} 2240 790 0 0 {name=l138 lab=VSS}
C {capa.sym} 2380 760 0 0 {name=C27 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2380 730 0 0 {name=l139 lab=T3N}
C {lab_pin.sym} 2380 790 0 0 {name=l140 lab=VSS}
C {capa.sym} 2520 760 0 0 {name=C28 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2520 730 0 0 {name=l141 lab=T3}
C {lab_pin.sym} 2520 790 0 0 {name=l142 lab=VSS}
C {capa.sym} 2660 760 0 0 {name=C29 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2660 730 0 0 {name=l143 lab=TRP}
C {lab_pin.sym} 2660 790 0 0 {name=l144 lab=VSS}
C {capa.sym} 2800 760 0 0 {name=C30 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2800 730 0 0 {name=l145 lab=TRN}
C {lab_pin.sym} 2800 790 0 0 {name=l146 lab=VSS}
C {capa.sym} 2940 760 0 0 {name=C31 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2940 730 0 0 {name=l147 lab=TR}
C {lab_pin.sym} 2940 790 0 0 {name=l148 lab=VSS}
