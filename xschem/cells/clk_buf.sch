v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clk_buf.sch  complementary CMOS clock drivers} 0 -320 0 0 0.4 0.4 {}
C {ipin.sym} 0 -240 0 0 {name=p1 lab=CKP}
C {ipin.sym} 0 -210 0 0 {name=p2 lab=CKN}
C {opin.sym} 0 -180 0 0 {name=p3 lab=CK0}
C {opin.sym} 0 -150 0 0 {name=p4 lab=CK180}
C {iopin.sym} 0 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 -90 0 0 {name=p6 lab=VSS}

T {true chain} 160 -120 0 0 0.3 0.3 {}
C {pfet.sym} 200 0 0 0 {name=N1 l=20n nfin=4}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=true1}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=CKP}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {matched to the n side for an even duty cycle} 240 -10 0 0 0.2 0.2 {}
C {nfet.sym} 620 0 0 0 {name=N2 l=20n nfin=4}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=true1}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=CKP}
C {lab_pin.sym} 640 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 640 0 0 0 {name=l8 lab=VSS}
T {input stage, light load on the 50 ohm source} 660 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1040 0 0 0 {name=N3 l=20n nfin=10}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=true2}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=true1}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=VDD}
T {matched to the n side for an even duty cycle} 1080 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1460 0 0 0 {name=N4 l=20n nfin=10}
C {lab_pin.sym} 1480 -30 0 0 {name=l13 lab=true2}
C {lab_pin.sym} 1440 0 0 0 {name=l14 lab=true1}
C {lab_pin.sym} 1480 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1480 0 0 0 {name=l16 lab=VSS}
T {taper of about 2.5} 1500 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1880 0 0 0 {name=N5 l=20n nfin=24}
C {lab_pin.sym} 1900 -30 0 0 {name=l17 lab=true3}
C {lab_pin.sym} 1860 0 0 0 {name=l18 lab=true2}
C {lab_pin.sym} 1900 30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1900 0 0 0 {name=l20 lab=VDD}
T {matched to the n side for an even duty cycle} 1920 -10 0 0 0.2 0.2 {}
C {nfet.sym} 2300 0 0 0 {name=N6 l=20n nfin=24}
C {lab_pin.sym} 2320 -30 0 0 {name=l21 lab=true3}
C {lab_pin.sym} 2280 0 0 0 {name=l22 lab=true2}
C {lab_pin.sym} 2320 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2320 0 0 0 {name=l24 lab=VSS}
T {taper of about 2.5} 2340 -10 0 0 0.2 0.2 {}
C {pfet.sym} 2720 0 0 0 {name=N7 l=20n nfin=60}
C {lab_pin.sym} 2740 -30 0 0 {name=l25 lab=CK0}
C {lab_pin.sym} 2700 0 0 0 {name=l26 lab=true3}
C {lab_pin.sym} 2740 30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 2740 0 0 0 {name=l28 lab=VDD}
T {matched to the n side for an even duty cycle} 2760 -10 0 0 0.2 0.2 {}
C {nfet.sym} 3140 0 0 0 {name=N8 l=20n nfin=60}
C {lab_pin.sym} 3160 -30 0 0 {name=l29 lab=CK0}
C {lab_pin.sym} 3120 0 0 0 {name=l30 lab=true3}
C {lab_pin.sym} 3160 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 3160 0 0 0 {name=l32 lab=VSS}
T {drives the slicer clocks and the deserializer} 3180 -10 0 0 0.2 0.2 {}

