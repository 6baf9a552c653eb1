v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clk_buf.sch  complementary CMOS clock drivers} 0 -560 0 0 0.4 0.4 {}
C {ipin.sym} 60 160 0 0 {name=p1 lab=CKP}
C {ipin.sym} 60 760 0 0 {name=p2 lab=CKN}
C {opin.sym} 3300 160 0 0 {name=p3 lab=CK0}
C {opin.sym} 3300 760 0 0 {name=p4 lab=CK180}
C {iopin.sym} 60 -460 0 1 {name=p5 lab=VDD}
C {iopin.sym} 60 -420 0 1 {name=p6 lab=VSS}

T {true chain} 240 -260 0 0 0.3 0.3 {}
N 60 160 230 160 {lab=CKP}
N 230 100 280 100 {lab=CKP}
N 230 100 230 160 {lab=CKP}
N 230 160 230 220 {lab=CKP}
N 230 220 280 220 {lab=CKP}
C {pfet.sym} 300 100 2 1 {name=N1 l=20n nfin=4}
C {nfet.sym} 300 220 0 0 {name=N2 l=20n nfin=4}
T {matched to the n side for an even duty cycle} 410 92 0 0 0.2 0.2 {}
T {input stage, light load on the 50 ohm source} 410 212 0 0 0.2 0.2 {}
N 320 40 320 70 {lab=VDD}
N 320 100 340 100 {lab=VDD}
N 320 220 340 220 {lab=VSS}
N 320 250 320 280 {lab=VSS}
C {lab_pin.sym} 320 40 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 340 100 2 0 {name=l2 lab=VDD}
C {lab_pin.sym} 340 220 2 0 {name=l3 lab=VSS}
C {lab_pin.sym} 320 280 0 0 {name=l4 lab=VSS}
N 320 130 320 160 {lab=true1}
N 320 160 320 190 {lab=true1}
N 320 160 500 160 {lab=true1}
N 500 160 710 160 {lab=true1}
C {lab_wire.sym} 500 160 0 0 {name=l5 lab=true1}

N 710 100 760 100 {lab=true1}
N 710 100 710 160 {lab=true1}
N 710 160 710 220 {lab=true1}
N 710 220 760 220 {lab=true1}
C {pfet.sym} 780 100 2 1 {name=N3 l=20n nfin=10}
C {nfet.sym} 780 220 0 0 {name=N4 l=20n nfin=10}
T {matched to the n side for an even duty cycle} 890 92 0 0 0.2 0.2 {}
T {taper of about 2.5} 890 212 0 0 0.2 0.2 {}
N 800 40 800 70 {lab=VDD}
N 800 100 820 100 {lab=VDD}
N 800 220 820 220 {lab=VSS}
N 800 250 800 280 {lab=VSS}
C {lab_pin.sym} 800 40 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 820 100 2 0 {name=l7 lab=VDD}
C {lab_pin.sym} 820 220 2 0 {name=l8 lab=VSS}
C {lab_pin.sym} 800 280 0 0 {name=l9 lab=VSS}
N 800 130 800 160 {lab=true2}
N 800 160 800 190 {lab=true2}
N 800 160 1000 160 {lab=true2}
N 1000 160 1220 160 {lab=true2}
N 1220 160 1260 160 {lab=true2}
C {lab_wire.sym} 1000 160 0 0 {name=l10 lab=true2}

T {cross coupling} 1240 -260 0 0 0.3 0.3 {}
N 1260 -140 1260 160 {lab=true2}
N 1260 -140 1700 -140 {lab=true2}
N 1700 -140 1700 160 {lab=true2}
N 1220 160 1220 500 {lab=true2}
N 1220 500 1330 500 {lab=true2}
N 1330 500 1330 700 {lab=true2}
N 1330 100 1380 100 {lab=complement2}
N 1330 100 1330 220 {lab=complement2}
N 1330 220 1380 220 {lab=complement2}
N 1330 220 1330 420 {lab=complement2}
C {pfet.sym} 1400 100 2 1 {name=N19 l=20n nfin=4}
C {nfet.sym} 1400 220 0 0 {name=N20 l=20n nfin=4}
T {matched pull-up} 1510 92 0 0 0.2 0.2 {}
T {pulls the phases together} 1510 212 0 0 0.2 0.2 {}
N 1420 40 1420 70 {lab=VDD}
N 1420 100 1440 100 {lab=VDD}
N 1420 220 1440 220 {lab=VSS}
N 1420 250 1420 280 {lab=VSS}
C {lab_pin.sym} 1420 40 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 1440 100 2 0 {name=l12 lab=VDD}
C {lab_pin.sym} 1440 220 2 0 {name=l13 lab=VSS}
C {lab_pin.sym} 1420 280 0 0 {name=l14 lab=VSS}
N 1420 130 1420 160 {lab=true2}
N 1420 160 1420 190 {lab=true2}
N 1420 160 1700 160 {lab=true2}
N 1700 160 1770 160 {lab=true2}

