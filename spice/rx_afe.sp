* ---------------------------------------------------------------------------
* rx_afe.sp  RX14 analog front end: termination to gain stage
* ---------------------------------------------------------------------------

.subckt rx_afe RXP RXN IREF B0 B1 B2 CAL DCOCEN OUTP OUTN VBN VDD VSS

* termination and bias
Xterm  RXP RXN VCM VDD VSS                              rx_term
Xbias  IREF VBN VDD VSS                                 bias_gen

* equalizer and gain stage
Xctle  RXP RXN CTP CTN B0 B1 B2 VBN VDD VSS             ctle
Xgain  CTP CTN OUTP OUTN INJP INJN CAL VBN VDD VSS      gain_afb

* offset loop around the gain stage
Xdcoc  OUTP OUTN INJP INJN DCOCEN VBN VDD VSS           dcoc

* wire loads between blocks
* OUTP, OUTN and VBN carry theirs in rx_lane, where they leave this level.
Cw1  CTP   VSS  {1f*wire_scale}
Cw2  CTN   VSS  {1f*wire_scale}
Cw3  INJP  VSS  {1f*wire_scale}
Cw4  INJN  VSS  {1f*wire_scale}
Cw5  VCM   VSS  {1f*wire_scale}

.ends rx_afe
