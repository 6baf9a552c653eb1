dfe_loop  DFE tap loop from the odd decision to the even summer
* ---------------------------------------------------------------------------
* dfe_loop.sp  DFE tap loop timing, clock edge to settled tap
* ---------------------------------------------------------------------------

.include spice/rx_dfe.sp

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

.param period = 142.857p
.param vcm    = {vdd-0.2*res_scale}
.param swing  = 0.2

Vdd    VDD   0    {vdd}
Vdfe   VDFE  0    {vdd}
Iref   VDD   IREF 50u
Xbias  IREF  VBN  VDD 0  bias_gen

* ---------------------------------------------------------------------------
* Clock
* ---------------------------------------------------------------------------
* CKN is high for 48 % of the period and CKP rises 1 ps early, so the half
* period from the CK180 rise to the next CK0 rise is the short one. CKN
* starts high to give the clock buffer a valid differential operating point.

.param tn = 92.5p
.param tp = {tn+0.48*period-1p}
Vckn   CKNS  0  pulse({vdd} 0 {tn+0.48*period} 15p 15p {0.52*period-15p} {period})
Vckp   CKPS  0  pulse(0 {vdd} {tp} 15p 15p {0.52*period-15p} {period})
Rckp   CKPS  CKP  50
Rckn   CKNS  CKN  50
Xclk   CKP CKN CK0 CK180 VDD 0  clk_buf

* ---------------------------------------------------------------------------
* Data from the gain stage
* ---------------------------------------------------------------------------
* Each step lands 38 ps ahead of a CK180 rise, so the odd slicer flips there
* and the input holds still while the even summer settles.

.param te1 = {tn+7.5p+4*period}
.param te2 = {tn+7.5p+8*period}
Vinp   INPS  0  pwl(0 {vcm-swing/2} {te1-48p} {vcm-swing/2} {te1-28p} {vcm+swing/2}
+                   {te2-48p} {vcm+swing/2} {te2-28p} {vcm-swing/2})
Vinn   INNS  0  pwl(0 {vcm+swing/2} {te1-48p} {vcm+swing/2} {te1-28p} {vcm-swing/2}
+                   {te2-48p} {vcm-swing/2} {te2-28p} {vcm+swing/2})
Rinp   INPS  INP  200
Rinn   INNS  INN  200

* ---------------------------------------------------------------------------
* Codes
* ---------------------------------------------------------------------------

Vhi    HI  0  {vdd}
Vlo    LO  0  0

* ---------------------------------------------------------------------------
* Device under test and its loads
* ---------------------------------------------------------------------------

Xdfe   INP INN CK0 CK180  LO LO LO HI LO HI  LO LO HI LO HI LO LO LO
+      LO LO LO LO LO LO LO  LO LO LO LO LO LO LO  LO LO LO LO LO LO LO
+      DE DO ER VBN VDFE 0  rx_dfe

Xffe   DE  CK0    QE  VDD 0  dff
Xffo   DO  CK180  QO  VDD 0  dff
Xffx   ER  CK0    QX  VDD 0  dff

Cw1    INP    0  {1f*wire_scale}
Cw2    INN    0  {1f*wire_scale}
Cw3    DE     0  {1f*wire_scale}
Cw4    DO     0  {1f*wire_scale}
Cw5    ER     0  {1f*wire_scale}
Cw6    VBN    0  {1f*wire_scale}
Cc1    CK0    0  {3f*wire_scale}
Cc2    CK180  0  {3f*wire_scale}
Cc3    CKP    0  {3f*wire_scale}
Cc4    CKN    0  {3f*wire_scale}

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
* KLU is used because the default solver fails to find the operating point
* of the held latches and slicer trim devices at the cold corners.

.option klu

* The decision latches start set, because at ss, -40 C, 0.665 V with
* res_scale 1.15 the operating point fails with the three latches held
* between their states while CK0 is low.
.nodeset v(DE)=0 v(xdfe.DEB)={vdd} v(DO)=0 v(xdfe.DOB)={vdd} v(ER)=0 v(xdfe.ERB)={vdd}

* The slicers' 128 trim fins a node stall the operating point at that same
* crossing, so their regenerating nodes start from precharge.
.nodeset v(xdfe.xslie.xp)={vdd} v(xdfe.xslie.xn)={vdd} v(xdfe.xslie.lp)={vdd} v(xdfe.xslie.ln)={vdd}
.nodeset v(xdfe.xslix.xp)={vdd} v(xdfe.xslix.xn)={vdd} v(xdfe.xslix.lp)={vdd} v(xdfe.xslix.ln)={vdd}
.nodeset v(xdfe.xslio.xp)={vdd} v(xdfe.xslio.xn)={vdd} v(xdfe.xslio.lp)={vdd} v(xdfe.xslio.ln)={vdd}
.nodeset v(xdfe.xslid.xp)={vdd} v(xdfe.xslid.xn)={vdd} v(xdfe.xslid.lp)={vdd} v(xdfe.xslid.ln)={vdd}
.tran 0.5p {te2+150p} 0 1p

.control
run

* event times, as set by the sources above
let period = 142.857e-12
let te1 = 100e-12+4*period
let te2 = 100e-12+8*period
let half = v(vdd)[0]/2
let sed = v(xdfe.sep)-v(xdfe.sen)

* odd slicer clock edges
let w1 = te1-20e-12
let w2 = te1+40e-12
let w3 = te2-20e-12
let w4 = te2+40e-12
meas tran tck1 when v(ck180)=$&half rise=1 from=$&w1 to=$&w2
meas tran tck2 when v(ck180)=$&half rise=1 from=$&w3 to=$&w4
let w5 = tck1+10e-12
let w6 = tck1+period
meas tran tck0 when v(ck0)=$&half rise=1 from=$&w5 to=$&w6
let short_half_ps = (tck0-tck1)*1e12

* summer levels before and after each step
let f1a = tck1+100e-12
let f1b = tck1+125e-12
let f2a = tck2+100e-12
let f2b = tck2+125e-12
meas tran start1 find sed at=$&tck1
meas tran final1 avg sed from=$&f1a to=$&f1b
meas tran start2 find sed at=$&tck2
meas tran final2 avg sed from=$&f2a to=$&f2b
let band1 = final1+0.1*(start1-final1)
let band2 = final2+0.1*(start2-final2)
let s1b = tck1+80e-12
let s2b = tck2+80e-12
meas tran set1 when sed=$&band1 cross=last from=$&tck1 to=$&s1b
meas tran set2 when sed=$&band2 cross=last from=$&tck2 to=$&s2b

let loop1 = (set1-tck1)*1e12
let loop2 = (set2-tck2)*1e12
let loop_ps = (loop1+loop2)/2+abs(loop1-loop2)/2
let margin_ps = 67.5-5-loop_ps
let step1 = abs(final1-start1)
let step2 = abs(final2-start2)
let tap_step_mv = 1000*((step1+step2)/2-abs(step1-step2)/2)

* supply current of the DFE over one clock period
let i1 = te2
let i2 = te2+period
meas tran idfe avg i(vdfe) from=$&i1 to=$&i2
let idd_ma = -1000*idfe

echo "loop_ps = $&loop_ps"
echo "margin_ps = $&margin_ps"
echo "tap_step_mv = $&tap_step_mv"
echo "idd_ma = $&idd_ma"
echo "rise_loop_ps = $&loop1"
echo "fall_loop_ps = $&loop2"
echo "short_half_ps = $&short_half_ps"
.endc

.end
