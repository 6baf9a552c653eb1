v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sr_latch.sch  set-reset latch for the RZ slicer outputs} 0 -560 0 0 0.4 0.4 {}
C {ipin.sym} 60 160 0 0 {name=p1 lab=S}
C {ipin.sym} 60 760 0 0 {name=p2 lab=R}
C {opin.sym} 1800 160 0 0 {name=p3 lab=Q}
C {opin.sym} 1800 760 0 0 {name=p4 lab=QB}
C {iopin.sym} 60 -460 0 1 {name=p5 lab=VDD}
C {iopin.sym} 60 -420 0 1 {name=p6 lab=VSS}
T {S sets Q high and R clears it. With S and R both low the state is held.} 600 -470 0 0 0.25 0.25 {}
T {S and R must never be high together.} 600 -446 0 0 0.25 0.25 {}

T {input inverters} 240 -260 0 0 0.3 0.3 {}
N 60 160 120 160 {lab=S}
N 120 160 230 160 {lab=S}
N 230 100 280 100 {lab=S}
N 230 100 230 160 {lab=S}
N 230 160 230 220 {lab=S}
N 230 220 280 220 {lab=S}
C {pfet.sym} 300 100 2 1 {name=N1 l=20n nfin=4}
C {nfet.sym} 300 220 0 0 {name=N2 l=20n nfin=10}
T {restores SB during precharge, not critical} 410 92 0 0 0.2 0.2 {}
T {fast fall of SB turns on the Q pull-up} 410 212 0 0 0.2 0.2 {}
N 320 40 320 70 {lab=VDD}
N 320 100 340 100 {lab=VDD}
N 320 220 340 220 {lab=VSS}
N 320 250 320 280 {lab=VSS}
C {lab_pin.sym} 320 40 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 340 100 2 0 {name=l2 lab=VDD}
C {lab_pin.sym} 340 220 2 0 {name=l3 lab=VSS}
C {lab_pin.sym} 320 280 0 0 {name=l4 lab=VSS}

N 60 760 150 760 {lab=R}
N 150 760 230 760 {lab=R}
N 230 700 280 700 {lab=R}
N 230 700 230 760 {lab=R}
N 230 760 230 820 {lab=R}
N 230 820 280 820 {lab=R}
C {pfet.sym} 300 700 2 1 {name=N3 l=20n nfin=4}
C {nfet.sym} 300 820 0 0 {name=N4 l=20n nfin=10}
T {matches N1} 410 692 0 0 0.2 0.2 {}
T {matches N2} 410 812 0 0 0.2 0.2 {}
N 320 640 320 670 {lab=VDD}
N 320 700 340 700 {lab=VDD}
N 320 820 340 820 {lab=VSS}
N 320 850 320 880 {lab=VSS}
C {lab_pin.sym} 320 640 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 340 700 2 0 {name=l6 lab=VDD}
C {lab_pin.sym} 340 820 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 880 0 0 {name=l8 lab=VSS}

T {set and reset drivers} 740 -260 0 0 0.3 0.3 {}
N 320 130 320 160 {lab=SB}
N 320 160 320 190 {lab=SB}
N 320 160 560 160 {lab=SB}
N 560 160 760 160 {lab=SB}
C {lab_wire.sym} 560 160 0 0 {name=l9 lab=SB}
N 760 100 760 160 {lab=SB}
N 760 100 800 100 {lab=SB}
N 150 460 150 760 {lab=R}
N 150 460 720 460 {lab=R}
N 720 220 720 460 {lab=R}
N 720 220 800 220 {lab=R}
C {pfet.sym} 820 100 2 1 {name=N5 l=20n nfin=28}
C {nfet.sym} 820 220 0 0 {name=N6 l=20n nfin=12}
T {charges the tap gates and wire in a few ps} 930 92 0 0 0.2 0.2 {}
T {pulls Q down one gate after R rises} 930 212 0 0 0.2 0.2 {}
N 840 40 840 70 {lab=VDD}
N 840 100 860 100 {lab=VDD}
N 840 220 860 220 {lab=VSS}
N 840 250 840 280 {lab=VSS}
C {lab_pin.sym} 840 40 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 860 100 2 0 {name=l11 lab=VDD}
C {lab_pin.sym} 860 220 2 0 {name=l12 lab=VSS}
C {lab_pin.sym} 840 280 0 0 {name=l13 lab=VSS}
N 840 130 840 160 {lab=Q}
N 840 160 840 190 {lab=Q}

