v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_term.sch  line termination and input common mode} 0 -320 0 0 0.4 0.4 {}
C {ipin.sym} 0 -240 0 0 {name=p1 lab=RXP}
C {ipin.sym} 0 -210 0 0 {name=p2 lab=RXN}
C {iopin.sym} 0 -180 0 0 {name=p3 lab=VCM}
C {iopin.sym} 0 -150 0 0 {name=p4 lab=VDD}
C {iopin.sym} 0 -120 0 0 {name=p5 lab=VSS}

T {termination} 160 -120 0 0 0.3 0.3 {}
C {res.sym} 200 0 0 0 {name=R1 value="\{50*res_scale\}" m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=RXP}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=VCM}
T {50 ohm per side matches the line} 215 -10 0 0 0.2 0.2 {}
C {res.sym} 200 120 0 0 {name=R2 value="\{50*res_scale\}" m=1}
C {lab_pin.sym} 200 90 0 0 {name=l3 lab=RXN}
C {lab_pin.sym} 200 150 0 0 {name=l4 lab=VCM}

T {centre tap reference} 560 -120 0 0 0.3 0.3 {}
C {res.sym} 600 0 0 0 {name=R3 value="\{500*res_scale\}" m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=VCM}
T {with R4 sets 0.45 V and 0.5 mA, 321 ohm source} 615 -10 0 0 0.2 0.2 {}
C {res.sym} 600 120 0 0 {name=R4 value="\{900*res_scale\}" m=1}
C {lab_pin.sym} 600 90 0 0 {name=l7 lab=VCM}
C {lab_pin.sym} 600 150 0 0 {name=l8 lab=VSS}
C {capa.sym} 900 0 0 0 {name=C1 value="\{2p*cap_scale\}" m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l9 lab=VCM}
C {lab_pin.sym} 900 30 0 0 {name=l10 lab=VSS}
T {holds the centre tap flat to well below 1 GHz} 915 -10 0 0 0.2 0.2 {}

T {wire loads} 160 240 0 0 0.3 0.3 {}
C {capa.sym} 200 340 0 0 {name=C2 value="\{0.15f*wire_scale\}" m=1}
C {lab_pin.sym} 200 310 0 0 {name=l11 lab=VCM}
C {lab_pin.sym} 200 370 0 0 {name=l12 lab=VSS}