N 1770 100 1820 100 {lab=true2}
N 1770 100 1770 160 {lab=true2}
N 1770 160 1770 220 {lab=true2}
N 1770 220 1820 220 {lab=true2}
C {pfet.sym} 1840 100 2 1 {name=N5 l=20n nfin=24}
C {nfet.sym} 1840 220 0 0 {name=N6 l=20n nfin=24}
T {matched to the n side for an even duty cycle} 1950 92 0 0 0.2 0.2 {}
T {taper of about 2.5} 1950 212 0 0 0.2 0.2 {}
N 1860 40 1860 70 {lab=VDD}
N 1860 100 1880 100 {lab=VDD}
N 1860 220 1880 220 {lab=VSS}
N 1860 250 1860 280 {lab=VSS}
C {lab_pin.sym} 1860 40 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1880 100 2 0 {name=l16 lab=VDD}
C {lab_pin.sym} 1880 220 2 0 {name=l17 lab=VSS}
C {lab_pin.sym} 1860 280 0 0 {name=l18 lab=VSS}
N 1860 130 1860 160 {lab=true3}
N 1860 160 1860 190 {lab=true3}
N 1860 160 2040 160 {lab=true3}
N 2040 160 2250 160 {lab=true3}
C {lab_wire.sym} 2040 160 0 0 {name=l19 lab=true3}

N 2250 100 2300 100 {lab=true3}
N 2250 100 2250 160 {lab=true3}
N 2250 160 2250 220 {lab=true3}
N 2250 220 2300 220 {lab=true3}
C {pfet.sym} 2320 100 2 1 {name=N7 l=20n nfin=60}
C {nfet.sym} 2320 220 0 0 {name=N8 l=20n nfin=60}
T {matched to the n side for an even duty cycle} 2430 92 0 0 0.2 0.2 {}
T {drives the slicer clocks and the deserializer} 2430 212 0 0 0.2 0.2 {}
N 2340 40 2340 70 {lab=VDD}
N 2340 100 2360 100 {lab=VDD}
N 2340 220 2360 220 {lab=VSS}
N 2340 250 2340 280 {lab=VSS}
C {lab_pin.sym} 2340 40 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 2360 100 2 0 {name=l21 lab=VDD}
C {lab_pin.sym} 2360 220 2 0 {name=l22 lab=VSS}
C {lab_pin.sym} 2340 280 0 0 {name=l23 lab=VSS}
N 2340 130 2340 160 {lab=CK0}
N 2340 160 2340 190 {lab=CK0}
N 2340 160 2750 160 {lab=CK0}
N 2750 160 2790 160 {lab=CK0}

T {cross coupling} 2770 -260 0 0 0.3 0.3 {}
N 2790 -140 2790 160 {lab=CK0}
N 2790 -140 3220 -140 {lab=CK0}
N 3220 -140 3220 160 {lab=CK0}
N 2750 160 2750 500 {lab=CK0}
N 2750 500 2860 500 {lab=CK0}
N 2860 500 2860 700 {lab=CK0}
N 2860 100 2910 100 {lab=CK180}
N 2860 100 2860 220 {lab=CK180}
N 2860 220 2910 220 {lab=CK180}
N 2860 220 2860 420 {lab=CK180}
C {pfet.sym} 2930 100 2 1 {name=N23 l=20n nfin=20}
C {nfet.sym} 2930 220 0 0 {name=N24 l=20n nfin=20}
T {matched pull-up} 3040 92 0 0 0.2 0.2 {}
T {pulls the phases together} 3040 212 0 0 0.2 0.2 {}
N 2950 40 2950 70 {lab=VDD}
N 2950 100 2970 100 {lab=VDD}
N 2950 220 2970 220 {lab=VSS}
N 2950 250 2950 280 {lab=VSS}
C {lab_pin.sym} 2950 40 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 2970 100 2 0 {name=l25 lab=VDD}
C {lab_pin.sym} 2970 220 2 0 {name=l26 lab=VSS}
C {lab_pin.sym} 2950 280 0 0 {name=l27 lab=VSS}
N 2950 130 2950 160 {lab=CK0}
N 2950 160 2950 190 {lab=CK0}
N 2950 160 3220 160 {lab=CK0}
N 3220 160 3300 160 {lab=CK0}

