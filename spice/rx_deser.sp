* ---------------------------------------------------------------------------
* rx_deser.sp  1:8 deserializer, dividers and reset release
* ---------------------------------------------------------------------------
*
* Word alignment after reset
* Let CK0 rise r be the first CK0 rise after RST falls. RSTS falls after
* rise r+1, and CK1G75 and CK875 first rise on rise r+2, two and three
* divider delays later. Counting the even bit sampled at rise r as bit 0 of
* the stream, the word sampled at CK1G75 rise n (n = 0 on rise r+2, then
* every four CK0 periods) holds bit 8n-12 in D0 and the bits after it in
* D1 to D7, and ERR holds the error sample taken with D0. Words are valid
* from n = 2, which starts with bit 4, because the 3.5 GHz and 1.75 GHz
* registers stand still during reset. An RST fall within a few picoseconds
* of a CK0 rise can move r by one rise, and the word boundary by two bits.
*
* Latency
* From the even slicer's sampling instant to the CK1G75 rise at which the
* word is sampled is 16 bits (eight CK0 periods) plus the delay of two
* dividers, 17.3 UI at tt, from 17.0 UI at ff_cold to 18.2 UI at ss_hot
* with doubled wire loads.

.subckt rx_deser DE DO ER CK0 CK180 RST D0 D1 D2 D3 D4 D5 D6 D7 ERR CK1G75 CK875 VDD VSS

* ---------------------------------------------------------------------------
* Reset release and dividers
* ---------------------------------------------------------------------------

Xsync  RST CK0 RSTS VDD VSS            rst_sync
Xdiv2  CK0 RSTS CK3G5 CK3G5B VDD VSS   div2
Xdiv4  CK3G5 RSTS CK1G75 CK1G75B VDD VSS  div2
Xdiv8  CK1G75 RSTS CK875 CK875B VDD VSS  div2

* ---------------------------------------------------------------------------
* Retiming at 7 GHz
* ---------------------------------------------------------------------------
* Every bit is moved to the CK180 phase, so the 3.5 GHz clock, whose edges
* follow CK0 by one divider delay, samples it half a period from any change.

Xeven1  DE     CK0    EVEN1   VDD VSS  dff
Xerr1   ER     CK0    ERR1    VDD VSS  dff
Xeven2  EVEN1  CK180  EVEN2   VDD VSS  dff
Xerr2   ERR1   CK180  ERR2    VDD VSS  dff
Xodd2   DO     CK180  ODD2    VDD VSS  dff

* ---------------------------------------------------------------------------
* 1:2 at 3.5 GHz
* ---------------------------------------------------------------------------

* earlier pair, captured on the rise and moved to the fall
Xeven3  EVEN2  CK3G5   EVEN3  VDD VSS  dff
Xodd3   ODD2   CK3G5   ODD3   VDD VSS  dff
Xerr3   ERR2   CK3G5   ERR3   VDD VSS  dff
Xeven4  EVEN3  CK3G5B  EVEN4  VDD VSS  dff
Xodd4   ODD3   CK3G5B  ODD4   VDD VSS  dff
Xerr4   ERR3   CK3G5B  ERR4   VDD VSS  dff

* later pair, captured on the fall
Xeven5  EVEN2  CK3G5B  EVEN5  VDD VSS  dff
Xodd5   ODD2   CK3G5B  ODD5   VDD VSS  dff

* ---------------------------------------------------------------------------
* 1:2 at 1.75 GHz
* ---------------------------------------------------------------------------
* Outputs change on the CK1G75 fall, half a word period from the sampling
* edge.

* earlier word, captured on the rise and moved to the fall
Xword0  EVEN4  CK1G75   WORD0  VDD VSS  dff
Xword1  ODD4   CK1G75   WORD1  VDD VSS  dff
Xword2  EVEN5  CK1G75   WORD2  VDD VSS  dff
Xword3  ODD5   CK1G75   WORD3  VDD VSS  dff
Xworde  ERR4   CK1G75   WORDE  VDD VSS  dff
Xout0   WORD0  CK1G75B  D0     VDD VSS  dff
Xout1   WORD1  CK1G75B  D1     VDD VSS  dff
Xout2   WORD2  CK1G75B  D2     VDD VSS  dff
Xout3   WORD3  CK1G75B  D3     VDD VSS  dff
Xoute   WORDE  CK1G75B  ERR    VDD VSS  dff

* later word, captured on the fall
Xout4   EVEN4  CK1G75B  D4     VDD VSS  dff
Xout5   ODD4   CK1G75B  D5     VDD VSS  dff
Xout6   EVEN5  CK1G75B  D6     VDD VSS  dff
Xout7   ODD5   CK1G75B  D7     VDD VSS  dff

* ---------------------------------------------------------------------------
* Wire loads between blocks
* ---------------------------------------------------------------------------

Cw1   RSTS   VSS  {1f*wire_scale}
Cw2   EVEN1  VSS  {1f*wire_scale}
Cw3   ERR1   VSS  {1f*wire_scale}
Cw4   EVEN2  VSS  {1f*wire_scale}
Cw5   ERR2   VSS  {1f*wire_scale}
Cw6   ODD2   VSS  {1f*wire_scale}
Cw7   EVEN3  VSS  {1f*wire_scale}
Cw8   ODD3   VSS  {1f*wire_scale}
Cw9   ERR3   VSS  {1f*wire_scale}
Cw10  EVEN4  VSS  {1f*wire_scale}
Cw11  ODD4   VSS  {1f*wire_scale}
Cw12  ERR4   VSS  {1f*wire_scale}
Cw13  EVEN5  VSS  {1f*wire_scale}
Cw14  ODD5   VSS  {1f*wire_scale}
Cw15  WORD0  VSS  {1f*wire_scale}
Cw16  WORD1  VSS  {1f*wire_scale}
Cw17  WORD2  VSS  {1f*wire_scale}
Cw18  WORD3  VSS  {1f*wire_scale}
Cw19  WORDE  VSS  {1f*wire_scale}
Cw20  D0     VSS  {1f*wire_scale}
Cw21  D1     VSS  {1f*wire_scale}
Cw22  D2     VSS  {1f*wire_scale}
Cw23  D3     VSS  {1f*wire_scale}
Cw24  D4     VSS  {1f*wire_scale}
Cw25  D5     VSS  {1f*wire_scale}
Cw26  D6     VSS  {1f*wire_scale}
Cw27  D7     VSS  {1f*wire_scale}
Cw28  ERR    VSS  {1f*wire_scale}

* ---------------------------------------------------------------------------
* Clock wire loads
* ---------------------------------------------------------------------------

Cc1  CK0      VSS  {3f*wire_scale}
Cc2  CK180    VSS  {3f*wire_scale}
Cc3  CK3G5    VSS  {3f*wire_scale}
Cc4  CK3G5B   VSS  {3f*wire_scale}
Cc5  CK1G75   VSS  {3f*wire_scale}
Cc6  CK1G75B  VSS  {3f*wire_scale}
Cc7  CK875    VSS  {3f*wire_scale}

.ends rx_deser
