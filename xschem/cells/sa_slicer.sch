v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sa_slicer.sch  StrongARM slicer with threshold pair and trim} -1300 -1400 0 0 0.4 0.4 {}
C {ipin.sym} -1300 -80 0 0 {name=p1 lab=INP}
C {ipin.sym} -1300 100 0 0 {name=p2 lab=INN}
C {ipin.sym} -1300 130 0 0 {name=p3 lab=THP}
C {ipin.sym} -1300 -120 0 0 {name=p4 lab=THN}
C {ipin.sym} -1300 10 0 0 {name=p5 lab=CK}
C {opin.sym} 1300 -520 0 0 {name=p6 lab=QP}
C {opin.sym} 1300 -240 0 0 {name=p7 lab=QN}
C {ipin.sym} -1300 300 0 0 {name=p8 lab=P0}
C {ipin.sym} -1300 600 0 0 {name=p9 lab=P1}
C {ipin.sym} -1300 900 0 0 {name=p10 lab=P2}
C {ipin.sym} -1300 1200 0 0 {name=p11 lab=P3}
C {ipin.sym} -1300 1500 0 0 {name=p12 lab=P4}
C {ipin.sym} -1300 1800 0 0 {name=p13 lab=P5}
C {ipin.sym} -1300 2100 0 0 {name=p16 lab=P6}
C {iopin.sym} -1300 -400 0 1 {name=p14 lab=VDD}
C {iopin.sym} -1300 2300 0 1 {name=p15 lab=VSS}
T {QP rises after the CK rise when INP-INN is above THP-THN, QN otherwise.} -1300 -1320 0 0 0.25 0.25 {}
T {Both outputs are low while CK is low.} -1300 -1296 0 0 0.25 0.25 {}
T {THP and THN work at the summer output common mode, as the inputs do, so the threshold gain is near one.} -1300 -1272 0 0 0.25 0.25 {}
T {Data slicers tie THP to THN at that level to keep the same pair currents as the error slicer.} -1300 -1248 0 0 0.25 0.25 {}
T {P6..P0 is a two's complement trim. A positive code raises the threshold by about 1.6 mV a step at tt.} -1300 -1224 0 0 0.25 0.25 {}
T {The trim devices can stall the DC operating point, so decks set a .nodeset of XP, XN, LN and LP to VDD.} -1300 -1200 0 0 0.25 0.25 {}
T {CK drives 5 gates (56 fins).} -1300 -1176 0 0 0.25 0.25 {}
T {The trim works in offset binary (P6 inverted). Each bit moves its nmos capacitors from XN to XP, so both} -1300 -1152 0 0 0.25 0.25 {}
T {integrating nodes carry 128 switched and 38 fixed fins of capacitance at every code.} -1300 -1128 0 0 0.25 0.25 {}
T {An nmos capacitor with its drive low stays inverted through the whole integration, where a pmos one turns} -1300 -1104 0 0 0.25 0.25 {}
T {on only near its end, so one fin moves the threshold twice as far. The fixed fins set the step.} -1300 -1080 0 0 0.25 0.25 {}

T {slicer core} -300 -440 0 0 0.3 0.3 {}
C {pfet.sym} -140 -300 2 0 {name=N8 l=20n nfin=6}
C {lab_pin.sym} -160 -330 1 0 {name=l1 lab=VDD}
C {lab_pin.sym} -160 -300 0 0 {name=l2 lab=VDD}
T {pulls the winning side
back to VDD} -215 -325 0 1 0.2 0.2 {}
C {nfet.sym} -140 -200 0 1 {name=N6 l=20n nfin=20}
C {lab_pin.sym} -160 -200 0 0 {name=l3 lab=VSS}
T {strong nmos pair sets
the regeneration time} -215 -228 0 1 0.2 0.2 {}
C {pfet.sym} -420 -300 2 1 {name=N10 l=20n nfin=4}
C {lab_pin.sym} -400 -330 1 0 {name=l4 lab=VDD}
C {lab_pin.sym} -400 -300 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -440 -300 0 0 {name=l6 lab=CK}
T {resets LN within the
71 ps low phase} -495 -318 0 1 0.2 0.2 {}
C {pfet.sym} -420 -180 2 1 {name=N12 l=20n nfin=4}
C {lab_pin.sym} -400 -210 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -400 -180 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} -440 -180 0 0 {name=l9 lab=CK}
T {clears XP so no
decision is remembered} -495 -198 0 1 0.2 0.2 {}
C {nfet.sym} -180 -80 0 0 {name=N2 l=20n nfin=20}
C {lab_pin.sym} -160 -80 0 1 {name=l10 lab=VSS}
T {20 fins per side hold
offset to 6 mV sigma} -215 -70 0 1 0.2 0.2 {}
C {nfet.sym} -580 -120 0 0 {name=N4 l=20n nfin=20}
C {lab_pin.sym} -560 -120 0 1 {name=l11 lab=VSS}
T {equal to N2, so the
threshold gain is one} -510 -142 0 0 0.2 0.2 {}
C {nfet.sym} -20 10 0 0 {name=N1 l=20n nfin=40}
C {lab_pin.sym} 0 10 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 0 40 3 0 {name=l13 lab=VSS}
T {40 fins keep the input pair discharge fast at ss_hot} -50 18 0 1 0.2 0.2 {}
C {pfet.sym} 140 -300 2 1 {name=N9 l=20n nfin=6}
C {lab_pin.sym} 160 -330 1 0 {name=l14 lab=VDD}
C {lab_pin.sym} 160 -300 0 1 {name=l15 lab=VDD}
T {matches N8} 215 -325 0 0 0.2 0.2 {}
C {nfet.sym} 140 -200 0 0 {name=N7 l=20n nfin=20}
C {lab_pin.sym} 160 -200 0 1 {name=l16 lab=VSS}
T {matches N6} 215 -228 0 0 0.2 0.2 {}
C {pfet.sym} 420 -300 2 0 {name=N11 l=20n nfin=4}
C {lab_pin.sym} 400 -330 1 0 {name=l17 lab=VDD}
C {lab_pin.sym} 400 -300 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 440 -300 0 1 {name=l19 lab=CK}
T {matches N10} 495 -318 0 0 0.2 0.2 {}
C {pfet.sym} 420 -180 2 0 {name=N13 l=20n nfin=4}
C {lab_pin.sym} 400 -210 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 400 -180 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 440 -180 0 1 {name=l22 lab=CK}
T {matches N12} 495 -198 0 0 0.2 0.2 {}
C {nfet.sym} 180 -80 0 1 {name=N3 l=20n nfin=20}
C {lab_pin.sym} 160 -80 0 0 {name=l23 lab=VSS}
T {matches N2} 215 -70 0 0 0.2 0.2 {}
C {nfet.sym} 580 -120 0 1 {name=N5 l=20n nfin=20}
C {lab_pin.sym} 560 -120 0 0 {name=l24 lab=VSS}
T {matches N4} 510 -142 0 1 0.2 0.2 {}

