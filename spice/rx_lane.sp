* ---------------------------------------------------------------------------
* rx_lane.sp  RX14 receive lane top level
* ---------------------------------------------------------------------------

.subckt rx_lane RXP RXN CKP CKN IREF BOOST0 BOOST1 BOOST2
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 THR0 THR1 THR2 THR3 THR4 THR5 THR6 THR7
+ TRIME0 TRIME1 TRIME2 TRIME3 TRIME4 TRIME5 TRIME6
+ TRIMO0 TRIMO1 TRIMO2 TRIMO3 TRIMO4 TRIMO5 TRIMO6
+ TRIMX0 TRIMX1 TRIMX2 TRIMX3 TRIMX4 TRIMX5 TRIMX6
+ CAL DCOCEN RST D0 D1 D2 D3 D4 D5 D6 D7 ERR CK1G75 CK875 VDD VSS

* front end
Xafe  RXP RXN IREF BOOST0 BOOST1 BOOST2 CAL DCOCEN AFP AFN VBN VDD VSS  rx_afe

* clock buffer
Xclk  CKP CKN CK0 CK180 VDD VSS  clk_buf

* decision feedback equalizer
Xdfe  AFP AFN CK0 CK180 TAP0 TAP1 TAP2 TAP3 TAP4 TAP5
+     THR0 THR1 THR2 THR3 THR4 THR5 THR6 THR7
+     TRIME0 TRIME1 TRIME2 TRIME3 TRIME4 TRIME5 TRIME6
+     TRIMO0 TRIMO1 TRIMO2 TRIMO3 TRIMO4 TRIMO5 TRIMO6
+     TRIMX0 TRIMX1 TRIMX2 TRIMX3 TRIMX4 TRIMX5 TRIMX6
+     DE DO ER VBN VDD VSS  rx_dfe

* deserializer
Xdes  DE DO ER CK0 CK180 RST D0 D1 D2 D3 D4 D5 D6 D7 ERR CK1G75 CK875 VDD VSS  rx_deser

* wire loads between blocks
* DE and DO carry theirs inside rx_dfe.
Cw1  AFP    VSS  {1f*wire_scale}
Cw2  AFN    VSS  {1f*wire_scale}
Cw3  ER     VSS  {1f*wire_scale}
Cw4  VBN    VSS  {1f*wire_scale}
Cw5  RXP    VSS  {1f*wire_scale}
Cw6  RXN    VSS  {1f*wire_scale}

* clock wire loads
* CK0 and CK180 carry theirs inside rx_dfe and rx_deser.
Cc1  CKP    VSS  {3f*wire_scale}
Cc2  CKN    VSS  {3f*wire_scale}

.ends rx_lane
