v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_term.sch  line termination and input common mode} 0 -320 0 0 0.4 0.4 {}
C {ipin.sym} 0 -130 0 0 {name=p1 lab=RXP}
C {ipin.sym} 0 30 0 0 {name=p2 lab=RXN}
C {iopin.sym} 880 -50 0 0 {name=p3 lab=VCM}
C {iopin.sym} 0 -200 0 1 {name=p4 lab=VDD}
C {iopin.sym} 0 120 0 1 {name=p5 lab=VSS}

N 0 -200 480 -200 {lab=VDD}
N 480 -200 480 -130 {lab=VDD}
N 0 120 480 120 {lab=VSS}
N 480 120 620 120 {lab=VSS}
N 620 120 740 120 {lab=VSS}
N 480 30 480 120 {lab=VSS}
N 620 30 620 120 {lab=VSS}
N 740 30 740 120 {lab=VSS}

T {termination} 160 -260 0 0 0.3 0.3 {}
N 0 -130 200 -130 {lab=RXP}
N 0 30 200 30 {lab=RXN}
C {res.sym} 200 -100 0 0 {name=R1 value="\{50*res_scale\}" m=1}
C {res.sym} 200 0 2 0 {name=R2 value="\{50*res_scale\}" m=1}
T {50 ohm per side matches the line} 215 -20 0 0 0.2 0.2 {}
N 200 -70 200 -50 {lab=VCM}
N 200 -50 200 -30 {lab=VCM}
N 200 -50 480 -50 {lab=VCM}
N 480 -50 620 -50 {lab=VCM}
N 620 -50 740 -50 {lab=VCM}
N 740 -50 880 -50 {lab=VCM}

T {centre tap reference} 440 -260 0 0 0.3 0.3 {}
C {res.sym} 480 -100 0 0 {name=R3 value="\{500*res_scale\}" m=1}
C {res.sym} 480 0 0 0 {name=R4 value="\{900*res_scale\}" m=1}
N 480 -70 480 -50 {lab=VCM}
N 480 -50 480 -30 {lab=VCM}
T {with R4 sets 0.45 V and 0.5 mA, 321 ohm source} 495 -160 0 0 0.2 0.2 {}
C {capa.sym} 620 0 0 0 {name=C1 value="\{2p*cap_scale\}" m=1}
N 620 -50 620 -30 {lab=VCM}
T {holds the centre tap flat to well below 1 GHz} 635 50 0 0 0.2 0.2 {}

T {wire load} 720 -100 0 0 0.2 0.2 {}
C {capa.sym} 740 0 0 0 {name=C2 value="\{0.15f*wire_scale\}" m=1}
N 740 -50 740 -30 {lab=VCM}