N -160 -270 -160 -260 {lab=LN}
N -160 -260 -160 -230 {lab=LN}
N -400 -270 -400 -260 {lab=LN}
N -400 -260 -160 -260 {lab=LN}
N -160 -260 120 -260 {lab=LN}
N 120 -300 120 -260 {lab=LN}
N 120 -260 120 -200 {lab=LN}
N 120 -520 120 -300 {lab=LN}
N 120 -520 800 -520 {lab=LN}
C {lab_wire.sym} -280 -260 0 0 {name=l25 lab=LN}

N 160 -270 160 -240 {lab=LP}
N 160 -240 160 -230 {lab=LP}
N 400 -270 400 -240 {lab=LP}
N 160 -240 400 -240 {lab=LP}
N -120 -240 160 -240 {lab=LP}
N -120 -300 -120 -240 {lab=LP}
N -120 -240 -120 -200 {lab=LP}
N 400 -240 800 -240 {lab=LP}
C {lab_wire.sym} 280 -240 0 0 {name=l26 lab=LP}

N -160 -170 -160 -150 {lab=XP}
N -160 -150 -160 -110 {lab=XP}
N -400 -150 -160 -150 {lab=XP}
N -560 -150 -400 -150 {lab=XP}
N -720 -150 -560 -150 {lab=XP}
C {lab_wire.sym} -280 -150 0 0 {name=l27 lab=XP}

N 160 -170 160 -150 {lab=XN}
N 160 -150 160 -110 {lab=XN}
N 160 -150 400 -150 {lab=XN}
N 400 -150 560 -150 {lab=XN}
N 560 -150 720 -150 {lab=XN}
C {lab_wire.sym} 280 -150 0 0 {name=l28 lab=XN}

N -160 -50 -160 -20 {lab=TAIL}
N 160 -50 160 -20 {lab=TAIL}
N -560 -90 -560 -20 {lab=TAIL}
N 560 -90 560 -20 {lab=TAIL}
N -560 -20 -160 -20 {lab=TAIL}
N -160 -20 0 -20 {lab=TAIL}
N 0 -20 160 -20 {lab=TAIL}
N 160 -20 560 -20 {lab=TAIL}
C {lab_wire.sym} -300 -20 0 0 {name=l29 lab=TAIL}

N -1300 -120 -600 -120 {lab=THN}
N -1300 -80 -200 -80 {lab=INP}
N -1300 10 -40 10 {lab=CK}
N -1300 100 200 100 {lab=INN}
N 200 100 200 -80 {lab=INN}
N -1300 130 600 130 {lab=THP}
N 600 130 600 -120 {lab=THP}

