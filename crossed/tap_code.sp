
* ---------------------------------------------------------------------------
* tap_code.sp  tap code as a parameter, for the crossed runs
* ---------------------------------------------------------------------------
* The operating point is solved at code 40 and the code steps to tap_code
* 20 ps into the run, because the Newton solve of the whole deck fails at
* ss, -40 C, 0.665 V for codes 62 and 63. At code 40 the sources are flat.

.param tap_code = 40
VT0    T0  0  pwl(0 0      20p 0      35p {vdd*(floor(tap_code/1)-2*floor(tap_code/2))})
VT1    T1  0  pwl(0 0      20p 0      35p {vdd*(floor(tap_code/2)-2*floor(tap_code/4))})
VT2    T2  0  pwl(0 0      20p 0      35p {vdd*(floor(tap_code/4)-2*floor(tap_code/8))})
VT3    T3  0  pwl(0 {vdd}  20p {vdd}  35p {vdd*(floor(tap_code/8)-2*floor(tap_code/16))})
VT4    T4  0  pwl(0 0      20p 0      35p {vdd*(floor(tap_code/16)-2*floor(tap_code/32))})
VT5    T5  0  pwl(0 {vdd}  20p {vdd}  35p {vdd*(floor(tap_code/32)-2*floor(tap_code/64))})

* The decision latches are given a starting state, because at ss, -40 C,
* 0.665 V with res_scale 1.15 the Newton solve of the operating point
* fails with the three latches held between their states.
.nodeset v(DE)=0 v(xdfe.DEB)={vdd} v(DO)=0 v(xdfe.DOB)={vdd} v(ER)=0 v(xdfe.ERB)={vdd}