N 320 730 320 760 {lab=RB}
N 320 760 320 790 {lab=RB}
N 320 760 560 760 {lab=RB}
N 560 760 760 760 {lab=RB}
C {lab_wire.sym} 560 760 0 0 {name=l14 lab=RB}
N 760 700 760 760 {lab=RB}
N 760 700 800 700 {lab=RB}
N 120 160 120 960 {lab=S}
N 120 960 680 960 {lab=S}
N 680 820 680 960 {lab=S}
N 680 820 800 820 {lab=S}
C {pfet.sym} 820 700 2 1 {name=N7 l=20n nfin=28}
C {nfet.sym} 820 820 0 0 {name=N8 l=20n nfin=12}
T {matches N5} 930 692 0 0 0.2 0.2 {}
T {matches N6} 930 812 0 0 0.2 0.2 {}
N 840 640 840 670 {lab=VDD}
N 840 700 860 700 {lab=VDD}
N 840 820 860 820 {lab=VSS}
N 840 850 840 880 {lab=VSS}
C {lab_pin.sym} 840 640 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 860 700 2 0 {name=l16 lab=VDD}
C {lab_pin.sym} 860 820 2 0 {name=l17 lab=VSS}
C {lab_pin.sym} 840 880 0 0 {name=l18 lab=VSS}
N 840 730 840 760 {lab=QB}
N 840 760 840 790 {lab=QB}

T {state keeper} 1300 -260 0 0 0.3 0.3 {}
N 840 160 1200 160 {lab=Q}
N 1200 160 1240 160 {lab=Q}
N 1240 -140 1240 160 {lab=Q}
N 1240 -140 1720 -140 {lab=Q}
N 1720 -140 1720 160 {lab=Q}
N 1200 160 1200 500 {lab=Q}
N 1200 500 1310 500 {lab=Q}
N 1310 500 1310 700 {lab=Q}

N 840 760 1170 760 {lab=QB}
N 1170 760 1240 760 {lab=QB}
N 1240 760 1240 1060 {lab=QB}
N 1240 1060 1720 1060 {lab=QB}
N 1720 760 1720 1060 {lab=QB}
N 1170 420 1170 760 {lab=QB}
N 1170 420 1310 420 {lab=QB}
N 1310 220 1310 420 {lab=QB}

N 1310 100 1360 100 {lab=QB}
N 1310 100 1310 220 {lab=QB}
N 1310 220 1360 220 {lab=QB}
C {pfet.sym} 1380 100 2 1 {name=N9 l=20n nfin=1}
C {nfet.sym} 1380 220 0 0 {name=N10 l=20n nfin=1}
T {weak, so the drivers overpower it} 1490 92 0 0 0.2 0.2 {}
T {weak keeper} 1490 212 0 0 0.2 0.2 {}
N 1400 40 1400 70 {lab=VDD}
N 1400 100 1420 100 {lab=VDD}
N 1400 220 1420 220 {lab=VSS}
N 1400 250 1400 280 {lab=VSS}
C {lab_pin.sym} 1400 40 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1420 100 2 0 {name=l20 lab=VDD}
C {lab_pin.sym} 1420 220 2 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1400 280 0 0 {name=l22 lab=VSS}
N 1400 130 1400 160 {lab=Q}
N 1400 160 1400 190 {lab=Q}
N 1400 160 1720 160 {lab=Q}
N 1720 160 1800 160 {lab=Q}

N 1310 700 1360 700 {lab=Q}
N 1310 700 1310 820 {lab=Q}
N 1310 820 1360 820 {lab=Q}
C {pfet.sym} 1380 700 2 1 {name=N11 l=20n nfin=1}
C {nfet.sym} 1380 820 0 0 {name=N12 l=20n nfin=1}
T {matches N9} 1490 692 0 0 0.2 0.2 {}
T {matches N10} 1490 812 0 0 0.2 0.2 {}
N 1400 640 1400 670 {lab=VDD}
N 1400 700 1420 700 {lab=VDD}
N 1400 820 1420 820 {lab=VSS}
N 1400 850 1400 880 {lab=VSS}
C {lab_pin.sym} 1400 640 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1420 700 2 0 {name=l24 lab=VDD}
C {lab_pin.sym} 1420 820 2 0 {name=l25 lab=VSS}
C {lab_pin.sym} 1400 880 0 0 {name=l26 lab=VSS}
N 1400 730 1400 760 {lab=QB}
N 1400 760 1400 790 {lab=QB}
N 1400 760 1720 760 {lab=QB}
N 1720 760 1800 760 {lab=QB}

T {wire loads} 240 1140 0 0 0.3 0.3 {}
C {capa.sym} 300 1280 0 0 {name=C1 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 300 1250 0 0 {name=l27 lab=SB}
C {lab_pin.sym} 300 1310 0 0 {name=l28 lab=VSS}
C {capa.sym} 600 1280 0 0 {name=C2 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 600 1250 0 0 {name=l29 lab=RB}
C {lab_pin.sym} 600 1310 0 0 {name=l30 lab=VSS}
C {capa.sym} 900 1280 0 0 {name=C3 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 900 1250 0 0 {name=l31 lab=Q}
C {lab_pin.sym} 900 1310 0 0 {name=l32 lab=VSS}
C {capa.sym} 1200 1280 0 0 {name=C4 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1200 1250 0 0 {name=l33 lab=QB}
C {lab_pin.sym} 1200 1310 0 0 {name=l34 lab=VSS}