T {output inverters} 780 -680 0 0 0.3 0.3 {}
C {pfet.sym} 820 -570 2 1 {name=N14 l=20n nfin=16}
C {lab_pin.sym} 840 -600 1 0 {name=l30 lab=VDD}
C {lab_pin.sym} 840 -570 0 1 {name=l31 lab=VDD}
T {drives the set input and 1 fF of wire} 900 -590 0 0 0.2 0.2 {}
C {nfet.sym} 820 -470 0 0 {name=N15 l=20n nfin=8}
C {lab_pin.sym} 840 -440 3 0 {name=l32 lab=VSS}
C {lab_pin.sym} 840 -470 0 1 {name=l33 lab=VSS}
T {holds QP low through precharge} 900 -490 0 0 0.2 0.2 {}
N 800 -570 800 -520 {lab=LN}
N 800 -520 800 -470 {lab=LN}
N 840 -540 840 -520 {lab=QP}
N 840 -520 840 -500 {lab=QP}
N 840 -520 1300 -520 {lab=QP}
C {pfet.sym} 820 -290 2 1 {name=N16 l=20n nfin=16}
C {lab_pin.sym} 840 -320 1 0 {name=l34 lab=VDD}
C {lab_pin.sym} 840 -290 0 1 {name=l35 lab=VDD}
T {matches N14} 900 -310 0 0 0.2 0.2 {}
C {nfet.sym} 820 -190 0 0 {name=N17 l=20n nfin=8}
C {lab_pin.sym} 840 -160 3 0 {name=l36 lab=VSS}
C {lab_pin.sym} 840 -190 0 1 {name=l37 lab=VSS}
T {matches N15} 900 -210 0 0 0.2 0.2 {}
N 800 -290 800 -240 {lab=LP}
N 800 -240 800 -190 {lab=LP}
N 840 -260 840 -240 {lab=QN}
N 840 -240 840 -220 {lab=QN}
N 840 -240 1300 -240 {lab=QN}

T {trim capacitors on XP} -700 -1080 0 0 0.3 0.3 {}
N -720 -150 -720 -220 {lab=XP}
N -720 -220 -720 -320 {lab=XP}
N -720 -320 -720 -420 {lab=XP}
N -720 -420 -720 -520 {lab=XP}
N -720 -520 -720 -620 {lab=XP}
N -720 -620 -720 -720 {lab=XP}
N -720 -720 -720 -820 {lab=XP}
N -720 -220 -740 -220 {lab=XP}
N -720 -320 -740 -320 {lab=XP}
N -720 -420 -740 -420 {lab=XP}
N -720 -520 -740 -520 {lab=XP}
N -720 -620 -740 -620 {lab=XP}
N -720 -720 -740 -720 {lab=XP}
N -720 -820 -740 -820 {lab=XP}
N -720 -820 -720 -920 {lab=XP}
N -720 -920 -740 -920 {lab=XP}
N -720 -920 -720 -1020 {lab=XP}
N -720 -1020 -740 -1020 {lab=XP}
C {nfet.sym} -760 -220 2 0 {name=N42 l=20n nfin=1}
C {lab_pin.sym} -780 -250 0 0 {name=l38 lab=P0B}
C {lab_pin.sym} -780 -190 0 0 {name=l39 lab=P0B}
C {lab_pin.sym} -780 -220 0 0 {name=l40 lab=VSS}
T {weight 1, on XP when P0 is set} -840 -228 0 1 0.2 0.2 {}
C {nfet.sym} -760 -320 2 0 {name=N44 l=20n nfin=2}
C {lab_pin.sym} -780 -350 0 0 {name=l41 lab=P1B}
C {lab_pin.sym} -780 -290 0 0 {name=l42 lab=P1B}
C {lab_pin.sym} -780 -320 0 0 {name=l43 lab=VSS}
T {weight 2, on XP when P1 is set} -840 -328 0 1 0.2 0.2 {}
C {nfet.sym} -760 -420 2 0 {name=N46 l=20n nfin=4}
C {lab_pin.sym} -780 -450 0 0 {name=l44 lab=P2B}
C {lab_pin.sym} -780 -390 0 0 {name=l45 lab=P2B}
C {lab_pin.sym} -780 -420 0 0 {name=l46 lab=VSS}
T {weight 4, on XP when P2 is set} -840 -428 0 1 0.2 0.2 {}
C {nfet.sym} -760 -520 2 0 {name=N48 l=20n nfin=8}
C {lab_pin.sym} -780 -550 0 0 {name=l47 lab=P3B}
C {lab_pin.sym} -780 -490 0 0 {name=l48 lab=P3B}
C {lab_pin.sym} -780 -520 0 0 {name=l49 lab=VSS}
T {weight 8, on XP when P3 is set} -840 -528 0 1 0.2 0.2 {}
C {nfet.sym} -760 -620 2 0 {name=N50 l=20n nfin=16}
C {lab_pin.sym} -780 -650 0 0 {name=l50 lab=P4B}
C {lab_pin.sym} -780 -590 0 0 {name=l51 lab=P4B}
C {lab_pin.sym} -780 -620 0 0 {name=l52 lab=VSS}
T {weight 16, on XP when P4 is set} -840 -628 0 1 0.2 0.2 {}
C {nfet.sym} -760 -720 2 0 {name=N52 l=20n nfin=32}
C {lab_pin.sym} -780 -750 0 0 {name=l53 lab=P5B}
C {lab_pin.sym} -780 -690 0 0 {name=l54 lab=P5B}
C {lab_pin.sym} -780 -720 0 0 {name=l55 lab=VSS}
T {weight 32, on XP when P5 is set} -840 -728 0 1 0.2 0.2 {}
C {nfet.sym} -760 -820 2 0 {name=N56 l=20n nfin=64}
C {lab_pin.sym} -780 -850 0 0 {name=l180 lab=P6D}
C {lab_pin.sym} -780 -790 0 0 {name=l181 lab=P6D}
C {lab_pin.sym} -780 -820 0 0 {name=l182 lab=VSS}
T {weight 64, on XP when P6 is clear} -840 -828 0 1 0.2 0.2 {}
C {nfet.sym} -760 -920 2 0 {name=N54 l=20n nfin=1}
C {lab_pin.sym} -780 -950 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} -780 -890 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} -780 -920 0 0 {name=l58 lab=VSS}
T {always off, pairs with the next} -840 -928 0 1 0.2 0.2 {}
C {nfet.sym} -760 -1020 2 0 {name=N62 l=20n nfin=38}
C {lab_pin.sym} -780 -1050 0 0 {name=l200 lab=VSS}
C {lab_pin.sym} -780 -990 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} -780 -1020 0 0 {name=l202 lab=VSS}
T {always on, dilutes the switched fins: 75 mV of reach
at ss -40 C 0.665 V, under 2 mV a step at ff 105 C} -840 -1035 0 1 0.2 0.2 {}

