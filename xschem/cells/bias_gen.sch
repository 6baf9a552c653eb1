v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_gen.sch  tail bias from the reference current} 0 -320 0 0 0.4 0.4 {}
C {iopin.sym} 0 -240 0 0 {name=p1 lab=IREF}
C {iopin.sym} 0 -210 0 0 {name=p2 lab=VBN}
C {iopin.sym} 0 -180 0 0 {name=p3 lab=VDD}
C {iopin.sym} 0 -150 0 0 {name=p4 lab=VSS}

T {reference diode} 160 -120 0 0 0.3 0.3 {}
C {nfet.sym} 200 0 0 0 {name=N1 l=20n nfin=8}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
T {8 fins keep 6 uA a fin, so tails stay in saturation at 0.15 V} 240 -10 0 0 0.2 0.2 {}

T {bias filter} 560 -120 0 0 0.3 0.3 {}
C {res.sym} 600 0 0 0 {name=R1 value="\{10k*res_scale\}" m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=IREF}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=VBN}
C {capa.sym} 800 0 0 0 {name=C1 value="\{1p*cap_scale\}" m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l7 lab=VBN}
C {lab_pin.sym} 800 30 0 0 {name=l8 lab=VSS}
T {16 MHz pole keeps clock kickback off every tail} 815 -10 0 0 0.2 0.2 {}

T {wire loads} 160 240 0 0 0.3 0.3 {}
C {capa.sym} 200 340 0 0 {name=C2 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 200 310 0 0 {name=l9 lab=IREF}
C {lab_pin.sym} 200 370 0 0 {name=l10 lab=VSS}
