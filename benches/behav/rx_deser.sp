* ---------------------------------------------------------------------------
* rx_deser.sp  behavioural 1:8 deserializer for the lane frame
* ---------------------------------------------------------------------------
* Bench material only. A four-stage shift register of bit pairs on CK0 is
* loaded into the word register on each CK1G75 rise.

.subckt rx_deser DE DO ER CK0 CK180 RST D0 D1 D2 D3 D4 D5 D6 D7 ERR CK1G75 CK875 VDD VSS
Adigital [DE DO CK0 RST] [even_bit odd_bit clock reset] to_digital
.model to_digital adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-13 fall_delay=1e-13)
.model flop d_dff(clk_delay=5e-12 set_delay=1e-13 reset_delay=1e-13 rise_delay=1e-13 fall_delay=1e-13)

* pairs into the CK0 domain, even bit first
Aeven0 even_bit clock null null e0 e0b flop
Aodd0 odd_bit clock null null o0 o0b flop
Aeven1 e0 clock null null e1 e1b flop
Aodd1 o0 clock null null o1 o1b flop
Aeven2 e1 clock null null e2 e2b flop
Aodd2 o1 clock null null o2 o2b flop
Aeven3 e2 clock null null e3 e3b flop
Aodd3 o2 clock null null o3 o3b flop

* divide by four and eight from reset
Adiv1 h1b clock null reset h1 h1b flop
Adiv2 h2b h1 null reset h2 h2b flop
Adiv3 h3b h2 null reset h3 h3b flop

* word register, oldest pair in D0 and D1
Aw0 e3 h2 null null w0 w0b flop
Aw1 o3 h2 null null w1 w1b flop
Aw2 e2 h2 null null w2 w2b flop
Aw3 o2 h2 null null w3 w3b flop
Aw4 e1 h2 null null w4 w4b flop
Aw5 o1 h2 null null w5 w5b flop
Aw6 e0 h2 null null w6 w6b flop
Aw7 o0 h2 null null w7 w7b flop
Aanalog [w0 w1 w2 w3 w4 w5 w6 w7 h2b h3] [a0 a1 a2 a3 a4 a5 a6 a7 ack ack875] to_analog
.model to_analog dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
Bd0 D0 VSS V = v(a0)
Bd1 D1 VSS V = v(a1)
Bd2 D2 VSS V = v(a2)
Bd3 D3 VSS V = v(a3)
Bd4 D4 VSS V = v(a4)
Bd5 D5 VSS V = v(a5)
Bd6 D6 VSS V = v(a6)
Bd7 D7 VSS V = v(a7)
Berr ERR VSS V = 0
Bck CK1G75 VSS V = v(ack)
Bck875 CK875 VSS V = v(ack875)
.ends rx_deser