T {trim capacitors on XN} 880 -120 0 0 0.3 0.3 {}
N 720 -150 720 -40 {lab=XN}
N 720 -40 720 60 {lab=XN}
N 720 60 720 160 {lab=XN}
N 720 160 720 260 {lab=XN}
N 720 260 720 360 {lab=XN}
N 720 360 720 460 {lab=XN}
N 720 460 720 560 {lab=XN}
N 720 560 720 660 {lab=XN}
N 720 660 720 760 {lab=XN}
N 720 -40 740 -40 {lab=XN}
N 720 60 740 60 {lab=XN}
N 720 160 740 160 {lab=XN}
N 720 260 740 260 {lab=XN}
N 720 360 740 360 {lab=XN}
N 720 460 740 460 {lab=XN}
N 720 560 740 560 {lab=XN}
N 720 660 740 660 {lab=XN}
N 720 760 740 760 {lab=XN}
C {nfet.sym} 760 -40 0 0 {name=N43 l=20n nfin=1}
C {lab_pin.sym} 780 -70 0 1 {name=l59 lab=P0D}
C {lab_pin.sym} 780 -10 0 1 {name=l60 lab=P0D}
C {lab_pin.sym} 780 -40 0 1 {name=l61 lab=VSS}
T {complement of the XP capacitor} 840 -48 0 0 0.2 0.2 {}
C {nfet.sym} 760 60 0 0 {name=N45 l=20n nfin=2}
C {lab_pin.sym} 780 30 0 1 {name=l62 lab=P1D}
C {lab_pin.sym} 780 90 0 1 {name=l63 lab=P1D}
C {lab_pin.sym} 780 60 0 1 {name=l64 lab=VSS}
T {complement of the XP capacitor} 840 52 0 0 0.2 0.2 {}
C {nfet.sym} 760 160 0 0 {name=N47 l=20n nfin=4}
C {lab_pin.sym} 780 130 0 1 {name=l65 lab=P2D}
C {lab_pin.sym} 780 190 0 1 {name=l66 lab=P2D}
C {lab_pin.sym} 780 160 0 1 {name=l67 lab=VSS}
T {complement of the XP capacitor} 840 152 0 0 0.2 0.2 {}
C {nfet.sym} 760 260 0 0 {name=N49 l=20n nfin=8}
C {lab_pin.sym} 780 230 0 1 {name=l68 lab=P3D}
C {lab_pin.sym} 780 290 0 1 {name=l69 lab=P3D}
C {lab_pin.sym} 780 260 0 1 {name=l70 lab=VSS}
T {complement of the XP capacitor} 840 252 0 0 0.2 0.2 {}
C {nfet.sym} 760 360 0 0 {name=N51 l=20n nfin=16}
C {lab_pin.sym} 780 330 0 1 {name=l71 lab=P4D}
C {lab_pin.sym} 780 390 0 1 {name=l72 lab=P4D}
C {lab_pin.sym} 780 360 0 1 {name=l73 lab=VSS}
T {complement of the XP capacitor} 840 352 0 0 0.2 0.2 {}
C {nfet.sym} 760 460 0 0 {name=N53 l=20n nfin=32}
C {lab_pin.sym} 780 430 0 1 {name=l74 lab=P5D}
C {lab_pin.sym} 780 490 0 1 {name=l75 lab=P5D}
C {lab_pin.sym} 780 460 0 1 {name=l76 lab=VSS}
T {complement of the XP capacitor} 840 452 0 0 0.2 0.2 {}
C {nfet.sym} 760 560 0 0 {name=N57 l=20n nfin=64}
C {lab_pin.sym} 780 530 0 1 {name=l183 lab=P6B}
C {lab_pin.sym} 780 590 0 1 {name=l184 lab=P6B}
C {lab_pin.sym} 780 560 0 1 {name=l185 lab=VSS}
T {complement of the XP capacitor} 840 552 0 0 0.2 0.2 {}
C {nfet.sym} 760 660 0 0 {name=N55 l=20n nfin=1}
C {lab_pin.sym} 780 630 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 780 690 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 780 660 0 1 {name=l79 lab=VSS}
T {always on, centres code 0} 840 652 0 0 0.2 0.2 {}
C {nfet.sym} 760 760 0 0 {name=N63 l=20n nfin=38}
C {lab_pin.sym} 780 730 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 780 790 0 1 {name=l204 lab=VSS}
C {lab_pin.sym} 780 760 0 1 {name=l205 lab=VSS}
T {matches N62} 840 752 0 0 0.2 0.2 {}

