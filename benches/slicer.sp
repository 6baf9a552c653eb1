StrongARM slicer and SR latch design deck
* ---------------------------------------------------------------------------
* slicer.sp  slicer timing and trim sweep
* ---------------------------------------------------------------------------

.param period = {1/7G}
.param vin    = 10m
.param vos    = 0
.param amp    = {vin}
.param vcmo   = 0.5
.param load   = 1
.param replica = 1
.param sel    = 0
.param b0 = 0  b1 = 0  b2 = 0  b3 = 0  b4 = 0  b5 = 0  b6 = 0

* 1 sweeps all 128 trim codes, 0 the reduced set
.param trim_sweep = 0
.csparam full_sweep = {trim_sweep}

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
* precharge phase, 110 ps after the source clock edge. The common mode
* vcmo is set to the summer's own output common mode, read from the
* replica below at the operating point.

VIP    SIP  0    PULSE({vcmo+vos/2-amp/2} {vcmo+vos/2+amp/2} 110p 5p 5p {period-5p} {2*period})
VIN    SIN  0    PULSE({vcmo-vos/2+amp/2} {vcmo-vos/2-amp/2} 110p 5p 5p {period-5p} {2*period})
RIP    SIP  INP  {414*res_scale}
RIN    SIN  INN  {414*res_scale}
CINP   INP  0    {1f*wire_scale}
CINN   INN  0    {1f*wire_scale}

* ---------------------------------------------------------------------------
* Summer common mode
* ---------------------------------------------------------------------------
* A summer at tap 0 under the gain stage's largest output. The DAC's common
* mode misses the summer's by up to 17 mV at the corners, and the slicer's
* trim weight follows both its input and its threshold common mode, so the
* inputs take the summer's level and THZ, THP and THN keep the DAC's, as in
* the lane. The replica is dropped (replica = 0) once its level is read.

.if (replica == 1)
VCMP   CMIP 0    {vdd-0.2*res_scale+0.1}
VCMN   CMIN 0    {vdd-0.2*res_scale-0.1}
VCMH   CMHI 0    {vdd}
Xcm    CMIP CMIN CMHI 0 CMOP CMON 0 0 0 0 0 0 VBN VDD 0  dfe_sum
CCMP   CMOP 0    {1f*wire_scale}
CCMN   CMON 0    {1f*wire_scale}
.endif

* ---------------------------------------------------------------------------
* Threshold levels
* ---------------------------------------------------------------------------
* As in rx_dfe, THZ comes from a DAC with its outputs joined for the data
* slicer, and THP and THN from a DAC at code 0, where the trim search runs,
* for the error slicer. Only the DAC of the placed slicer is built.

.if (sel == 0)
Xthz   0 0 0 0 0 0 0 0 THZ THZ VBN VDD 0  thr_dac
CTHZ   THZ  0    {1f*wire_scale}
.else
Xthr   0 0 0 0 0 0 0 0 THP THN VBN VDD 0  thr_dac
CTHP   THP  0    {1f*wire_scale}
CTHN   THN  0    {1f*wire_scale}
.endif

* ---------------------------------------------------------------------------
* Trim code
* ---------------------------------------------------------------------------

VP0    P0   0    {vdd*b0}
VP1    P1   0    {vdd*b1}
VP2    P2   0    {vdd*b2}
VP3    P3   0    {vdd*b3}
VP4    P4   0    {vdd*b4}
VP5    P5   0    {vdd*b5}
VP6    P6   0    {vdd*b6}

* ---------------------------------------------------------------------------
* Slicer and latch
* ---------------------------------------------------------------------------

* The data slicer (sel = 0) or the error slicer (sel = 1) is placed. The
* trim sweep drops the latch and its loads (load = 0) to save time.

.if (sel == 0)
Xsa    INP INN THZ THZ CK QP QN P0 P1 P2 P3 P4 P5 P6 VDDS 0  sa_slicer
.else
Xsa    INP INN THP THN CK QP QN P0 P1 P2 P3 P4 P5 P6 VDDS 0  sa_slicer
.endif
CQP    QP   0    {1f*wire_scale}
CQN    QN   0    {1f*wire_scale}

* The slicer trim devices are slow to converge, so the operating point
* starts from the precharged state.
.nodeset v(Xsa.XP)={vdd} v(Xsa.XN)={vdd} v(Xsa.LN)={vdd} v(Xsa.LP)={vdd}

.if (load == 1)
Xsr    QP QN Q QB VDDS 0  sr_latch
CQ     Q    0    {1f*wire_scale}
CQB    QB   0    {1f*wire_scale}

* The latch is bistable, so it starts reset.
.nodeset v(Q)=0 v(QB)={vdd}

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
.endif

* With 1 Tohm shunts about 1 % of the probes lost their operating point at
* ss_cold. 10 Gohm shunts keep them all and move no trip point at tt.
.option noopiter klu rshunt=1e10

.control
set num_threads=1

set full = 0
if full_sweep > 0.5
  set full = 1
end

