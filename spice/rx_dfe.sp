* ---------------------------------------------------------------------------
* rx_dfe.sp  half-rate one-tap DFE with error slicer
* ---------------------------------------------------------------------------

.subckt rx_dfe INP INN CK0 CK180 TAP0 TAP1 TAP2 TAP3 TAP4 TAP5
+ THR0 THR1 THR2 THR3 THR4 THR5 THR6 THR7
+ TRIME0 TRIME1 TRIME2 TRIME3 TRIME4 TRIME5 TRIME6
+ TRIMO0 TRIMO1 TRIMO2 TRIMO3 TRIMO4 TRIMO5 TRIMO6
+ TRIMX0 TRIMX1 TRIMX2 TRIMX3 TRIMX4 TRIMX5 TRIMX6
+ DE DO ER VBN VDD VSS

* summers
* The even summer subtracts the odd decision and the odd summer the even one.
Xsume  INP INN DO DOB SEP SEN TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 VBN VDD VSS  dfe_sum
Xsumo  INP INN DE DEB SOP SON TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 VBN VDD VSS  dfe_sum

* threshold levels
* Both DACs copy the summer load and bias, so their pair common mode follows
* the summer output. Xthz has its outputs joined, which holds THZ at that
* common mode with every unit flowing, so the data slicers' threshold pairs
* work at the error slicer's level and the tied pair adds no offset.
Xthr   THR0 THR1 THR2 THR3 THR4 THR5 THR6 THR7 THP THN VBN VDD VSS      thr_dac
Xthz   VSS VSS VSS VSS VSS VSS VSS VSS THZ THZ VBN VDD VSS              thr_dac

* slicers
Xslie  SEP SEN THZ THZ CK0   EQP EQN TRIME0 TRIME1 TRIME2 TRIME3 TRIME4 TRIME5 TRIME6 VDD VSS  sa_slicer
Xslix  SEP SEN THP THN CK0   XQP XQN TRIMX0 TRIMX1 TRIMX2 TRIMX3 TRIMX4 TRIMX5 TRIMX6 VDD VSS  sa_slicer
Xslio  SOP SON THZ THZ CK180 OQP OQN TRIMO0 TRIMO1 TRIMO2 TRIMO3 TRIMO4 TRIMO5 TRIMO6 VDD VSS  sa_slicer

* dummy slicer input
* Held in precharge with its clock at VSS. It gives the odd summer the same
* load as the even summer, which drives two slicers.
Xslid  SOP SON THZ THZ VSS   DQP DQN VSS VSS VSS VSS VSS VSS VSS VDD VSS                sa_slicer

* decision latches
Xlate  EQP EQN DE DEB VDD VSS  sr_latch
Xlatx  XQP XQN ER ERB VDD VSS  sr_latch
Xlato  OQP OQN DO DOB VDD VSS  sr_latch

* wire loads between blocks
Cw1   SEP  VSS  {1f*wire_scale}
Cw2   SEN  VSS  {1f*wire_scale}
Cw3   SOP  VSS  {1f*wire_scale}
Cw4   SON  VSS  {1f*wire_scale}
Cw5   THP  VSS  {1f*wire_scale}
Cw6   THN  VSS  {1f*wire_scale}
Cw7   THZ  VSS  {1f*wire_scale}
Cw8   EQP  VSS  {1f*wire_scale}
Cw9   EQN  VSS  {1f*wire_scale}
Cw10  XQP  VSS  {1f*wire_scale}
Cw11  XQN  VSS  {1f*wire_scale}
Cw12  OQP  VSS  {1f*wire_scale}
Cw13  OQN  VSS  {1f*wire_scale}
Cw14  DQP  VSS  {1f*wire_scale}
Cw15  DQN  VSS  {1f*wire_scale}

* tap feedback wires
* DE and DO carry a second load in rx_lane for their run to the deserializer.
Cw16  DE   VSS  {1f*wire_scale}
Cw17  DEB  VSS  {1f*wire_scale}
Cw18  DO   VSS  {1f*wire_scale}
Cw19  DOB  VSS  {1f*wire_scale}
Cw20  ERB  VSS  {1f*wire_scale}

* clock wire loads
Cc1   CK0    VSS  {3f*wire_scale}
Cc2   CK180  VSS  {3f*wire_scale}

.ends rx_dfe