T {trim drivers} -800 165 0 0 0.3 0.3 {}
N -1300 300 -1000 300 {lab=P0}
N -1000 250 -1000 300 {lab=P0}
N -1000 300 -1000 350 {lab=P0}
N -960 280 -960 300 {lab=P0B}
N -960 300 -960 320 {lab=P0B}
N -960 300 -560 300 {lab=P0B}
N -560 250 -560 300 {lab=P0B}
N -560 300 -560 350 {lab=P0B}
N -520 280 -520 300 {lab=P0D}
N -520 300 -520 320 {lab=P0D}
N -520 300 -200 300 {lab=P0D}
C {lab_wire.sym} -600 300 0 0 {name=l80 lab=P0B}
C {lab_pin.sym} -200 300 0 1 {name=l81 lab=P0D}
C {pfet.sym} -980 250 2 1 {name=N18 l=20n nfin=1}
C {lab_pin.sym} -960 220 1 0 {name=l82 lab=VDD}
C {lab_pin.sym} -960 250 0 1 {name=l83 lab=VDD}
T {scaled with its capacitors, 1 fins} -905 242 0 0 0.2 0.2 {}
C {nfet.sym} -980 350 0 0 {name=N19 l=20n nfin=1}
C {lab_pin.sym} -960 380 3 0 {name=l84 lab=VSS}
C {lab_pin.sym} -960 350 0 1 {name=l85 lab=VSS}
T {same scaling as the pmos} -905 342 0 0 0.2 0.2 {}
C {pfet.sym} -540 250 2 1 {name=N20 l=20n nfin=1}
C {lab_pin.sym} -520 220 1 0 {name=l86 lab=VDD}
C {lab_pin.sym} -520 250 0 1 {name=l87 lab=VDD}
T {second phase, so both nodes see equal drive} -465 242 0 0 0.2 0.2 {}
C {nfet.sym} -540 350 0 0 {name=N21 l=20n nfin=1}
C {lab_pin.sym} -520 380 3 0 {name=l88 lab=VSS}
C {lab_pin.sym} -520 350 0 1 {name=l89 lab=VSS}
T {same scaling as the pmos} -465 342 0 0 0.2 0.2 {}

N -1300 600 -1000 600 {lab=P1}
N -1000 550 -1000 600 {lab=P1}
N -1000 600 -1000 650 {lab=P1}
N -960 580 -960 600 {lab=P1B}
N -960 600 -960 620 {lab=P1B}
N -960 600 -560 600 {lab=P1B}
N -560 550 -560 600 {lab=P1B}
N -560 600 -560 650 {lab=P1B}
N -520 580 -520 600 {lab=P1D}
N -520 600 -520 620 {lab=P1D}
N -520 600 -200 600 {lab=P1D}
C {lab_wire.sym} -600 600 0 0 {name=l90 lab=P1B}
C {lab_pin.sym} -200 600 0 1 {name=l91 lab=P1D}
C {pfet.sym} -980 550 2 1 {name=N22 l=20n nfin=2}
C {lab_pin.sym} -960 520 1 0 {name=l92 lab=VDD}
C {lab_pin.sym} -960 550 0 1 {name=l93 lab=VDD}
T {scaled with its capacitors, 2 fins} -905 542 0 0 0.2 0.2 {}
C {nfet.sym} -980 650 0 0 {name=N23 l=20n nfin=2}
C {lab_pin.sym} -960 680 3 0 {name=l94 lab=VSS}
C {lab_pin.sym} -960 650 0 1 {name=l95 lab=VSS}
T {same scaling as the pmos} -905 642 0 0 0.2 0.2 {}
C {pfet.sym} -540 550 2 1 {name=N24 l=20n nfin=2}
C {lab_pin.sym} -520 520 1 0 {name=l96 lab=VDD}
C {lab_pin.sym} -520 550 0 1 {name=l97 lab=VDD}
T {second phase, so both nodes see equal drive} -465 542 0 0 0.2 0.2 {}
C {nfet.sym} -540 650 0 0 {name=N25 l=20n nfin=2}
C {lab_pin.sym} -520 680 3 0 {name=l98 lab=VSS}
C {lab_pin.sym} -520 650 0 1 {name=l99 lab=VSS}
T {same scaling as the pmos} -465 642 0 0 0.2 0.2 {}