op
let cm = (v(cmop) + v(cmon))/2
let cm_mv = 1000*cm
echo "input_cm_mv = $&cm_mv"
alterparam vcmo = $&cm
alterparam replica = 0
reset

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
destroy all

* ---------------------------------------------------------------------------
* Trim codes
* ---------------------------------------------------------------------------
* The reduced set holds the end codes with their neighbours and both codes
* of every carry of bits 3 to 6 of the offset-binary code u = c + 64 (u = 7
* and 8, 15 and 16, up to 119 and 120), 34 codes and 17 adjacent pairs. A
* binary-weighted trim has its largest weight errors at the carries of its
* upper bits, and the steps of this trim grow towards both ends, so the set
* holds the range and the steps most likely to be the largest or smallest.
* It leaves out the other 110 steps, the carries of bits 0 to 2 away from
* the ends, and judges monotonicity only between the codes it measures. The
* full sweep (trim_sweep = 1, run by make wire2x) measures every step. Code
* 0 is measured first and the ends next, so every other code is predicted
* from its measured neighbours.

set order = ( 0 -64 63 )
let c = -63
while c < 63
  let u = c + 64
  let m = u - 8*floor(u/8)
  if $full = 1 | m = 0 | m = 7 | u = 1 | u = 126
    if c <> 0
      set order = ( $order $&c )
    end
  end
  let c = c + 1
end

* ---------------------------------------------------------------------------
* Trim sweep
* ---------------------------------------------------------------------------
* Every probe is one clock edge from the operating point at a DC input, read
* from the sign of LP-LN 80 ps after the source edge. The first probe of a
* code sits h below its predicted trip point and the second h above. The
* bracket grows by doubling until it holds the trip point and is then halved
* to 1/32 mV, whose centre is the trip point. The error slicer's predictions
* are the data slicer's trip points moved by the difference at code 0.

alterparam amp = 0
alterparam load = 0
let trip = vector(128)*0
let have = vector(128)*0
let ref = vector(128)*0
let probes = 0
foreach slicer 0 1
  if $slicer = 0
    set name = data
  else
    set name = error
  end
  alterparam sel = $slicer
  reset
  let have = vector(128)*0

  foreach code $order
    let u = $code + 64
    let word = $code
    if word < 0
      let word = word + 128
    end
    foreach k 0 1 2 3 4 5 6
      let bit = word - 2*floor(word/2)
      let word = floor(word/2)
      alterparam b$k = $&bit
    end

    * prediction
    let h = 0.000125
    if $slicer = 1
      let pred = ref[u]
      if $code <> 0
        let pred = ref[u] - ref[64] + trip[64]
      end
    else
      let pred = 0
      if $code = -64
        let pred = trip[64] - 0.1
        let h = 0.002
      end
      if $code = 63
        let pred = 2*trip[64] - trip[0]
        let h = 0.001
      end
      if abs($code) < 63 & $code <> 0
        let ulo = u - 1
        while have[ulo] = 0
          let ulo = ulo - 1
        end
        let uhi = u + 1
        while have[uhi] = 0
          let uhi = uhi + 1
        end
        let pred = trip[ulo] + (trip[uhi] - trip[ulo])*(u - ulo)/(uhi - ulo)
      end
    end

    * bracketing search
    let d = pred - h
    let grow = 2*h
    let lo = 0
    let hi = 0
    let havelo = 0
    let havehi = 0
    let done = 0
    let n = 0
    while n < 40
      alterparam vos = $&d
      reset
      let tend = 0
      tran 1p 100p
      let npts = length(time) - 1
      let tend = time[npts]
      if tend < 99.9e-12
        echo "trim probe failed for the $name slicer at code $code"
        quit 1
      end
      let lpn = v(xsa.lp)[npts] - v(xsa.ln)[npts]
      set above = 0
      if lpn > 0
        set above = 1
      end
      destroy all
      let n = n + 1
      if $above = 1
        let hi = d
        let havehi = 1
      else
        let lo = d
        let havelo = 1
      end
      if havelo = 1 & havehi = 1
        if hi - lo < 0.0000325
          let done = 1
          break
        end
        let d = (lo + hi)/2
      else
        if havelo = 1
          let d = lo + grow
        else
          let d = hi - grow
        end
        let grow = 2*grow
      end
    end
    let probes = probes + n
    if done = 0
      echo "trim search failed for the $name slicer at code $code"
      quit 1
    end
    let trip[u] = (lo + hi)/2
    let have[u] = 1
  end

  * trip table, judged by slicer_post.py
  let u = 0
  while u < 128
    if have[u] = 1
      let rel = 1000*(trip[u] - trip[64])
      let c = u - 64
      echo "trim $name code $&c: $&rel mV"
    end
    let u = u + 1
  end
  let zero = floor(1e9*trip[64] + 0.5)/1e6
  echo "trim_zero_mv_$name = $&zero"
  if $slicer = 0
    let ref = trip
  end
end

echo "trim_probes = $&probes"
.endc

.end
