v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_gen.sch  tail bias from the reference current} 0 -320 0 0 0.4 0.4 {}
C {iopin.sym} 0 -100 0 1 {name=p1 lab=IREF}
C {iopin.sym} 720 -100 0 0 {name=p2 lab=VBN}
C {iopin.sym} 0 -200 0 1 {name=p3 lab=VDD}
C {iopin.sym} 0 120 0 1 {name=p4 lab=VSS}

N 0 120 60 120 {lab=VSS}
N 60 120 280 120 {lab=VSS}
N 280 120 560 120 {lab=VSS}

T {reference diode} 200 -260 0 0 0.3 0.3 {}
N 0 -100 60 -100 {lab=IREF}
N 60 -100 280 -100 {lab=IREF}
N 280 -100 280 -60 {lab=IREF}
N 280 -60 280 -30 {lab=IREF}
N 210 -60 280 -60 {lab=IREF}
N 210 -60 210 0 {lab=IREF}
N 210 0 240 0 {lab=IREF}
C {nfet.sym} 260 0 0 0 {name=N1 l=20n nfin=8}
C {lab_pin.sym} 280 0 0 1 {name=l1 lab=VSS}
N 280 30 280 120 {lab=VSS}
T {8 fins keep 6 uA a fin, so tails stay
in saturation at 0.15 V} 300 40 0 0 0.2 0.2 {}

T {bias filter} 380 -260 0 0 0.3 0.3 {}
C {res.sym} 420 -100 3 0 {name=R1 value="\{10k*res_scale\}" m=1}
N 280 -100 390 -100 {lab=IREF}
N 450 -100 560 -100 {lab=VBN}
N 560 -100 720 -100 {lab=VBN}
N 560 -100 560 -30 {lab=VBN}
C {capa.sym} 560 0 0 0 {name=C1 value="\{1p*cap_scale\}" m=1}
N 560 30 560 120 {lab=VSS}
T {16 MHz pole keeps clock
kickback off every tail} 575 40 0 0 0.2 0.2 {}

T {wire load} 30 -60 0 0 0.2 0.2 {}
C {capa.sym} 60 0 0 0 {name=C2 value="\{0.15f*wire_scale\}" m=1}
N 60 -100 60 -30 {lab=IREF}
N 60 30 60 120 {lab=VSS}
