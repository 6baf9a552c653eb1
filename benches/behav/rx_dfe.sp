* ---------------------------------------------------------------------------
* rx_dfe.sp  behavioural half-rate one-tap DFE for the lane frame
* ---------------------------------------------------------------------------
* Bench material only. Ideal slicers are XSPICE flops on the sign of each
* summer, and each summer subtracts the tap times the other slice's last
* decision.

.subckt rx_dfe INP INN CK0 CK180 TAP0 TAP1 TAP2 TAP3 TAP4 TAP5
+ THR0 THR1 THR2 THR3 THR4 THR5 THR6 THR7
+ TRIME0 TRIME1 TRIME2 TRIME3 TRIME4 TRIME5 TRIME6
+ TRIMO0 TRIMO1 TRIMO2 TRIMO3 TRIMO4 TRIMO5 TRIMO6
+ TRIMX0 TRIMX1 TRIMX2 TRIMX3 TRIMX4 TRIMX5 TRIMX6
+ DE DO ER VBN VDD VSS
.param lsb = 2m

* tap weight
Btap tap VSS V = lsb*((v(TAP0) > 0.35 ? 1 : 0) + (v(TAP1) > 0.35 ? 2 : 0) + (v(TAP2) > 0.35 ? 4 : 0)
+ + (v(TAP3) > 0.35 ? 8 : 0) + (v(TAP4) > 0.35 ? 16 : 0) + (v(TAP5) > 0.35 ? 32 : 0))

* summers, one pole at 20 GHz
Bse se VSS V = v(INP) - v(INN) - v(tap)*(2*v(doa) - 1)
Bso so VSS V = v(INP) - v(INN) - v(tap)*(2*v(dea) - 1)
Rse se sed 1k
Cse sed VSS 8f
Rso so sod 1k
Cso sod VSS 8f
Bsep SEP VSS V = 0.5 + v(sed)/2
Bsen SEN VSS V = 0.5 - v(sed)/2
Bsop SOP VSS V = 0.5 + v(sod)/2
Bson SON VSS V = 0.5 - v(sod)/2

* slicers
Bsge sge VSS V = v(sed) > 0 ? 1 : 0
Bsgo sgo VSS V = v(sod) > 0 ? 1 : 0
Adigital [sge sgo CK0 CK180] [dsge dsgo dck0 dck180] to_digital
.model to_digital adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-13 fall_delay=1e-13)
Aeven dsge dck0 null null qe qeb slicer_flop
Aodd dsgo dck180 null null qo qob slicer_flop
.model slicer_flop d_dff(clk_delay=30e-12 set_delay=1e-13 reset_delay=1e-13 rise_delay=1e-13 fall_delay=1e-13)
Aanalog [qe qo] [dea doa] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=10e-12 t_fall=10e-12)
Bde DE VSS V = v(VDD)*v(dea)
Bdo DO VSS V = v(VDD)*v(doa)
Ber ER VSS V = 0
.ends rx_dfe