N -1300 900 -1000 900 {lab=P2}
N -1000 850 -1000 900 {lab=P2}
N -1000 900 -1000 950 {lab=P2}
N -960 880 -960 900 {lab=P2B}
N -960 900 -960 920 {lab=P2B}
N -960 900 -560 900 {lab=P2B}
N -560 850 -560 900 {lab=P2B}
N -560 900 -560 950 {lab=P2B}
N -520 880 -520 900 {lab=P2D}
N -520 900 -520 920 {lab=P2D}
N -520 900 -200 900 {lab=P2D}
C {lab_wire.sym} -600 900 0 0 {name=l100 lab=P2B}
C {lab_pin.sym} -200 900 0 1 {name=l101 lab=P2D}
C {pfet.sym} -980 850 2 1 {name=N26 l=20n nfin=4}
C {lab_pin.sym} -960 820 1 0 {name=l102 lab=VDD}
C {lab_pin.sym} -960 850 0 1 {name=l103 lab=VDD}
T {scaled with its capacitors, 4 fins} -905 842 0 0 0.2 0.2 {}
C {nfet.sym} -980 950 0 0 {name=N27 l=20n nfin=4}
C {lab_pin.sym} -960 980 3 0 {name=l104 lab=VSS}
C {lab_pin.sym} -960 950 0 1 {name=l105 lab=VSS}
T {same scaling as the pmos} -905 942 0 0 0.2 0.2 {}
C {pfet.sym} -540 850 2 1 {name=N28 l=20n nfin=4}
C {lab_pin.sym} -520 820 1 0 {name=l106 lab=VDD}
C {lab_pin.sym} -520 850 0 1 {name=l107 lab=VDD}
T {second phase, so both nodes see equal drive} -465 842 0 0 0.2 0.2 {}
C {nfet.sym} -540 950 0 0 {name=N29 l=20n nfin=4}
C {lab_pin.sym} -520 980 3 0 {name=l108 lab=VSS}
C {lab_pin.sym} -520 950 0 1 {name=l109 lab=VSS}
T {same scaling as the pmos} -465 942 0 0 0.2 0.2 {}

N -1300 1200 -1000 1200 {lab=P3}
N -1000 1150 -1000 1200 {lab=P3}
N -1000 1200 -1000 1250 {lab=P3}
N -960 1180 -960 1200 {lab=P3B}
N -960 1200 -960 1220 {lab=P3B}
N -960 1200 -560 1200 {lab=P3B}
N -560 1150 -560 1200 {lab=P3B}
N -560 1200 -560 1250 {lab=P3B}
N -520 1180 -520 1200 {lab=P3D}
N -520 1200 -520 1220 {lab=P3D}
N -520 1200 -200 1200 {lab=P3D}
C {lab_wire.sym} -600 1200 0 0 {name=l110 lab=P3B}
C {lab_pin.sym} -200 1200 0 1 {name=l111 lab=P3D}
C {pfet.sym} -980 1150 2 1 {name=N30 l=20n nfin=8}
C {lab_pin.sym} -960 1120 1 0 {name=l112 lab=VDD}
C {lab_pin.sym} -960 1150 0 1 {name=l113 lab=VDD}
T {scaled with its capacitors, 8 fins} -905 1142 0 0 0.2 0.2 {}
C {nfet.sym} -980 1250 0 0 {name=N31 l=20n nfin=8}
C {lab_pin.sym} -960 1280 3 0 {name=l114 lab=VSS}
C {lab_pin.sym} -960 1250 0 1 {name=l115 lab=VSS}
T {same scaling as the pmos} -905 1242 0 0 0.2 0.2 {}
C {pfet.sym} -540 1150 2 1 {name=N32 l=20n nfin=8}
C {lab_pin.sym} -520 1120 1 0 {name=l116 lab=VDD}
C {lab_pin.sym} -520 1150 0 1 {name=l117 lab=VDD}
T {second phase, so both nodes see equal drive} -465 1142 0 0 0.2 0.2 {}
C {nfet.sym} -540 1250 0 0 {name=N33 l=20n nfin=8}
C {lab_pin.sym} -520 1280 3 0 {name=l118 lab=VSS}
C {lab_pin.sym} -520 1250 0 1 {name=l119 lab=VSS}
T {same scaling as the pmos} -465 1242 0 0 0.2 0.2 {}