T {complement chain} 240 480 0 0 0.3 0.3 {}
N 60 760 230 760 {lab=CKN}
N 230 700 280 700 {lab=CKN}
N 230 700 230 760 {lab=CKN}
N 230 760 230 820 {lab=CKN}
N 230 820 280 820 {lab=CKN}
C {pfet.sym} 300 700 2 1 {name=N9 l=20n nfin=4}
C {nfet.sym} 300 820 0 0 {name=N10 l=20n nfin=4}
T {matched to the n side for an even duty cycle} 410 692 0 0 0.2 0.2 {}
T {input stage, light load on the 50 ohm source} 410 812 0 0 0.2 0.2 {}
N 320 640 320 670 {lab=VDD}
N 320 700 340 700 {lab=VDD}
N 320 820 340 820 {lab=VSS}
N 320 850 320 880 {lab=VSS}
C {lab_pin.sym} 320 640 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 340 700 2 0 {name=l29 lab=VDD}
C {lab_pin.sym} 340 820 2 0 {name=l30 lab=VSS}
C {lab_pin.sym} 320 880 0 0 {name=l31 lab=VSS}
N 320 730 320 760 {lab=complement1}
N 320 760 320 790 {lab=complement1}
N 320 760 500 760 {lab=complement1}
N 500 760 710 760 {lab=complement1}
C {lab_wire.sym} 500 760 0 0 {name=l32 lab=complement1}

N 710 700 760 700 {lab=complement1}
N 710 700 710 760 {lab=complement1}
N 710 760 710 820 {lab=complement1}
N 710 820 760 820 {lab=complement1}
C {pfet.sym} 780 700 2 1 {name=N11 l=20n nfin=10}
C {nfet.sym} 780 820 0 0 {name=N12 l=20n nfin=10}
T {matched to the n side for an even duty cycle} 890 692 0 0 0.2 0.2 {}
T {taper of about 2.5} 890 812 0 0 0.2 0.2 {}
N 800 640 800 670 {lab=VDD}
N 800 700 820 700 {lab=VDD}
N 800 820 820 820 {lab=VSS}
N 800 850 800 880 {lab=VSS}
C {lab_pin.sym} 800 640 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 820 700 2 0 {name=l34 lab=VDD}
C {lab_pin.sym} 820 820 2 0 {name=l35 lab=VSS}
C {lab_pin.sym} 800 880 0 0 {name=l36 lab=VSS}
N 800 730 800 760 {lab=complement2}
N 800 760 800 790 {lab=complement2}
N 800 760 1000 760 {lab=complement2}
N 1000 760 1190 760 {lab=complement2}
N 1190 760 1260 760 {lab=complement2}
C {lab_wire.sym} 1000 760 0 0 {name=l37 lab=complement2}

N 1260 760 1260 1060 {lab=complement2}
N 1260 1060 1700 1060 {lab=complement2}
N 1700 760 1700 1060 {lab=complement2}
N 1190 420 1190 760 {lab=complement2}
N 1190 420 1330 420 {lab=complement2}
N 1330 700 1380 700 {lab=true2}
N 1330 700 1330 820 {lab=true2}
N 1330 820 1380 820 {lab=true2}
C {pfet.sym} 1400 700 2 1 {name=N17 l=20n nfin=4}
C {nfet.sym} 1400 820 0 0 {name=N18 l=20n nfin=4}
T {matched pull-up} 1510 692 0 0 0.2 0.2 {}
T {pulls the phases together} 1510 812 0 0 0.2 0.2 {}
N 1420 640 1420 670 {lab=VDD}
N 1420 700 1440 700 {lab=VDD}
N 1420 820 1440 820 {lab=VSS}
N 1420 850 1420 880 {lab=VSS}
C {lab_pin.sym} 1420 640 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1440 700 2 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1440 820 2 0 {name=l40 lab=VSS}
C {lab_pin.sym} 1420 880 0 0 {name=l41 lab=VSS}
N 1420 730 1420 760 {lab=complement2}
N 1420 760 1420 790 {lab=complement2}
N 1420 760 1700 760 {lab=complement2}
N 1700 760 1770 760 {lab=complement2}

N 1770 700 1820 700 {lab=complement2}
N 1770 700 1770 760 {lab=complement2}
N 1770 760 1770 820 {lab=complement2}
N 1770 820 1820 820 {lab=complement2}
C {pfet.sym} 1840 700 2 1 {name=N13 l=20n nfin=24}
C {nfet.sym} 1840 820 0 0 {name=N14 l=20n nfin=24}
T {matched to the n side for an even duty cycle} 1950 692 0 0 0.2 0.2 {}
T {taper of about 2.5} 1950 812 0 0 0.2 0.2 {}
N 1860 640 1860 670 {lab=VDD}
N 1860 700 1880 700 {lab=VDD}
N 1860 820 1880 820 {lab=VSS}
N 1860 850 1860 880 {lab=VSS}
C {lab_pin.sym} 1860 640 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1880 700 2 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1880 820 2 0 {name=l44 lab=VSS}
C {lab_pin.sym} 1860 880 0 0 {name=l45 lab=VSS}
N 1860 730 1860 760 {lab=complement3}
N 1860 760 1860 790 {lab=complement3}
N 1860 760 2040 760 {lab=complement3}
N 2040 760 2250 760 {lab=complement3}
C {lab_wire.sym} 2040 760 0 0 {name=l46 lab=complement3}

