v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sr_latch.sch  set-reset latch for the RZ slicer outputs} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} 0 -210 0 0 {name=p1 lab=S}
C {ipin.sym} 0 -180 0 0 {name=p2 lab=R}
C {opin.sym} 0 -150 0 0 {name=p3 lab=Q}
C {opin.sym} 0 -120 0 0 {name=p4 lab=QB}
C {iopin.sym} 0 -90 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 -60 0 0 {name=p6 lab=VSS}
T {S sets Q high and R clears it. With S and R both low the state is held.} 600 -210 0 0 0.25 0.25 {}
T {S and R must never be high together.} 600 -186 0 0 0.25 0.25 {}

T {input inverters} 160 120 0 0 0.3 0.3 {}
C {pfet.sym} 200 240 0 0 {name=N1 l=20n nfin=4}
C {lab_pin.sym} 220 210 0 0 {name=l1 lab=SB}
C {lab_pin.sym} 180 240 0 0 {name=l2 lab=S}
C {lab_pin.sym} 220 270 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 220 240 0 0 {name=l4 lab=VDD}
T {restores SB during precharge, not critical} 240 230 0 0 0.2 0.2 {}
C {nfet.sym} 640 240 0 0 {name=N2 l=20n nfin=10}
C {lab_pin.sym} 660 210 0 0 {name=l5 lab=SB}
C {lab_pin.sym} 620 240 0 0 {name=l6 lab=S}
C {lab_pin.sym} 660 270 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 660 240 0 0 {name=l8 lab=VSS}
T {fast fall of SB turns on the Q pull-up} 680 230 0 0 0.2 0.2 {}
C {pfet.sym} 1080 240 0 0 {name=N3 l=20n nfin=4}
C {lab_pin.sym} 1100 210 0 0 {name=l9 lab=RB}
C {lab_pin.sym} 1060 240 0 0 {name=l10 lab=R}
C {lab_pin.sym} 1100 270 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 1100 240 0 0 {name=l12 lab=VDD}
T {matches N1} 1120 230 0 0 0.2 0.2 {}
C {nfet.sym} 1520 240 0 0 {name=N4 l=20n nfin=10}
C {lab_pin.sym} 1540 210 0 0 {name=l13 lab=RB}
C {lab_pin.sym} 1500 240 0 0 {name=l14 lab=R}
C {lab_pin.sym} 1540 270 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1540 240 0 0 {name=l16 lab=VSS}
T {matches N2} 1560 230 0 0 0.2 0.2 {}

T {set and reset drivers} 160 440 0 0 0.3 0.3 {}
C {pfet.sym} 200 560 0 0 {name=N5 l=20n nfin=28}
C {lab_pin.sym} 220 530 0 0 {name=l17 lab=Q}
C {lab_pin.sym} 180 560 0 0 {name=l18 lab=SB}
C {lab_pin.sym} 220 590 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 220 560 0 0 {name=l20 lab=VDD}
T {charges the tap gates and wire in a few ps} 240 550 0 0 0.2 0.2 {}
C {nfet.sym} 640 560 0 0 {name=N6 l=20n nfin=12}
C {lab_pin.sym} 660 530 0 0 {name=l21 lab=Q}
C {lab_pin.sym} 620 560 0 0 {name=l22 lab=R}
C {lab_pin.sym} 660 590 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 660 560 0 0 {name=l24 lab=VSS}
T {pulls Q down one gate after R rises} 680 550 0 0 0.2 0.2 {}
C {pfet.sym} 1080 560 0 0 {name=N7 l=20n nfin=28}
C {lab_pin.sym} 1100 530 0 0 {name=l25 lab=QB}
C {lab_pin.sym} 1060 560 0 0 {name=l26 lab=RB}
C {lab_pin.sym} 1100 590 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1100 560 0 0 {name=l28 lab=VDD}
T {matches N5} 1120 550 0 0 0.2 0.2 {}
C {nfet.sym} 1520 560 0 0 {name=N8 l=20n nfin=12}
C {lab_pin.sym} 1540 530 0 0 {name=l29 lab=QB}
C {lab_pin.sym} 1500 560 0 0 {name=l30 lab=S}
C {lab_pin.sym} 1540 590 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1540 560 0 0 {name=l32 lab=VSS}
T {matches N6} 1560 550 0 0 0.2 0.2 {}

T {state keeper} 160 760 0 0 0.3 0.3 {}
C {pfet.sym} 200 880 0 0 {name=N9 l=20n nfin=1}
C {lab_pin.sym} 220 850 0 0 {name=l33 lab=Q}
C {lab_pin.sym} 180 880 0 0 {name=l34 lab=QB}
C {lab_pin.sym} 220 910 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 220 880 0 0 {name=l36 lab=VDD}
T {weak, so the drivers overpower it} 240 870 0 0 0.2 0.2 {}
C {nfet.sym} 640 880 0 0 {name=N10 l=20n nfin=1}
C {lab_pin.sym} 660 850 0 0 {name=l37 lab=Q}
C {lab_pin.sym} 620 880 0 0 {name=l38 lab=QB}
C {lab_pin.sym} 660 910 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 660 880 0 0 {name=l40 lab=VSS}
T {weak keeper} 680 870 0 0 0.2 0.2 {}
C {pfet.sym} 1080 880 0 0 {name=N11 l=20n nfin=1}
C {lab_pin.sym} 1100 850 0 0 {name=l41 lab=QB}
C {lab_pin.sym} 1060 880 0 0 {name=l42 lab=Q}
C {lab_pin.sym} 1100 910 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1100 880 0 0 {name=l44 lab=VDD}
T {matches N9} 1120 870 0 0 0.2 0.2 {}
C {nfet.sym} 1520 880 0 0 {name=N12 l=20n nfin=1}
C {lab_pin.sym} 1540 850 0 0 {name=l45 lab=QB}
C {lab_pin.sym} 1500 880 0 0 {name=l46 lab=Q}
C {lab_pin.sym} 1540 910 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1540 880 0 0 {name=l48 lab=VSS}
T {matches N10} 1560 870 0 0 0.2 0.2 {}

T {wire loads} 160 1080 0 0 0.3 0.3 {}
C {capa.sym} 200 1180 0 0 {name=C1 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 200 1150 0 0 {name=l49 lab=SB}
C {lab_pin.sym} 200 1210 0 0 {name=l50 lab=VSS}
C {capa.sym} 400 1180 0 0 {name=C2 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 400 1150 0 0 {name=l51 lab=RB}
C {lab_pin.sym} 400 1210 0 0 {name=l52 lab=VSS}
C {capa.sym} 600 1180 0 0 {name=C3 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 600 1150 0 0 {name=l53 lab=Q}
C {lab_pin.sym} 600 1210 0 0 {name=l54 lab=VSS}
C {capa.sym} 800 1180 0 0 {name=C4 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 800 1150 0 0 {name=l55 lab=QB}
C {lab_pin.sym} 800 1210 0 0 {name=l56 lab=VSS}
