RX14 gain stage and offset loop, small-signal response
* ---------------------------------------------------------------------------
* gain.sp  gain stage bandwidth, peaking and offset loop corner
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
* The gain stage and offset loop have their own supply source so that
* idd_ma counts nothing else.

VDD    vdd    0      {vdd}
VDDA   vdda   0      {vdd}
IREF   vdd    iref   dc 50u
Xbias  iref vbn vdd 0                                   bias_gen

* ---------------------------------------------------------------------------
* Line, termination and CTLE at code 0
* ---------------------------------------------------------------------------
* The line is AC-coupled as on the module board, so the termination sets
* the CTLE input common mode.

VSP    sp     0      dc 0 ac 0.5
VSN    sn     0      dc 0 ac 0.5 180
RSP    sp     sp1    50
RSN    sn     sn1    50
CCP    sp1    rxp    100n
CCN    sn1    rxn    100n
CPP    rxp    0      150f
CPN    rxn    0      150f
Xterm  rxp rxn vcm vdd 0                                rx_term
VB0    b0     0      0
VB1    b1     0      0
VB2    b2     0      0
Xctle  rxp rxn ctp ctn b0 b1 b2 vbn vdd 0               ctle
Cw1    ctp    0      {1f*wire_scale}
Cw2    ctn    0      {1f*wire_scale}

* ---------------------------------------------------------------------------
* Gain stage with the offset loop closed
* ---------------------------------------------------------------------------

VCAL   cal    0      0
VEN    en     0      {vdd}
Xgain  ctp ctn outp outn injp injn cal vbn vdda 0       gain_afb
Xdcoc  outp outn injp injn en vbn vdda 0                dcoc
Cw3    outp   0      {1f*wire_scale}
Cw4    outn   0      {1f*wire_scale}
Cw5    injp   0      {1f*wire_scale}
Cw6    injn   0      {1f*wire_scale}

* ---------------------------------------------------------------------------
* Load: both summers
* ---------------------------------------------------------------------------
* Tap code 0 and a static decision, so only the main pairs load the stage.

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
* The mid-band gain is taken at 100 MHz, between the offset loop corner and
* the upper roll-off. The loop corner is the first rising crossing of the
* -3 dB level and the bandwidth the last falling one.

.control
op
let idd_ma = -i(vdda)*1e3
let out_cm_v = (v(outp)+v(outn))/2
print idd_ma
print out_cm_v

ac dec 40 1k 50g
let gain    = (v(outp)-v(outn))/(v(ctp)-v(ctn))
let gain_db = db(gain)
meas ac midband_gain_db find gain_db at=1e8
let level = midband_gain_db - 3
meas ac corner_hz when gain_db=level rise=1
meas ac bw_hz     when gain_db=level fall=last
meas ac max_db    max gain_db from=1e8 to=5e10

let dcoc_corner_mhz = corner_hz/1e6
let bw_ghz          = bw_hz/1e9
let peaking_db      = max_db - midband_gain_db
meas ac gain_2g_db find gain_db at=2e9
let shelf_db        = midband_gain_db - gain_2g_db
if peaking_db < 0
  let peaking_db = 0
end
print bw_ghz
print peaking_db
print dcoc_corner_mhz
print shelf_db
.endc

.end