N -1300 1500 -1000 1500 {lab=P4}
N -1000 1450 -1000 1500 {lab=P4}
N -1000 1500 -1000 1550 {lab=P4}
N -960 1480 -960 1500 {lab=P4B}
N -960 1500 -960 1520 {lab=P4B}
N -960 1500 -560 1500 {lab=P4B}
N -560 1450 -560 1500 {lab=P4B}
N -560 1500 -560 1550 {lab=P4B}
N -520 1480 -520 1500 {lab=P4D}
N -520 1500 -520 1520 {lab=P4D}
N -520 1500 -200 1500 {lab=P4D}
C {lab_wire.sym} -600 1500 0 0 {name=l120 lab=P4B}
C {lab_pin.sym} -200 1500 0 1 {name=l121 lab=P4D}
C {pfet.sym} -980 1450 2 1 {name=N34 l=20n nfin=16}
C {lab_pin.sym} -960 1420 1 0 {name=l122 lab=VDD}
C {lab_pin.sym} -960 1450 0 1 {name=l123 lab=VDD}
T {scaled with its capacitors, 16 fins} -905 1442 0 0 0.2 0.2 {}
C {nfet.sym} -980 1550 0 0 {name=N35 l=20n nfin=16}
C {lab_pin.sym} -960 1580 3 0 {name=l124 lab=VSS}
C {lab_pin.sym} -960 1550 0 1 {name=l125 lab=VSS}
T {same scaling as the pmos} -905 1542 0 0 0.2 0.2 {}
C {pfet.sym} -540 1450 2 1 {name=N36 l=20n nfin=16}
C {lab_pin.sym} -520 1420 1 0 {name=l126 lab=VDD}
C {lab_pin.sym} -520 1450 0 1 {name=l127 lab=VDD}
T {second phase, so both nodes see equal drive} -465 1442 0 0 0.2 0.2 {}
C {nfet.sym} -540 1550 0 0 {name=N37 l=20n nfin=16}
C {lab_pin.sym} -520 1580 3 0 {name=l128 lab=VSS}
C {lab_pin.sym} -520 1550 0 1 {name=l129 lab=VSS}
T {same scaling as the pmos} -465 1542 0 0 0.2 0.2 {}

N -1300 1800 -1000 1800 {lab=P5}
N -1000 1750 -1000 1800 {lab=P5}
N -1000 1800 -1000 1850 {lab=P5}
N -960 1780 -960 1800 {lab=P5B}
N -960 1800 -960 1820 {lab=P5B}
N -960 1800 -560 1800 {lab=P5B}
N -560 1750 -560 1800 {lab=P5B}
N -560 1800 -560 1850 {lab=P5B}
N -520 1780 -520 1800 {lab=P5D}
N -520 1800 -520 1820 {lab=P5D}
N -520 1800 -200 1800 {lab=P5D}
C {lab_wire.sym} -600 1800 0 0 {name=l130 lab=P5B}
C {lab_pin.sym} -200 1800 0 1 {name=l131 lab=P5D}
C {pfet.sym} -980 1750 2 1 {name=N38 l=20n nfin=32}
C {lab_pin.sym} -960 1720 1 0 {name=l132 lab=VDD}
C {lab_pin.sym} -960 1750 0 1 {name=l133 lab=VDD}
T {scaled with its capacitors, 32 fins} -905 1742 0 0 0.2 0.2 {}
C {nfet.sym} -980 1850 0 0 {name=N39 l=20n nfin=32}
C {lab_pin.sym} -960 1880 3 0 {name=l134 lab=VSS}
C {lab_pin.sym} -960 1850 0 1 {name=l135 lab=VSS}
T {same scaling as the pmos} -905 1842 0 0 0.2 0.2 {}
C {pfet.sym} -540 1750 2 1 {name=N40 l=20n nfin=32}
C {lab_pin.sym} -520 1720 1 0 {name=l136 lab=VDD}
C {lab_pin.sym} -520 1750 0 1 {name=l137 lab=VDD}
T {second phase, so both nodes see equal drive} -465 1742 0 0 0.2 0.2 {}
C {nfet.sym} -540 1850 0 0 {name=N41 l=20n nfin=32}
C {lab_pin.sym} -520 1880 3 0 {name=l138 lab=VSS}
C {lab_pin.sym} -520 1850 0 1 {name=l139 lab=VSS}
T {same scaling as the pmos} -465 1842 0 0 0.2 0.2 {}

N -1300 2100 -1000 2100 {lab=P6}
N -1000 2050 -1000 2100 {lab=P6}
N -1000 2100 -1000 2150 {lab=P6}
N -960 2080 -960 2100 {lab=P6B}
N -960 2100 -960 2120 {lab=P6B}
N -960 2100 -560 2100 {lab=P6B}
N -560 2050 -560 2100 {lab=P6B}
N -560 2100 -560 2150 {lab=P6B}
N -520 2080 -520 2100 {lab=P6D}
N -520 2100 -520 2120 {lab=P6D}
N -520 2100 -200 2100 {lab=P6D}
C {lab_wire.sym} -600 2100 0 0 {name=l186 lab=P6B}
C {lab_pin.sym} -200 2100 0 1 {name=l187 lab=P6D}
C {pfet.sym} -980 2050 2 1 {name=N58 l=20n nfin=64}
C {lab_pin.sym} -960 2020 1 0 {name=l188 lab=VDD}
C {lab_pin.sym} -960 2050 0 1 {name=l189 lab=VDD}
T {scaled with its capacitors, 64 fins} -905 2042 0 0 0.2 0.2 {}
C {nfet.sym} -980 2150 0 0 {name=N59 l=20n nfin=64}
C {lab_pin.sym} -960 2180 3 0 {name=l190 lab=VSS}
C {lab_pin.sym} -960 2150 0 1 {name=l191 lab=VSS}
T {same scaling as the pmos} -905 2142 0 0 0.2 0.2 {}
C {pfet.sym} -540 2050 2 1 {name=N60 l=20n nfin=64}
C {lab_pin.sym} -520 2020 1 0 {name=l192 lab=VDD}
C {lab_pin.sym} -520 2050 0 1 {name=l193 lab=VDD}
T {second phase, so both nodes see equal drive} -465 2042 0 0 0.2 0.2 {}
C {nfet.sym} -540 2150 0 0 {name=N61 l=20n nfin=64}
C {lab_pin.sym} -520 2180 3 0 {name=l194 lab=VSS}
C {lab_pin.sym} -520 2150 0 1 {name=l195 lab=VSS}
T {same scaling as the pmos} -465 2142 0 0 0.2 0.2 {}

