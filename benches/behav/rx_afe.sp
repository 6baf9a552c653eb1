* ---------------------------------------------------------------------------
* rx_afe.sp  behavioural front end for closing the lane frame
* ---------------------------------------------------------------------------
* Bench material only. Ideal sources stand in for the CTLE and the gain
* stage with their target responses, so that the transmitter, channel,
* clocking and measurement code close before the transistor blocks exist.

.subckt rx_afe RXP RXN IREF B0 B1 B2 CAL DCOCEN OUTP OUTN VBN VDD VSS
.param step_db = 1.2

* termination
Rtp RXP VCM 50
Rtn RXN VCM 50
Vcm VCM VSS 0.45

* CTLE, 1.2 dB of peaking a code step, compressing at 300 mVppd
Bcode code VSS V = (v(B0) > 0.35 ? 1 : 0) + (v(B1) > 0.35 ? 2 : 0) + (v(B2) > 0.35 ? 4 : 0)
Bflat flat VSS V = pow(10, -step_db*v(code)/20)
Bin cin VSS V = 0.15*tanh((v(RXP) - v(RXN))/0.15)
Ahigh cin chigh high_pass
.model high_pass s_xfer(num_coeff=[1 0] den_coeff=[1 1] denormalized_freq=5.0265e10)
Bctle cmix VSS V = v(flat)*v(cin) + (1 - v(flat))*v(chigh)
Rpole cmix cout 1k
Cpole cout VSS 6.4f

* gain stage, third-order interleaving feedback behind the n0 pole
Anode cout gn0 node_pole
.model node_pole s_xfer(gain=3.6 num_coeff=[1] den_coeff=[1 1] denormalized_freq=2.5133e11)
Aloop gn0 gout loop_shape
.model loop_shape s_xfer(num_coeff=[1] den_coeff=[1 3 3 1.8] denormalized_freq=9.4248e10)
Boutp OUTP VSS V = 0.5 + 0.1*tanh(v(gout)/0.2)
Boutn OUTN VSS V = 0.5 - 0.1*tanh(v(gout)/0.2)
Rvbn VBN VSS 1meg
.ends rx_afe
