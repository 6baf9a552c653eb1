StrongARM slicer and SR latch design deck
* ---------------------------------------------------------------------------
* slicer.sp  slicer timing and trim step
* ---------------------------------------------------------------------------

.param period = {1/7G}
.param vin    = 10m
.param vos    = 0
.param amp    = {vin}
.param vth    = 0
.param b0 = 0  b1 = 0  b2 = 0  b3 = 0  b4 = 0  b5 = 0

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------
* The slicer and latch have their own source so that their current is read
* alone.

VDD    VDD  0     {vdd}
VDDS   VDDS 0     {vdd}
IREF   VDD  IREF  50u
Xbias  IREF VBN VDD 0  bias_gen

* ---------------------------------------------------------------------------
* Clock
* ---------------------------------------------------------------------------
* 7 GHz from 50 ohm with 15 ps edges, buffered by two inverters so that CK
* arrives with the edge of a CMOS driver.

VCK    CKS  0     PULSE(0 {vdd} 20p 15p 15p {period/2-15p} {period})
RCK    CKS  CKI   50
NCK1   CKA  CKI  VDD VDD  pmos_lvt l=20n nfin=6
NCK2   CKA  CKI  0   0    nmos_lvt l=20n nfin=3
NCK3   CK   CKA  VDD VDD  pmos_lvt l=20n nfin=24
NCK4   CK   CKA  0   0    nmos_lvt l=20n nfin=12
CCKA   CKA  0    {0.15f*wire_scale}
CCK    CK   0    {3f*wire_scale}

* ---------------------------------------------------------------------------
* Input from the summer
* ---------------------------------------------------------------------------
* INP-INN alternates sign every clock period and changes during the
* precharge phase, 110 ps after the source clock edge.

VIP    SIP  0    PULSE({0.5+vos/2-amp/2} {0.5+vos/2+amp/2} 110p 5p 5p {period-5p} {2*period})
VIN    SIN  0    PULSE({0.5-vos/2+amp/2} {0.5-vos/2-amp/2} 110p 5p 5p {period-5p} {2*period})
RIP    SIP  INP  200
RIN    SIN  INN  200
CINP   INP  0    {1f*wire_scale}
CINN   INN  0    {1f*wire_scale}
VTHP   THP  0    {0.5+vth/2}
VTHN   THN  0    {0.5-vth/2}

* ---------------------------------------------------------------------------
* Trim code
* ---------------------------------------------------------------------------

VP0    P0   0    {vdd*b0}
VP1    P1   0    {vdd*b1}
VP2    P2   0    {vdd*b2}
VP3    P3   0    {vdd*b3}
VP4    P4   0    {vdd*b4}
VP5    P5   0    {vdd*b5}

* ---------------------------------------------------------------------------
* Slicer and latch
* ---------------------------------------------------------------------------

Xsa    INP INN THP THN CK QP QN P0 P1 P2 P3 P4 P5 VDDS 0  sa_slicer
CQP    QP   0    {1f*wire_scale}
CQN    QN   0    {1f*wire_scale}

Xsr    QP QN Q QB VDDS 0  sr_latch
CQ     Q    0    {1f*wire_scale}
CQB    QB   0    {1f*wire_scale}

* The latch is bistable and the slicer trim devices are slow to converge,
* so the operating point starts from the precharged state.
.nodeset v(Q)=0 v(QB)=0.7 v(Xsa.XP)=0.7 v(Xsa.XN)=0.7 v(Xsa.LN)=0.7 v(Xsa.LP)=0.7

* ---------------------------------------------------------------------------
* Latch load
* ---------------------------------------------------------------------------
* Q and QB drive the tap pair of a summer at tap code 40, and Q also drives
* a deserializer flop input.

VSUM   SUMI 0    0.5
Xsum   SUMI SUMI Q QB SOUTP SOUTN 0 0 0 VDD 0 VDD VBN VDD 0  dfe_sum
CSOP   SOUTP 0   {1f*wire_scale}
CSON   SOUTN 0   {1f*wire_scale}
Xff    Q 0 FFQ VDD 0  dff

.control
* ---------------------------------------------------------------------------
* Clock to output and latch delay
* ---------------------------------------------------------------------------
* The fourth CK rise sees INP above INN and the fifth sees it below.

tran 0.5p 800p
let half = v(vdd)[0]/2
meas tran tcq_p  trig v(ck) val=$&half td=400p rise=1  targ v(qp) val=$&half td=400p rise=1
meas tran tcq_n  trig v(ck) val=$&half td=540p rise=1  targ v(qn) val=$&half td=540p rise=1
meas tran tsr_q  trig v(qp) val=$&half td=400p rise=1  targ v(q)  val=$&half td=400p rise=1
meas tran tsr_qb trig v(qn) val=$&half td=540p rise=1  targ v(qb) val=$&half td=540p rise=1
let tcq_ps = 1e12*max(tcq_p, tcq_n)
let sr_ps  = 1e12*max(tsr_q, tsr_qb)
meas tran idds avg i(vdds) from=160p to=731.4p
let idd_ua = -1e6*idds
print tcq_ps sr_ps idd_ua

* ---------------------------------------------------------------------------
* Trim step
* ---------------------------------------------------------------------------
* Each code is searched over a DC input: the decision at the third clock
* rise halves the interval twelve times from plus or minus 150 mV.

alterparam amp = 0
set results = ( )
foreach code -32 -1 0 1 31
  let word = $code
  if word < 0
    let word = word + 64
  end
  foreach k 0 1 2 3 4 5
    let bit = word - 2*floor(word/2)
    let word = floor(word/2)
    alterparam b$k = $&bit
  end

  set lo = -0.15
  set hi = 0.15
  foreach step 1 2 3 4 5 6 7 8 9 10 11 12
    let mid = ($lo + $hi)/2
    set mid = "$&mid"
    alterparam vos = $mid
    reset
    tran 0.5p 380p
    meas tran qp3 find v(qp) at=350p
    meas tran qn3 find v(qn) at=350p
    if qp3 > qn3
      set hi = "$mid"
    else
      set lo = "$mid"
    end
  end
  let offset = 500*($lo + $hi)
  set results = ( $results $&offset )
end

echo trim_m32_mv = $results[1]
echo trim_m1_mv = $results[2]
echo trim_0_mv = $results[3]
echo trim_p1_mv = $results[4]
echo trim_p31_mv = $results[5]
let lsb = ($results[5] - $results[1])/63
echo trim_lsb_mv = $&lsb

* ---------------------------------------------------------------------------
* Threshold gain
* ---------------------------------------------------------------------------
* THP-THN of 50 mV at trim code 0 moves the decision point by the gain
* times 50 mV.

foreach k 0 1 2 3 4 5
  alterparam b$k = 0
end
alterparam vth = 0.05
set lo = -0.15
set hi = 0.15
foreach step 1 2 3 4 5 6 7 8 9 10 11 12
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alterparam vos = $mid
  reset
  tran 0.5p 380p
  meas tran qp3 find v(qp) at=350p
  meas tran qn3 find v(qn) at=350p
  if qp3 > qn3
    set hi = "$mid"
  else
    set lo = "$mid"
  end
end
let gain = 10*($lo + $hi) - $results[3]/50
echo threshold_gain = $&gain
.endc

.end
