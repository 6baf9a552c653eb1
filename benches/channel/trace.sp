* ---------------------------------------------------------------------------
* trace.sp  Board trace and channel models, bench only
* ---------------------------------------------------------------------------
* Plain values throughout. The channel belongs to the board, so it follows
* neither res_scale nor cap_scale.

* ---------------------------------------------------------------------------
* Loss section
* ---------------------------------------------------------------------------
* One fifth of the trace loss with its flight time taken out. The series
* R-L pairs give the skin loss (R rising as sqrt(f)) and the shunt R-C
* branches the dielectric loss (G rising with f). Values were fitted from
* 20 MHz to 30 GHz to 6.0 dB x sqrt(f/7G) + 8.25 dB x f/7G for the whole
* trace. The sections have no DC resistance, which the module's AC coupling
* hides.

.subckt trace_section IN OUT
* skin, series R-L pairs
R1  IN  S1   4.76
L1  IN  S1   1.91n     $ corner 0.40 GHz
R2  S1  S2   35.5
L2  S1  S2   494p      $ corner 11.4 GHz
R3  S2  OUT  40.9
L3  S2  OUT  118p      $ corner 55 GHz

* shunt capacitance
C0  OUT 0    275f

* dielectric, shunt R-C branches
R4  OUT D1   151
C4  D1  0    325f      $ corner 3.2 GHz
R5  OUT D2   1.41k
C5  D2  0    4.15p     $ corner 27 MHz
.ends trace_section

* ---------------------------------------------------------------------------
* Single-ended leg
* ---------------------------------------------------------------------------
* The lossless line carries the flight time. Its td plus the 42 ps group
* delay of the sections gives 2.40 ns at 7 GHz (about 14 inches).

.subckt trace_leg IN OUT
X1  IN  L1   trace_section
X2  L1  L2   trace_section
X3  L2  L3   trace_section
X4  L3  L4   trace_section
X5  L4  L5   trace_section
T1  L5  0    OUT  0    z0=50 td=2.36n rel=10
.ends trace_leg

* ---------------------------------------------------------------------------
* Differential trace
* ---------------------------------------------------------------------------
* Two uncoupled odd-mode legs of 50 ohm, so Sdd21 equals the S21 of a leg.

.subckt trace INP INN OUTP OUTN
XP  INP  OUTP  trace_leg
XN  INN  OUTN  trace_leg
.ends trace

* ---------------------------------------------------------------------------
* Channel
* ---------------------------------------------------------------------------
* Transmitter pads, trace, module AC coupling and receiver pads.

.subckt channel TXP TXN RXP RXN
CTP  TXP  0    150f
CTN  TXN  0    150f

XT   TXP  TXN  LP   LN   trace

CAP  LP   RXP  100n
CAN  LN   RXN  100n

CRP  RXP  0    150f
CRN  RXN  0    150f
.ends channel