N 2250 700 2300 700 {lab=complement3}
N 2250 700 2250 760 {lab=complement3}
N 2250 760 2250 820 {lab=complement3}
N 2250 820 2300 820 {lab=complement3}
C {pfet.sym} 2320 700 2 1 {name=N15 l=20n nfin=60}
C {nfet.sym} 2320 820 0 0 {name=N16 l=20n nfin=60}
T {matched to the n side for an even duty cycle} 2430 692 0 0 0.2 0.2 {}
T {drives the slicer clocks and the deserializer} 2430 812 0 0 0.2 0.2 {}
N 2340 640 2340 670 {lab=VDD}
N 2340 700 2360 700 {lab=VDD}
N 2340 820 2360 820 {lab=VSS}
N 2340 850 2340 880 {lab=VSS}
C {lab_pin.sym} 2340 640 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 2360 700 2 0 {name=l48 lab=VDD}
C {lab_pin.sym} 2360 820 2 0 {name=l49 lab=VSS}
C {lab_pin.sym} 2340 880 0 0 {name=l50 lab=VSS}
N 2340 730 2340 760 {lab=CK180}
N 2340 760 2340 790 {lab=CK180}
N 2340 760 2720 760 {lab=CK180}
N 2720 760 2790 760 {lab=CK180}

N 2790 760 2790 1060 {lab=CK180}
N 2790 1060 3220 1060 {lab=CK180}
N 3220 760 3220 1060 {lab=CK180}
N 2720 420 2720 760 {lab=CK180}
N 2720 420 2860 420 {lab=CK180}
N 2860 700 2910 700 {lab=CK0}
N 2860 700 2860 820 {lab=CK0}
N 2860 820 2910 820 {lab=CK0}
C {pfet.sym} 2930 700 2 1 {name=N21 l=20n nfin=20}
C {nfet.sym} 2930 820 0 0 {name=N22 l=20n nfin=20}
T {matched pull-up} 3040 692 0 0 0.2 0.2 {}
T {pulls the phases together} 3040 812 0 0 0.2 0.2 {}
N 2950 640 2950 670 {lab=VDD}
N 2950 700 2970 700 {lab=VDD}
N 2950 820 2970 820 {lab=VSS}
N 2950 850 2950 880 {lab=VSS}
C {lab_pin.sym} 2950 640 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 2970 700 2 0 {name=l52 lab=VDD}
C {lab_pin.sym} 2970 820 2 0 {name=l53 lab=VSS}
C {lab_pin.sym} 2950 880 0 0 {name=l54 lab=VSS}
N 2950 730 2950 760 {lab=CK180}
N 2950 760 2950 790 {lab=CK180}
N 2950 760 3220 760 {lab=CK180}
N 3220 760 3300 760 {lab=CK180}

T {wire loads} 240 1140 0 0 0.3 0.3 {}
C {capa.sym} 300 1280 0 0 {name=C100 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 300 1250 0 0 {name=l55 lab=true1}
C {lab_pin.sym} 300 1310 0 0 {name=l56 lab=VSS}
C {capa.sym} 600 1280 0 0 {name=C101 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 600 1250 0 0 {name=l57 lab=true2}
C {lab_pin.sym} 600 1310 0 0 {name=l58 lab=VSS}
C {capa.sym} 900 1280 0 0 {name=C102 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 900 1250 0 0 {name=l59 lab=true3}
C {lab_pin.sym} 900 1310 0 0 {name=l60 lab=VSS}
C {capa.sym} 1200 1280 0 0 {name=C103 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1200 1250 0 0 {name=l61 lab=CK0}
C {lab_pin.sym} 1200 1310 0 0 {name=l62 lab=VSS}
C {capa.sym} 1500 1280 0 0 {name=C104 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1500 1250 0 0 {name=l63 lab=complement1}
C {lab_pin.sym} 1500 1310 0 0 {name=l64 lab=VSS}
C {capa.sym} 1800 1280 0 0 {name=C105 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 1800 1250 0 0 {name=l65 lab=complement2}
C {lab_pin.sym} 1800 1310 0 0 {name=l66 lab=VSS}
C {capa.sym} 2100 1280 0 0 {name=C106 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2100 1250 0 0 {name=l67 lab=complement3}
C {lab_pin.sym} 2100 1310 0 0 {name=l68 lab=VSS}
C {capa.sym} 2400 1280 0 0 {name=C107 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 2400 1250 0 0 {name=l69 lab=CK180}
C {lab_pin.sym} 2400 1310 0 0 {name=l70 lab=VSS}
