RX14 offset loop settling after a CAL step
* ---------------------------------------------------------------------------
* cal_step.sp  offset loop decay after CAL rises
* ---------------------------------------------------------------------------

.param vcm    = 0.5
.param offset = 20m

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

VDD    vdd    0      {vdd}
IREF   vdd    iref   dc 50u
Xbias  iref vbn vdd 0                                   bias_gen

* ---------------------------------------------------------------------------
* Input with a standing offset
* ---------------------------------------------------------------------------
* The DC offset stands in for the CTLE mismatch seen by the gain stage.

VSP    sp     0      {vcm+offset/2}
VSN    sn     0      {vcm-offset/2}
RSP    sp     inp    200
RSN    sn     inn    200
Cw1    inp    0      {1f*wire_scale}
Cw2    inn    0      {1f*wire_scale}

* ---------------------------------------------------------------------------
* Gain stage with the offset loop closed
* ---------------------------------------------------------------------------

VCAL   cal    0      pwl(0 0 0.99999u 0 1.00001u {vdd})
VEN    en     0      {vdd}
Xgain  inp inn outp outn injp injn cal vbn vdd 0        gain_afb
Xdcoc  outp outn injp injn en vbn vdd 0                 dcoc
Cw3    outp   0      {1f*wire_scale}
Cw4    outn   0      {1f*wire_scale}
Cw5    injp   0      {1f*wire_scale}
Cw6    injn   0      {1f*wire_scale}

* ---------------------------------------------------------------------------
* Load: both summers
* ---------------------------------------------------------------------------

VTAP   tap    0      0
VDP    dp     0      0
VDN    dn     0      {vdd}
Xsume  outp outn dp dn sep sen tap tap tap tap tap tap vbn vdd 0   dfe_sum
Xsumo  outp outn dp dn sop son tap tap tap tap tap tap vbn vdd 0   dfe_sum
Cw7    sep    0      {1f*wire_scale}
Cw8    sen    0      {1f*wire_scale}
Cw9    sop    0      {1f*wire_scale}
Cw10   son    0      {1f*wire_scale}

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------
* The step is capped at 1 ns because only the loop decay matters after the
* edge. The PWL corners are breakpoints, so the edge itself is still resolved.
* Gear integration is used because the trapezoidal rule rings by several mV
* from point to point at this step, which would swamp the 1 mV band.
* The run lasts 7 us past the edge, about nine time constants at ss_hot, so
* the final value (the mean of the last 100 ns) is within a few uV. The decay
* is taken against that final value, because the loop residual differs with
* and without the input offset.

.option method=gear

.control
tran 1n 8u 0 1n

let vd     = v(outp)-v(outn)
let tedge  = 1e-6
let tpre   = tedge-1e-9
let tpost  = tedge+3e-9
let tlast  = 7.9e-6
let tend   = 8e-6
meas tran vd_pre   find vd at=$&tpre
meas tran vd_post  find vd at=$&tpost
meas tran vd_final avg  vd from=$&tlast to=$&tend

let level = vd_final+(vd_post-vd_final)/exp(1)
meas tran t_decay when vd=$&level cross=1 from=$&tpost

let deviation = abs(vd-vd_final)
meas tran t_settle when deviation=1e-3 cross=last from=$&tedge

let offset_before_mv = 1e3*vd_pre
let step_mv          = 1e3*(vd_post-vd_pre)
let tau_us           = 1e6*(t_decay-tedge)
let settle_us        = 1e6*(t_settle-tedge)
let settle_words     = settle_us*875
print offset_before_mv
print step_mv
print tau_us
print settle_us
print settle_words
.endc

.end
