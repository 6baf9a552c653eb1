v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {thr_dac.sch  error slicer threshold, differential R-2R DAC} -1300 -1000 0 0 0.4 0.4 {}
T {THP-THN is 0 at code 0 and rises by VDD/256 x 0.41 a code, 1.12 mV at tt, through two 9-bit R-2R ladders.} -1300 -930 0 0 0.25 0.25 {}
T {The P ladder takes the bits with its top leg at VDD, the N ladder the inverted bits with its top leg at VSS.} -1300 -906 0 0 0.25 0.25 {}
T {Their outputs sum to VDD at every code, so the common mode of THP and THN is fixed and code 0 gives THP = THN.} -1300 -882 0 0 0.25 0.25 {}
T {Only resistors set the weights, so the DAC is monotonic under threshold mismatch. The bit buffers carry 0.1 kohm.} -1300 -858 0 0 0.25 0.25 {}
T {The sink on VBN pulls X down by 0.1 V, so 60 mV of the common mode follows the summer's IR drop. The} -1300 -834 0 0 0.25 0.25 {}
T {common mode matches the summer output at tt and lies within 17 mV of it at the other corners.} -1300 -810 0 0 0.25 0.25 {}
C {ipin.sym} -1300 400 0 0 {name=p1 lab=T0}
C {ipin.sym} -1300 660 0 0 {name=p2 lab=T1}
C {ipin.sym} -1300 920 0 0 {name=p3 lab=T2}
C {ipin.sym} -1300 1180 0 0 {name=p4 lab=T3}
C {ipin.sym} -1300 1440 0 0 {name=p5 lab=T4}
C {ipin.sym} -1300 1700 0 0 {name=p6 lab=T5}
C {ipin.sym} -1300 1960 0 0 {name=p7 lab=T6}
C {ipin.sym} -1300 2220 0 0 {name=p8 lab=T7}
C {ipin.sym} -1300 300 0 0 {name=p9 lab=VBN}
C {iopin.sym} -1300 0 0 1 {name=p10 lab=VDD}
C {iopin.sym} -1300 2600 0 1 {name=p11 lab=VSS}
C {opin.sym} 4700 560 0 0 {name=p12 lab=THP}
C {opin.sym} 4700 640 0 0 {name=p13 lab=THN}
N -1300 0 4500 0 {lab=VDD}
N -1300 2600 4500 2600 {lab=VSS}
T {bit buffers} -1000 250 0 0 0.3 0.3 {}
C {pfet.sym} -1000 340 2 1 {name=N1 l=20n nfin=64}
C {nfet.sym} -1000 460 0 0 {name=N2 l=20n nfin=64}
C {lab_pin.sym} -980 310 3 0 {name=l1 lab=VDD}
C {lab_pin.sym} -980 340 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -980 490 1 0 {name=l3 lab=VSS}
C {lab_pin.sym} -980 460 0 1 {name=l4 lab=VSS}
N -1020 340 -1020 460 {lab=T0}
N -1300 400 -1020 400 {lab=T0}
N -980 370 -980 430 {lab=TB0}
N -980 400 -720 400 {lab=TB0}
C {lab_wire.sym} -820 400 0 0 {name=l5 lab=TB0}
T {0.11 kohm on, 0.14 % of a leg} -940 350 0 0 0.16 0.16 {}
T {0.08 kohm on, within 30 ohm of the pmos} -940 470 0 0 0.16 0.16 {}
C {pfet.sym} -700 340 2 1 {name=N3 l=20n nfin=64}
C {nfet.sym} -700 460 0 0 {name=N4 l=20n nfin=64}
C {lab_pin.sym} -680 310 3 0 {name=l6 lab=VDD}
C {lab_pin.sym} -680 340 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -680 490 1 0 {name=l8 lab=VSS}
C {lab_pin.sym} -680 460 0 1 {name=l9 lab=VSS}
N -720 340 -720 460 {lab=TB0}
N -680 370 -680 430 {lab=TD0}
N -680 400 -560 400 {lab=TD0}
C {lab_pin.sym} -560 400 0 1 {name=l10 lab=TD0}
T {as bit 0} -640 350 0 0 0.16 0.16 {}
T {as bit 0} -640 470 0 0 0.16 0.16 {}
C {pfet.sym} -1000 600 2 1 {name=N5 l=20n nfin=64}
C {nfet.sym} -1000 720 0 0 {name=N6 l=20n nfin=64}
C {lab_pin.sym} -980 570 3 0 {name=l11 lab=VDD}
C {lab_pin.sym} -980 600 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} -980 750 1 0 {name=l13 lab=VSS}
C {lab_pin.sym} -980 720 0 1 {name=l14 lab=VSS}
N -1020 600 -1020 720 {lab=T1}
N -1300 660 -1020 660 {lab=T1}
N -980 630 -980 690 {lab=TB1}
N -980 660 -720 660 {lab=TB1}
C {lab_wire.sym} -820 660 0 0 {name=l15 lab=TB1}
T {as bit 0} -940 610 0 0 0.16 0.16 {}
T {as bit 0} -940 730 0 0 0.16 0.16 {}
C {pfet.sym} -700 600 2 1 {name=N7 l=20n nfin=64}
C {nfet.sym} -700 720 0 0 {name=N8 l=20n nfin=64}
C {lab_pin.sym} -680 570 3 0 {name=l16 lab=VDD}
C {lab_pin.sym} -680 600 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -680 750 1 0 {name=l18 lab=VSS}
C {lab_pin.sym} -680 720 0 1 {name=l19 lab=VSS}
N -720 600 -720 720 {lab=TB1}
N -680 630 -680 690 {lab=TD1}
N -680 660 -560 660 {lab=TD1}
C {lab_pin.sym} -560 660 0 1 {name=l20 lab=TD1}
T {as bit 0} -640 610 0 0 0.16 0.16 {}
T {as bit 0} -640 730 0 0 0.16 0.16 {}
C {pfet.sym} -1000 860 2 1 {name=N9 l=20n nfin=64}
C {nfet.sym} -1000 980 0 0 {name=N10 l=20n nfin=64}
C {lab_pin.sym} -980 830 3 0 {name=l21 lab=VDD}
C {lab_pin.sym} -980 860 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} -980 1010 1 0 {name=l23 lab=VSS}
C {lab_pin.sym} -980 980 0 1 {name=l24 lab=VSS}
N -1020 860 -1020 980 {lab=T2}
N -1300 920 -1020 920 {lab=T2}
N -980 890 -980 950 {lab=TB2}
N -980 920 -720 920 {lab=TB2}
C {lab_wire.sym} -820 920 0 0 {name=l25 lab=TB2}
T {as bit 0} -940 870 0 0 0.16 0.16 {}
T {as bit 0} -940 990 0 0 0.16 0.16 {}
C {pfet.sym} -700 860 2 1 {name=N11 l=20n nfin=64}
C {nfet.sym} -700 980 0 0 {name=N12 l=20n nfin=64}
C {lab_pin.sym} -680 830 3 0 {name=l26 lab=VDD}
C {lab_pin.sym} -680 860 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} -680 1010 1 0 {name=l28 lab=VSS}
C {lab_pin.sym} -680 980 0 1 {name=l29 lab=VSS}
N -720 860 -720 980 {lab=TB2}
N -680 890 -680 950 {lab=TD2}
N -680 920 -560 920 {lab=TD2}
C {lab_pin.sym} -560 920 0 1 {name=l30 lab=TD2}
T {as bit 0} -640 870 0 0 0.16 0.16 {}
T {as bit 0} -640 990 0 0 0.16 0.16 {}
C {pfet.sym} -1000 1120 2 1 {name=N13 l=20n nfin=64}
C {nfet.sym} -1000 1240 0 0 {name=N14 l=20n nfin=64}
C {lab_pin.sym} -980 1090 3 0 {name=l31 lab=VDD}
C {lab_pin.sym} -980 1120 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} -980 1270 1 0 {name=l33 lab=VSS}
C {lab_pin.sym} -980 1240 0 1 {name=l34 lab=VSS}
N -1020 1120 -1020 1240 {lab=T3}
N -1300 1180 -1020 1180 {lab=T3}
N -980 1150 -980 1210 {lab=TB3}
N -980 1180 -720 1180 {lab=TB3}
C {lab_wire.sym} -820 1180 0 0 {name=l35 lab=TB3}
T {as bit 0} -940 1130 0 0 0.16 0.16 {}
T {as bit 0} -940 1250 0 0 0.16 0.16 {}
C {pfet.sym} -700 1120 2 1 {name=N15 l=20n nfin=64}
C {nfet.sym} -700 1240 0 0 {name=N16 l=20n nfin=64}
C {lab_pin.sym} -680 1090 3 0 {name=l36 lab=VDD}
C {lab_pin.sym} -680 1120 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -680 1270 1 0 {name=l38 lab=VSS}
C {lab_pin.sym} -680 1240 0 1 {name=l39 lab=VSS}
N -720 1120 -720 1240 {lab=TB3}
N -680 1150 -680 1210 {lab=TD3}
N -680 1180 -560 1180 {lab=TD3}
C {lab_pin.sym} -560 1180 0 1 {name=l40 lab=TD3}
T {as bit 0} -640 1130 0 0 0.16 0.16 {}
T {as bit 0} -640 1250 0 0 0.16 0.16 {}
C {pfet.sym} -1000 1380 2 1 {name=N17 l=20n nfin=64}
C {nfet.sym} -1000 1500 0 0 {name=N18 l=20n nfin=64}
C {lab_pin.sym} -980 1350 3 0 {name=l41 lab=VDD}
C {lab_pin.sym} -980 1380 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} -980 1530 1 0 {name=l43 lab=VSS}
C {lab_pin.sym} -980 1500 0 1 {name=l44 lab=VSS}
N -1020 1380 -1020 1500 {lab=T4}
N -1300 1440 -1020 1440 {lab=T4}
N -980 1410 -980 1470 {lab=TB4}
N -980 1440 -720 1440 {lab=TB4}
C {lab_wire.sym} -820 1440 0 0 {name=l45 lab=TB4}
T {as bit 0} -940 1390 0 0 0.16 0.16 {}
T {as bit 0} -940 1510 0 0 0.16 0.16 {}
C {pfet.sym} -700 1380 2 1 {name=N19 l=20n nfin=64}
C {nfet.sym} -700 1500 0 0 {name=N20 l=20n nfin=64}
C {lab_pin.sym} -680 1350 3 0 {name=l46 lab=VDD}
C {lab_pin.sym} -680 1380 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} -680 1530 1 0 {name=l48 lab=VSS}
C {lab_pin.sym} -680 1500 0 1 {name=l49 lab=VSS}
N -720 1380 -720 1500 {lab=TB4}
N -680 1410 -680 1470 {lab=TD4}
N -680 1440 -560 1440 {lab=TD4}
C {lab_pin.sym} -560 1440 0 1 {name=l50 lab=TD4}
T {as bit 0} -640 1390 0 0 0.16 0.16 {}
T {as bit 0} -640 1510 0 0 0.16 0.16 {}
C {pfet.sym} -1000 1640 2 1 {name=N21 l=20n nfin=64}
C {nfet.sym} -1000 1760 0 0 {name=N22 l=20n nfin=64}
C {lab_pin.sym} -980 1610 3 0 {name=l51 lab=VDD}
C {lab_pin.sym} -980 1640 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} -980 1790 1 0 {name=l53 lab=VSS}
C {lab_pin.sym} -980 1760 0 1 {name=l54 lab=VSS}
N -1020 1640 -1020 1760 {lab=T5}
N -1300 1700 -1020 1700 {lab=T5}
N -980 1670 -980 1730 {lab=TB5}
N -980 1700 -720 1700 {lab=TB5}
C {lab_wire.sym} -820 1700 0 0 {name=l55 lab=TB5}
T {as bit 0} -940 1650 0 0 0.16 0.16 {}
T {as bit 0} -940 1770 0 0 0.16 0.16 {}
C {pfet.sym} -700 1640 2 1 {name=N23 l=20n nfin=64}
C {nfet.sym} -700 1760 0 0 {name=N24 l=20n nfin=64}
C {lab_pin.sym} -680 1610 3 0 {name=l56 lab=VDD}
C {lab_pin.sym} -680 1640 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} -680 1790 1 0 {name=l58 lab=VSS}
C {lab_pin.sym} -680 1760 0 1 {name=l59 lab=VSS}
N -720 1640 -720 1760 {lab=TB5}
N -680 1670 -680 1730 {lab=TD5}
N -680 1700 -560 1700 {lab=TD5}
C {lab_pin.sym} -560 1700 0 1 {name=l60 lab=TD5}
T {as bit 0} -640 1650 0 0 0.16 0.16 {}
T {as bit 0} -640 1770 0 0 0.16 0.16 {}
C {pfet.sym} -1000 1900 2 1 {name=N25 l=20n nfin=64}
C {nfet.sym} -1000 2020 0 0 {name=N26 l=20n nfin=64}
C {lab_pin.sym} -980 1870 3 0 {name=l61 lab=VDD}
C {lab_pin.sym} -980 1900 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} -980 2050 1 0 {name=l63 lab=VSS}
C {lab_pin.sym} -980 2020 0 1 {name=l64 lab=VSS}
N -1020 1900 -1020 2020 {lab=T6}
N -1300 1960 -1020 1960 {lab=T6}
N -980 1930 -980 1990 {lab=TB6}
N -980 1960 -720 1960 {lab=TB6}
C {lab_wire.sym} -820 1960 0 0 {name=l65 lab=TB6}
T {as bit 0} -940 1910 0 0 0.16 0.16 {}
T {as bit 0} -940 2030 0 0 0.16 0.16 {}
C {pfet.sym} -700 1900 2 1 {name=N27 l=20n nfin=64}
C {nfet.sym} -700 2020 0 0 {name=N28 l=20n nfin=64}
C {lab_pin.sym} -680 1870 3 0 {name=l66 lab=VDD}
C {lab_pin.sym} -680 1900 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} -680 2050 1 0 {name=l68 lab=VSS}
C {lab_pin.sym} -680 2020 0 1 {name=l69 lab=VSS}
N -720 1900 -720 2020 {lab=TB6}
N -680 1930 -680 1990 {lab=TD6}
N -680 1960 -560 1960 {lab=TD6}
C {lab_pin.sym} -560 1960 0 1 {name=l70 lab=TD6}
T {as bit 0} -640 1910 0 0 0.16 0.16 {}
T {as bit 0} -640 2030 0 0 0.16 0.16 {}
C {pfet.sym} -1000 2160 2 1 {name=N29 l=20n nfin=64}
C {nfet.sym} -1000 2280 0 0 {name=N30 l=20n nfin=64}
C {lab_pin.sym} -980 2130 3 0 {name=l71 lab=VDD}
C {lab_pin.sym} -980 2160 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} -980 2310 1 0 {name=l73 lab=VSS}
C {lab_pin.sym} -980 2280 0 1 {name=l74 lab=VSS}
N -1020 2160 -1020 2280 {lab=T7}
N -1300 2220 -1020 2220 {lab=T7}
N -980 2190 -980 2250 {lab=TB7}
N -980 2220 -720 2220 {lab=TB7}
C {lab_wire.sym} -820 2220 0 0 {name=l75 lab=TB7}
T {as bit 0} -940 2170 0 0 0.16 0.16 {}
T {as bit 0} -940 2290 0 0 0.16 0.16 {}
C {pfet.sym} -700 2160 2 1 {name=N31 l=20n nfin=64}
C {nfet.sym} -700 2280 0 0 {name=N32 l=20n nfin=64}
C {lab_pin.sym} -680 2130 3 0 {name=l76 lab=VDD}
C {lab_pin.sym} -680 2160 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} -680 2310 1 0 {name=l78 lab=VSS}
C {lab_pin.sym} -680 2280 0 1 {name=l79 lab=VSS}
N -720 2160 -720 2280 {lab=TB7}
N -680 2190 -680 2250 {lab=TD7}
N -680 2220 -560 2220 {lab=TD7}
C {lab_pin.sym} -560 2220 0 1 {name=l80 lab=TD7}
T {as bit 0} -640 2170 0 0 0.16 0.16 {}
T {as bit 0} -640 2290 0 0 0.16 0.16 {}
T {P ladder, bits, top leg at VDD} 200 730 0 0 0.3 0.3 {}
T {N ladder, inverted bits, top leg at VSS} 2700 730 0 0 0.3 0.3 {}
C {res.sym} 490 900 3 0 {name=R1 value="\{40k*res_scale\}" m=1}
N 400 900 460 900 {lab=P0}
N 520 900 580 900 {lab=P1}
C {res.sym} 400 990 0 0 {name=R2 value="\{79.9k*res_scale\}" m=1}
N 400 900 400 960 {lab=P0}
C {lab_wire.sym} 400 940 0 0 {name=l81 lab=P0}
C {lab_pin.sym} 400 1020 1 0 {name=l82 lab=TD0}
T {2R less the buffer's 0.1 kohm} 475 995 0 0 0.16 0.16 {}
C {res.sym} 320 900 3 0 {name=R3 value="\{80k*res_scale\}" m=1}
N 290 900 240 900 {lab=VSS}
N 350 900 400 900 {lab=P0}
C {lab_pin.sym} 240 900 0 0 {name=l83 lab=VSS}
T {termination, 2R} 260 940 0 0 0.18 0.18 {}
T {R, 40 kohm: 15 kohm at the output} 460 850 0 0 0.16 0.16 {}
C {res.sym} 670 900 3 0 {name=R4 value="\{40k*res_scale\}" m=1}
N 580 900 640 900 {lab=P1}
N 700 900 760 900 {lab=P2}
C {res.sym} 580 990 0 0 {name=R5 value="\{79.9k*res_scale\}" m=1}
N 580 900 580 960 {lab=P1}
C {lab_wire.sym} 580 940 0 0 {name=l84 lab=P1}
C {lab_pin.sym} 580 1020 1 0 {name=l85 lab=TD1}
T {as bit 0} 655 995 0 0 0.16 0.16 {}
T {R} 640 850 0 0 0.16 0.16 {}
C {res.sym} 850 900 3 0 {name=R6 value="\{40k*res_scale\}" m=1}
N 760 900 820 900 {lab=P2}
N 880 900 940 900 {lab=P3}
C {res.sym} 760 990 0 0 {name=R7 value="\{79.9k*res_scale\}" m=1}
N 760 900 760 960 {lab=P2}
C {lab_wire.sym} 760 940 0 0 {name=l86 lab=P2}
C {lab_pin.sym} 760 1020 1 0 {name=l87 lab=TD2}
T {as bit 0} 835 995 0 0 0.16 0.16 {}
T {R} 820 850 0 0 0.16 0.16 {}
C {res.sym} 1030 900 3 0 {name=R8 value="\{40k*res_scale\}" m=1}
N 940 900 1000 900 {lab=P3}
N 1060 900 1120 900 {lab=P4}
C {res.sym} 940 990 0 0 {name=R9 value="\{79.9k*res_scale\}" m=1}
N 940 900 940 960 {lab=P3}
C {lab_wire.sym} 940 940 0 0 {name=l88 lab=P3}
C {lab_pin.sym} 940 1020 1 0 {name=l89 lab=TD3}
T {as bit 0} 1015 995 0 0 0.16 0.16 {}
T {R} 1000 850 0 0 0.16 0.16 {}
C {res.sym} 1210 900 3 0 {name=R10 value="\{40k*res_scale\}" m=1}
N 1120 900 1180 900 {lab=P4}
N 1240 900 1300 900 {lab=P5}
C {res.sym} 1120 990 0 0 {name=R11 value="\{79.9k*res_scale\}" m=1}
N 1120 900 1120 960 {lab=P4}
C {lab_wire.sym} 1120 940 0 0 {name=l90 lab=P4}
C {lab_pin.sym} 1120 1020 1 0 {name=l91 lab=TD4}
T {as bit 0} 1195 995 0 0 0.16 0.16 {}
T {R} 1180 850 0 0 0.16 0.16 {}
C {res.sym} 1390 900 3 0 {name=R12 value="\{40k*res_scale\}" m=1}
N 1300 900 1360 900 {lab=P5}
N 1420 900 1480 900 {lab=P6}
C {res.sym} 1300 990 0 0 {name=R13 value="\{79.9k*res_scale\}" m=1}
N 1300 900 1300 960 {lab=P5}
C {lab_wire.sym} 1300 940 0 0 {name=l92 lab=P5}
C {lab_pin.sym} 1300 1020 1 0 {name=l93 lab=TD5}
T {as bit 0} 1375 995 0 0 0.16 0.16 {}
T {R} 1360 850 0 0 0.16 0.16 {}
C {res.sym} 1570 900 3 0 {name=R14 value="\{40k*res_scale\}" m=1}
N 1480 900 1540 900 {lab=P6}
N 1600 900 1660 900 {lab=P7}
C {res.sym} 1480 990 0 0 {name=R15 value="\{79.9k*res_scale\}" m=1}
N 1480 900 1480 960 {lab=P6}
C {lab_wire.sym} 1480 940 0 0 {name=l94 lab=P6}
C {lab_pin.sym} 1480 1020 1 0 {name=l95 lab=TD6}
T {as bit 0} 1555 995 0 0 0.16 0.16 {}
T {R} 1540 850 0 0 0.16 0.16 {}
C {res.sym} 1750 900 3 0 {name=R16 value="\{40k*res_scale\}" m=1}
N 1660 900 1720 900 {lab=P7}
N 1780 900 1840 900 {lab=THP}
C {res.sym} 1660 990 0 0 {name=R17 value="\{79.9k*res_scale\}" m=1}
N 1660 900 1660 960 {lab=P7}
C {lab_wire.sym} 1660 940 0 0 {name=l96 lab=P7}
C {lab_pin.sym} 1660 1020 1 0 {name=l97 lab=TD7}
T {as bit 0} 1735 995 0 0 0.16 0.16 {}
T {R} 1720 850 0 0 0.16 0.16 {}
C {res.sym} 4010 900 3 0 {name=R18 value="\{40k*res_scale\}" m=1}
N 3920 900 3980 900 {lab=N1}
N 4040 900 4100 900 {lab=N0}
C {res.sym} 4100 990 0 0 {name=R19 value="\{79.9k*res_scale\}" m=1}
N 4100 900 4100 960 {lab=N0}
C {lab_wire.sym} 4100 940 0 0 {name=l98 lab=N0}
C {lab_pin.sym} 4100 1020 1 0 {name=l99 lab=TB0}
T {2R less the buffer's 0.1 kohm} 4175 995 0 0 0.16 0.16 {}
C {res.sym} 4180 900 3 0 {name=R20 value="\{80k*res_scale\}" m=1}
N 4100 900 4150 900 {lab=N0}
N 4210 900 4260 900 {lab=VDD}
C {lab_pin.sym} 4260 900 0 1 {name=l100 lab=VDD}
T {termination, 2R} 4120 940 0 0 0.18 0.18 {}
T {R, 40 kohm: 15 kohm at the output} 3980 850 0 0 0.16 0.16 {}
C {res.sym} 3830 900 3 0 {name=R21 value="\{40k*res_scale\}" m=1}
N 3740 900 3800 900 {lab=N2}
N 3860 900 3920 900 {lab=N1}
C {res.sym} 3920 990 0 0 {name=R22 value="\{79.9k*res_scale\}" m=1}
N 3920 900 3920 960 {lab=N1}
C {lab_wire.sym} 3920 940 0 0 {name=l101 lab=N1}
C {lab_pin.sym} 3920 1020 1 0 {name=l102 lab=TB1}
T {as bit 0} 3995 995 0 0 0.16 0.16 {}
T {R} 3800 850 0 0 0.16 0.16 {}
C {res.sym} 3650 900 3 0 {name=R23 value="\{40k*res_scale\}" m=1}
N 3560 900 3620 900 {lab=N3}
N 3680 900 3740 900 {lab=N2}
C {res.sym} 3740 990 0 0 {name=R24 value="\{79.9k*res_scale\}" m=1}
N 3740 900 3740 960 {lab=N2}
C {lab_wire.sym} 3740 940 0 0 {name=l103 lab=N2}
C {lab_pin.sym} 3740 1020 1 0 {name=l104 lab=TB2}
T {as bit 0} 3815 995 0 0 0.16 0.16 {}
T {R} 3620 850 0 0 0.16 0.16 {}
C {res.sym} 3470 900 3 0 {name=R25 value="\{40k*res_scale\}" m=1}
N 3380 900 3440 900 {lab=N4}
N 3500 900 3560 900 {lab=N3}
C {res.sym} 3560 990 0 0 {name=R26 value="\{79.9k*res_scale\}" m=1}
N 3560 900 3560 960 {lab=N3}
C {lab_wire.sym} 3560 940 0 0 {name=l105 lab=N3}
C {lab_pin.sym} 3560 1020 1 0 {name=l106 lab=TB3}
T {as bit 0} 3635 995 0 0 0.16 0.16 {}
T {R} 3440 850 0 0 0.16 0.16 {}
C {res.sym} 3290 900 3 0 {name=R27 value="\{40k*res_scale\}" m=1}
N 3200 900 3260 900 {lab=N5}
N 3320 900 3380 900 {lab=N4}
C {res.sym} 3380 990 0 0 {name=R28 value="\{79.9k*res_scale\}" m=1}
N 3380 900 3380 960 {lab=N4}
C {lab_wire.sym} 3380 940 0 0 {name=l107 lab=N4}
C {lab_pin.sym} 3380 1020 1 0 {name=l108 lab=TB4}
T {as bit 0} 3455 995 0 0 0.16 0.16 {}
T {R} 3260 850 0 0 0.16 0.16 {}
C {res.sym} 3110 900 3 0 {name=R29 value="\{40k*res_scale\}" m=1}
N 3020 900 3080 900 {lab=N6}
N 3140 900 3200 900 {lab=N5}
C {res.sym} 3200 990 0 0 {name=R30 value="\{79.9k*res_scale\}" m=1}
N 3200 900 3200 960 {lab=N5}
C {lab_wire.sym} 3200 940 0 0 {name=l109 lab=N5}
C {lab_pin.sym} 3200 1020 1 0 {name=l110 lab=TB5}
T {as bit 0} 3275 995 0 0 0.16 0.16 {}
T {R} 3080 850 0 0 0.16 0.16 {}
C {res.sym} 2930 900 3 0 {name=R31 value="\{40k*res_scale\}" m=1}
N 2840 900 2900 900 {lab=N7}
N 2960 900 3020 900 {lab=N6}
C {res.sym} 3020 990 0 0 {name=R32 value="\{79.9k*res_scale\}" m=1}
N 3020 900 3020 960 {lab=N6}
C {lab_wire.sym} 3020 940 0 0 {name=l111 lab=N6}
C {lab_pin.sym} 3020 1020 1 0 {name=l112 lab=TB6}
T {as bit 0} 3095 995 0 0 0.16 0.16 {}
T {R} 2900 850 0 0 0.16 0.16 {}
C {res.sym} 2750 900 3 0 {name=R33 value="\{40k*res_scale\}" m=1}
N 2660 900 2720 900 {lab=THN}
N 2780 900 2840 900 {lab=N7}
C {res.sym} 2840 990 0 0 {name=R34 value="\{79.9k*res_scale\}" m=1}
N 2840 900 2840 960 {lab=N7}
C {lab_wire.sym} 2840 940 0 0 {name=l113 lab=N7}
C {lab_pin.sym} 2840 1020 1 0 {name=l114 lab=TB7}
T {as bit 0} 2915 995 0 0 0.16 0.16 {}
T {R} 2720 850 0 0 0.16 0.16 {}
N 1840 900 1840 660 {lab=THP}
N 2660 900 2660 660 {lab=THN}
C {res.sym} 1840 390 0 0 {name=R35 value="\{80k*res_scale\}" m=1}
N 1840 0 1840 360 {lab=VDD}
N 1840 420 1840 560 {lab=THP}
T {top leg held at VDD, 2R} 1915 395 0 0 0.16 0.16 {}
C {res.sym} 2660 1060 0 0 {name=R36 value="\{80k*res_scale\}" m=1}
N 2660 900 2660 1030 {lab=THN}
C {lab_pin.sym} 2660 1090 1 0 {name=l115 lab=VSS}
T {top leg held at VSS, 2R} 2735 1065 0 0 0.16 0.16 {}
T {common-mode pull-up} 2080 80 0 0 0.3 0.3 {}
C {res.sym} 2250 150 0 0 {name=R37 value="\{0.95k*res_scale\}" m=1}
N 2250 0 2250 120 {lab=VDD}
N 2250 180 2250 300 {lab=X}
T {drops 0.1 V with the sink} 2325 155 0 0 0.16 0.16 {}
C {lab_wire.sym} 2250 260 0 0 {name=l116 lab=X}
N 2050 300 2450 300 {lab=X}
C {res.sym} 2050 390 0 0 {name=R38 value="\{27.8k*res_scale\}" m=1}
N 2050 300 2050 360 {lab=X}
N 2050 420 2050 560 {lab=THP}
T {0.41 of the ladder swing reaches THP} 1700 440 0 0 0.16 0.16 {}
C {res.sym} 2450 390 0 0 {name=R39 value="\{27.8k*res_scale\}" m=1}
N 2450 300 2450 360 {lab=X}
N 2450 420 2450 640 {lab=THN}
T {matches the THP pull-up} 2525 395 0 0 0.16 0.16 {}
C {nfet.sym} 2230 360 0 0 {name=N33 l=20n nfin=16}
N 2250 300 2250 330 {lab=X}
C {lab_pin.sym} 2210 360 0 0 {name=l117 lab=VBN}
C {lab_pin.sym} 2250 390 1 0 {name=l118 lab=VSS}
C {lab_pin.sym} 2250 360 0 1 {name=l119 lab=VSS}
T {16 fins, 0.1 mA, 6 % current sigma} 2150 420 0 0 0.16 0.16 {}
N 1840 660 1840 560 {lab=THP}
N 1840 560 4700 560 {lab=THP}
N 2660 660 2660 640 {lab=THN}
N 2450 640 4700 640 {lab=THN}
C {lab_wire.sym} 3000 560 0 0 {name=l120 lab=THP}
C {lab_wire.sym} 3000 640 0 0 {name=l121 lab=THN}
C {capa.sym} 4400 720 0 0 {name=C1 value="\{50f*cap_scale\}" m=1}
N 4400 560 4400 690 {lab=THP}
C {lab_pin.sym} 4400 750 1 0 {name=l122 lab=VSS}
T {holds off slicer kickback} 4240 700 0 0 0.18 0.18 {}
C {capa.sym} 4550 720 0 0 {name=C2 value="\{50f*cap_scale\}" m=1}
N 4550 640 4550 690 {lab=THN}
C {lab_pin.sym} 4550 750 1 0 {name=l123 lab=VSS}
T {matches the THP capacitor} 4570 740 0 0 0.18 0.18 {}
T {wire loads} -1000 2330 0 0 0.3 0.3 {}
C {capa.sym} -1000 2450 0 0 {name=C3 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} -1000 2420 3 0 {name=l124 lab=THP}
C {lab_pin.sym} -1000 2480 1 0 {name=l125 lab=VSS}
C {capa.sym} -850 2450 0 0 {name=C4 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} -850 2420 3 0 {name=l126 lab=THN}
C {lab_pin.sym} -850 2480 1 0 {name=l127 lab=VSS}
C {capa.sym} -700 2450 0 0 {name=C5 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} -700 2420 3 0 {name=l128 lab=X}
C {lab_pin.sym} -700 2480 1 0 {name=l129 lab=VSS}
C {capa.sym} -550 2450 0 0 {name=C6 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} -550 2420 3 0 {name=l130 lab=TB0}
C {lab_pin.sym} -550 2480 1 0 {name=l131 lab=VSS}
C {capa.sym} -400 2450 0 0 {name=C7 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} -400 2420 3 0 {name=l132 lab=TB1}
C {lab_pin.sym} -400 2480 1 0 {name=l133 lab=VSS}
C {capa.sym} -250 2450 0 0 {name=C8 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} -250 2420 3 0 {name=l134 lab=TB2}
C {lab_pin.sym} -250 2480 1 0 {name=l135 lab=VSS}
C {capa.sym} -100 2450 0 0 {name=C9 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} -100 2420 3 0 {name=l136 lab=TB3}
C {lab_pin.sym} -100 2480 1 0 {name=l137 lab=VSS}
C {capa.sym} 50 2450 0 0 {name=C10 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 50 2420 3 0 {name=l138 lab=TB4}
C {lab_pin.sym} 50 2480 1 0 {name=l139 lab=VSS}
C {capa.sym} 200 2450 0 0 {name=C11 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 200 2420 3 0 {name=l140 lab=TB5}
C {lab_pin.sym} 200 2480 1 0 {name=l141 lab=VSS}
C {capa.sym} 350 2450 0 0 {name=C12 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 350 2420 3 0 {name=l142 lab=TB6}
C {lab_pin.sym} 350 2480 1 0 {name=l143 lab=VSS}
C {capa.sym} 500 2450 0 0 {name=C13 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 500 2420 3 0 {name=l144 lab=TB7}
C {lab_pin.sym} 500 2480 1 0 {name=l145 lab=VSS}
C {capa.sym} 650 2450 0 0 {name=C14 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 650 2420 3 0 {name=l146 lab=TD0}
C {lab_pin.sym} 650 2480 1 0 {name=l147 lab=VSS}
C {capa.sym} 800 2450 0 0 {name=C15 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 800 2420 3 0 {name=l148 lab=TD1}
C {lab_pin.sym} 800 2480 1 0 {name=l149 lab=VSS}
C {capa.sym} 950 2450 0 0 {name=C16 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 950 2420 3 0 {name=l150 lab=TD2}
C {lab_pin.sym} 950 2480 1 0 {name=l151 lab=VSS}
C {capa.sym} 1100 2450 0 0 {name=C17 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1100 2420 3 0 {name=l152 lab=TD3}
C {lab_pin.sym} 1100 2480 1 0 {name=l153 lab=VSS}
C {capa.sym} 1250 2450 0 0 {name=C18 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1250 2420 3 0 {name=l154 lab=TD4}
C {lab_pin.sym} 1250 2480 1 0 {name=l155 lab=VSS}
C {capa.sym} 1400 2450 0 0 {name=C19 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1400 2420 3 0 {name=l156 lab=TD5}
C {lab_pin.sym} 1400 2480 1 0 {name=l157 lab=VSS}
C {capa.sym} 1550 2450 0 0 {name=C20 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1550 2420 3 0 {name=l158 lab=TD6}
C {lab_pin.sym} 1550 2480 1 0 {name=l159 lab=VSS}
C {capa.sym} 1700 2450 0 0 {name=C21 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1700 2420 3 0 {name=l160 lab=TD7}
C {lab_pin.sym} 1700 2480 1 0 {name=l161 lab=VSS}
C {capa.sym} 1850 2450 0 0 {name=C22 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1850 2420 3 0 {name=l162 lab=P0}
C {lab_pin.sym} 1850 2480 1 0 {name=l163 lab=VSS}
C {capa.sym} 2000 2450 0 0 {name=C23 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2000 2420 3 0 {name=l164 lab=P1}
C {lab_pin.sym} 2000 2480 1 0 {name=l165 lab=VSS}
C {capa.sym} 2150 2450 0 0 {name=C24 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2150 2420 3 0 {name=l166 lab=P2}
C {lab_pin.sym} 2150 2480 1 0 {name=l167 lab=VSS}
C {capa.sym} 2300 2450 0 0 {name=C25 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2300 2420 3 0 {name=l168 lab=P3}
C {lab_pin.sym} 2300 2480 1 0 {name=l169 lab=VSS}
C {capa.sym} 2450 2450 0 0 {name=C26 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2450 2420 3 0 {name=l170 lab=P4}
C {lab_pin.sym} 2450 2480 1 0 {name=l171 lab=VSS}
C {capa.sym} 2600 2450 0 0 {name=C27 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2600 2420 3 0 {name=l172 lab=P5}
C {lab_pin.sym} 2600 2480 1 0 {name=l173 lab=VSS}
C {capa.sym} 2750 2450 0 0 {name=C28 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2750 2420 3 0 {name=l174 lab=P6}
C {lab_pin.sym} 2750 2480 1 0 {name=l175 lab=VSS}
C {capa.sym} 2900 2450 0 0 {name=C29 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2900 2420 3 0 {name=l176 lab=P7}
C {lab_pin.sym} 2900 2480 1 0 {name=l177 lab=VSS}
C {capa.sym} 3050 2450 0 0 {name=C30 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 3050 2420 3 0 {name=l178 lab=N0}
C {lab_pin.sym} 3050 2480 1 0 {name=l179 lab=VSS}
C {capa.sym} 3200 2450 0 0 {name=C31 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 3200 2420 3 0 {name=l180 lab=N1}
C {lab_pin.sym} 3200 2480 1 0 {name=l181 lab=VSS}
C {capa.sym} 3350 2450 0 0 {name=C32 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 3350 2420 3 0 {name=l182 lab=N2}
C {lab_pin.sym} 3350 2480 1 0 {name=l183 lab=VSS}
C {capa.sym} 3500 2450 0 0 {name=C33 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 3500 2420 3 0 {name=l184 lab=N3}
C {lab_pin.sym} 3500 2480 1 0 {name=l185 lab=VSS}
C {capa.sym} 3650 2450 0 0 {name=C34 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 3650 2420 3 0 {name=l186 lab=N4}
C {lab_pin.sym} 3650 2480 1 0 {name=l187 lab=VSS}
C {capa.sym} 3800 2450 0 0 {name=C35 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 3800 2420 3 0 {name=l188 lab=N5}
C {lab_pin.sym} 3800 2480 1 0 {name=l189 lab=VSS}
C {capa.sym} 3950 2450 0 0 {name=C36 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 3950 2420 3 0 {name=l190 lab=N6}
C {lab_pin.sym} 3950 2480 1 0 {name=l191 lab=VSS}
C {capa.sym} 4100 2450 0 0 {name=C37 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 4100 2420 3 0 {name=l192 lab=N7}
C {lab_pin.sym} 4100 2480 1 0 {name=l193 lab=VSS}