T {complement chain} 160 240 0 0 0.3 0.3 {}
C {pfet.sym} 200 360 0 0 {name=N9 l=20n nfin=4}
C {lab_pin.sym} 220 330 0 0 {name=l33 lab=complement1}
C {lab_pin.sym} 180 360 0 0 {name=l34 lab=CKN}
C {lab_pin.sym} 220 390 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 220 360 0 0 {name=l36 lab=VDD}
T {matched to the n side for an even duty cycle} 240 350 0 0 0.2 0.2 {}
C {nfet.sym} 620 360 0 0 {name=N10 l=20n nfin=4}
C {lab_pin.sym} 640 330 0 0 {name=l37 lab=complement1}
C {lab_pin.sym} 600 360 0 0 {name=l38 lab=CKN}
C {lab_pin.sym} 640 390 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 640 360 0 0 {name=l40 lab=VSS}
T {input stage, light load on the 50 ohm source} 660 350 0 0 0.2 0.2 {}
C {pfet.sym} 1040 360 0 0 {name=N11 l=20n nfin=10}
C {lab_pin.sym} 1060 330 0 0 {name=l41 lab=complement2}
C {lab_pin.sym} 1020 360 0 0 {name=l42 lab=complement1}
C {lab_pin.sym} 1060 390 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1060 360 0 0 {name=l44 lab=VDD}
T {matched to the n side for an even duty cycle} 1080 350 0 0 0.2 0.2 {}
C {nfet.sym} 1460 360 0 0 {name=N12 l=20n nfin=10}
C {lab_pin.sym} 1480 330 0 0 {name=l45 lab=complement2}
C {lab_pin.sym} 1440 360 0 0 {name=l46 lab=complement1}
C {lab_pin.sym} 1480 390 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1480 360 0 0 {name=l48 lab=VSS}
T {taper of about 2.5} 1500 350 0 0 0.2 0.2 {}
C {pfet.sym} 1880 360 0 0 {name=N13 l=20n nfin=24}
C {lab_pin.sym} 1900 330 0 0 {name=l49 lab=complement3}
C {lab_pin.sym} 1860 360 0 0 {name=l50 lab=complement2}
C {lab_pin.sym} 1900 390 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1900 360 0 0 {name=l52 lab=VDD}
T {matched to the n side for an even duty cycle} 1920 350 0 0 0.2 0.2 {}
C {nfet.sym} 2300 360 0 0 {name=N14 l=20n nfin=24}
C {lab_pin.sym} 2320 330 0 0 {name=l53 lab=complement3}
C {lab_pin.sym} 2280 360 0 0 {name=l54 lab=complement2}
C {lab_pin.sym} 2320 390 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 2320 360 0 0 {name=l56 lab=VSS}
T {taper of about 2.5} 2340 350 0 0 0.2 0.2 {}
C {pfet.sym} 2720 360 0 0 {name=N15 l=20n nfin=60}
C {lab_pin.sym} 2740 330 0 0 {name=l57 lab=CK180}
C {lab_pin.sym} 2700 360 0 0 {name=l58 lab=complement3}
C {lab_pin.sym} 2740 390 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 2740 360 0 0 {name=l60 lab=VDD}
T {matched to the n side for an even duty cycle} 2760 350 0 0 0.2 0.2 {}
C {nfet.sym} 3140 360 0 0 {name=N16 l=20n nfin=60}
C {lab_pin.sym} 3160 330 0 0 {name=l61 lab=CK180}
C {lab_pin.sym} 3120 360 0 0 {name=l62 lab=complement3}
C {lab_pin.sym} 3160 390 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 3160 360 0 0 {name=l64 lab=VSS}
T {drives the slicer clocks and the deserializer} 3180 350 0 0 0.2 0.2 {}

