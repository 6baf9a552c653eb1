clk_buf skew, duty cycle, delay and supply current
* ---------------------------------------------------------------------------
* clk_buf.sp  clock buffer skew, duty and delay
* ---------------------------------------------------------------------------

.param period = 142.8p
.param edge   = 15p
.param start  = 40p
.param high   = {clock_duty*period - edge}
.param window = {start + 9*period - 20p}

* ---------------------------------------------------------------------------
* Supplies and bench clock
* ---------------------------------------------------------------------------

Vbuf   vbuf  0  {vdd}
Vload  vload 0  {vdd}

VCKP  ckp_src 0  PULSE(0 {vdd} {start} {edge} {edge} {high} {period})
VCKN  ckn_src 0  PULSE({vdd} 0 {start + clock_skew_ps*1p} {edge} {edge} {high} {period})
Rckp  ckp_src ckp  50
Rckn  ckn_src ckn  50

* ---------------------------------------------------------------------------
* Clock buffer under test
* ---------------------------------------------------------------------------

Xbuf  ckp ckn ck0 ck180 vbuf 0  clk_buf

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------

* slicers and their latches
* The slicers see a small positive input, so every cycle fires one side
* into the set-reset latch as in the lane. The data slicers tie their
* threshold pair at the 0.50 V common mode.
Vcm   vcm  0  0.5
Vinp  inp  0  0.51
Vinn  inn  0  0.49

Xse   inp inn vcm vcm ck0   sep sen 0 0 0 0 0 0 0 vload 0  sa_slicer
Xsx   inp inn vcm vcm ck0   sxp sxn 0 0 0 0 0 0 0 vload 0  sa_slicer
Xso   inp inn vcm vcm ck180 sop son 0 0 0 0 0 0 0 vload 0  sa_slicer
Xle   sep sen de deb vload 0  sr_latch
Xlx   sxp sxn er erb vload 0  sr_latch
Xlo   sop son do dob vload 0  sr_latch

* deserializer flops, divider and reset sync on CK0
Xfe   de ck0 qfe vload 0  dff
Xfx   er ck0 qfx vload 0  dff
Xdiv  ck0 0 c2 c2b vload 0  div2
Xrs   0 ck0 rsts vload 0  rst_sync

* the three flops on CK180
Xfo   do  ck180 qfo vload 0  dff
Xfe1  qfe ck180 qfe1 vload 0  dff
Xfx1  qfx ck180 qfx1 vload 0  dff

Cck0    ck0    0  {3f*wire_scale}
Cck180  ck180  0  {3f*wire_scale}
Cckp    ckp    0  {3f*wire_scale}
Cckn    ckn    0  {3f*wire_scale}

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
* Edges are taken after the tenth CKP rise, once the buffer has settled.
* The run starts from zero without an operating point, because the Newton
* solve of the stored states fails at -40 C with this model card.

.tran 0.5p 2.2n 0 1p uic

.meas tran delay     trig v(ckp) val={vdd/2} rise=1 td={window}  targ v(ck0)   val={vdd/2} rise=1 td={window}
.meas tran skew_rise trig v(ck0) val={vdd/2} rise=1 td={window}  targ v(ck180) val={vdd/2} fall=1 td={window}
.meas tran skew_fall trig v(ck0) val={vdd/2} fall=1 td={window}  targ v(ck180) val={vdd/2} rise=1 td={window}
.meas tran high_time trig v(ck0) val={vdd/2} rise=1 td={window}  targ v(ck0)   val={vdd/2} fall=1 td={window}
.meas tran cycle     trig v(ck0) val={vdd/2} rise=1 td={window}  targ v(ck0)   val={vdd/2} rise=2 td={window}
.meas tran in_high   trig v(ckp) val={vdd/2} rise=1 td={window}  targ v(ckp)   val={vdd/2} fall=1 td={window}
.meas tran ibuf      avg i(Vbuf) from={window} to={window + 4*period}

.meas tran delay_ps      param='delay*1e12'
.meas tran skew_ps       param='max(abs(skew_rise), abs(skew_fall))*1e12'
.meas tran duty_pct      param='100*high_time/cycle'
.meas tran duty_in_pct   param='100*in_high/cycle'
.meas tran idd_ma        param='-ibuf*1e3'

.end