T {wire loads} 20 780 0 0 0.3 0.3 {}
C {capa.sym} 60 900 0 0 {name=C1 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 60 870 0 0 {name=l140 lab=TAIL}
C {lab_pin.sym} 60 930 0 0 {name=l141 lab=VSS}
C {capa.sym} 280 900 0 0 {name=C2 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 280 870 0 0 {name=l142 lab=XP}
C {lab_pin.sym} 280 930 0 0 {name=l143 lab=VSS}
C {capa.sym} 500 900 0 0 {name=C3 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 500 870 0 0 {name=l144 lab=XN}
C {lab_pin.sym} 500 930 0 0 {name=l145 lab=VSS}
C {capa.sym} 720 900 0 0 {name=C4 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 720 870 0 0 {name=l146 lab=LN}
C {lab_pin.sym} 720 930 0 0 {name=l147 lab=VSS}
C {capa.sym} 940 900 0 0 {name=C5 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 940 870 0 0 {name=l148 lab=LP}
C {lab_pin.sym} 940 930 0 0 {name=l149 lab=VSS}
C {capa.sym} 60 1080 0 0 {name=C6 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 60 1050 0 0 {name=l150 lab=QP}
C {lab_pin.sym} 60 1110 0 0 {name=l151 lab=VSS}
C {capa.sym} 280 1080 0 0 {name=C7 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 280 1050 0 0 {name=l152 lab=QN}
C {lab_pin.sym} 280 1110 0 0 {name=l153 lab=VSS}
C {capa.sym} 500 1080 0 0 {name=C8 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 500 1050 0 0 {name=l154 lab=P0B}
C {lab_pin.sym} 500 1110 0 0 {name=l155 lab=VSS}
C {capa.sym} 720 1080 0 0 {name=C9 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 720 1050 0 0 {name=l156 lab=P1B}
C {lab_pin.sym} 720 1110 0 0 {name=l157 lab=VSS}
C {capa.sym} 940 1080 0 0 {name=C10 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 940 1050 0 0 {name=l158 lab=P2B}
C {lab_pin.sym} 940 1110 0 0 {name=l159 lab=VSS}
C {capa.sym} 60 1260 0 0 {name=C11 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 60 1230 0 0 {name=l160 lab=P3B}
C {lab_pin.sym} 60 1290 0 0 {name=l161 lab=VSS}
C {capa.sym} 280 1260 0 0 {name=C12 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 280 1230 0 0 {name=l162 lab=P4B}
C {lab_pin.sym} 280 1290 0 0 {name=l163 lab=VSS}
C {capa.sym} 500 1260 0 0 {name=C13 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 500 1230 0 0 {name=l164 lab=P5B}
C {lab_pin.sym} 500 1290 0 0 {name=l165 lab=VSS}
C {capa.sym} 720 1260 0 0 {name=C14 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 720 1230 0 0 {name=l166 lab=P0D}
C {lab_pin.sym} 720 1290 0 0 {name=l167 lab=VSS}
C {capa.sym} 940 1260 0 0 {name=C15 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 940 1230 0 0 {name=l168 lab=P1D}
C {lab_pin.sym} 940 1290 0 0 {name=l169 lab=VSS}
C {capa.sym} 60 1440 0 0 {name=C16 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 60 1410 0 0 {name=l170 lab=P2D}
C {lab_pin.sym} 60 1470 0 0 {name=l171 lab=VSS}
C {capa.sym} 280 1440 0 0 {name=C17 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 280 1410 0 0 {name=l172 lab=P3D}
C {lab_pin.sym} 280 1470 0 0 {name=l173 lab=VSS}
C {capa.sym} 500 1440 0 0 {name=C18 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 500 1410 0 0 {name=l174 lab=P4D}
C {lab_pin.sym} 500 1470 0 0 {name=l175 lab=VSS}
C {capa.sym} 720 1440 0 0 {name=C19 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 720 1410 0 0 {name=l176 lab=P5D}
C {lab_pin.sym} 720 1470 0 0 {name=l177 lab=VSS}
C {capa.sym} 940 1440 0 0 {name=C20 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 940 1410 0 0 {name=l196 lab=P6B}
C {lab_pin.sym} 940 1470 0 0 {name=l197 lab=VSS}
C {capa.sym} 60 1620 0 0 {name=C21 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 60 1590 0 0 {name=l198 lab=P6D}
C {lab_pin.sym} 60 1650 0 0 {name=l199 lab=VSS}