T {cross coupling} 160 600 0 0 0.3 0.3 {}
C {pfet.sym} 200 720 0 0 {name=N17 l=20n nfin=4}
C {lab_pin.sym} 220 690 0 0 {name=l65 lab=complement2}
C {lab_pin.sym} 180 720 0 0 {name=l66 lab=true2}
C {lab_pin.sym} 220 750 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 220 720 0 0 {name=l68 lab=VDD}
T {matched pull-up} 240 710 0 0 0.2 0.2 {}
C {nfet.sym} 620 720 0 0 {name=N18 l=20n nfin=4}
C {lab_pin.sym} 640 690 0 0 {name=l69 lab=complement2}
C {lab_pin.sym} 600 720 0 0 {name=l70 lab=true2}
C {lab_pin.sym} 640 750 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 640 720 0 0 {name=l72 lab=VSS}
T {pulls the phases together} 660 710 0 0 0.2 0.2 {}
C {pfet.sym} 1040 720 0 0 {name=N19 l=20n nfin=4}
C {lab_pin.sym} 1060 690 0 0 {name=l73 lab=true2}
C {lab_pin.sym} 1020 720 0 0 {name=l74 lab=complement2}
C {lab_pin.sym} 1060 750 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 1060 720 0 0 {name=l76 lab=VDD}
T {matched pull-up} 1080 710 0 0 0.2 0.2 {}
C {nfet.sym} 1460 720 0 0 {name=N20 l=20n nfin=4}
C {lab_pin.sym} 1480 690 0 0 {name=l77 lab=true2}
C {lab_pin.sym} 1440 720 0 0 {name=l78 lab=complement2}
C {lab_pin.sym} 1480 750 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1480 720 0 0 {name=l80 lab=VSS}
T {pulls the phases together} 1500 710 0 0 0.2 0.2 {}
C {pfet.sym} 1880 720 0 0 {name=N21 l=20n nfin=20}
C {lab_pin.sym} 1900 690 0 0 {name=l81 lab=CK180}
C {lab_pin.sym} 1860 720 0 0 {name=l82 lab=CK0}
C {lab_pin.sym} 1900 750 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 1900 720 0 0 {name=l84 lab=VDD}
T {matched pull-up} 1920 710 0 0 0.2 0.2 {}
C {nfet.sym} 2300 720 0 0 {name=N22 l=20n nfin=20}
C {lab_pin.sym} 2320 690 0 0 {name=l85 lab=CK180}
C {lab_pin.sym} 2280 720 0 0 {name=l86 lab=CK0}
C {lab_pin.sym} 2320 750 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2320 720 0 0 {name=l88 lab=VSS}
T {pulls the phases together} 2340 710 0 0 0.2 0.2 {}
C {pfet.sym} 2720 720 0 0 {name=N23 l=20n nfin=20}
C {lab_pin.sym} 2740 690 0 0 {name=l89 lab=CK0}
C {lab_pin.sym} 2700 720 0 0 {name=l90 lab=CK180}
C {lab_pin.sym} 2740 750 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 2740 720 0 0 {name=l92 lab=VDD}
T {matched pull-up} 2760 710 0 0 0.2 0.2 {}
C {nfet.sym} 3140 720 0 0 {name=N24 l=20n nfin=20}
C {lab_pin.sym} 3160 690 0 0 {name=l93 lab=CK0}
C {lab_pin.sym} 3120 720 0 0 {name=l94 lab=CK180}
C {lab_pin.sym} 3160 750 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 3160 720 0 0 {name=l96 lab=VSS}
T {pulls the phases together} 3180 710 0 0 0.2 0.2 {}

T {wire loads} 160 960 0 0 0.3 0.3 {}
C {capa.sym} 200 1180 0 0 {name=C100 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 200 1150 0 0 {name=l97 lab=true1}
C {lab_pin.sym} 200 1210 0 0 {name=l98 lab=VSS}
C {capa.sym} 350 1180 0 0 {name=C101 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 350 1150 0 0 {name=l99 lab=true2}
C {lab_pin.sym} 350 1210 0 0 {name=l100 lab=VSS}
C {capa.sym} 500 1180 0 0 {name=C102 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 500 1150 0 0 {name=l101 lab=true3}
C {lab_pin.sym} 500 1210 0 0 {name=l102 lab=VSS}
C {capa.sym} 650 1180 0 0 {name=C103 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 650 1150 0 0 {name=l103 lab=CK0}
C {lab_pin.sym} 650 1210 0 0 {name=l104 lab=VSS}
C {capa.sym} 800 1180 0 0 {name=C104 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 800 1150 0 0 {name=l105 lab=complement1}
C {lab_pin.sym} 800 1210 0 0 {name=l106 lab=VSS}
C {capa.sym} 950 1180 0 0 {name=C105 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 950 1150 0 0 {name=l107 lab=complement2}
C {lab_pin.sym} 950 1210 0 0 {name=l108 lab=VSS}
C {capa.sym} 1100 1180 0 0 {name=C106 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1100 1150 0 0 {name=l109 lab=complement3}
C {lab_pin.sym} 1100 1210 0 0 {name=l110 lab=VSS}
C {capa.sym} 1250 1180 0 0 {name=C107 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1250 1150 0 0 {name=l111 lab=CK180}
C {lab_pin.sym} 1250 1210 0 0 {name=l112 lab=VSS}
