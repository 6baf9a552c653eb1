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
.param sel    = 0
.param b0 = 0  b1 = 0  b2 = 0  b3 = 0  b4 = 0  b5 = 0  b6 = 0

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
* vcmo is set to THZ, which follows the summer output.

VIP    SIP  0    PULSE({vcmo+vos/2-amp/2} {vcmo+vos/2+amp/2} 110p 5p 5p {period-5p} {2*period})
VIN    SIN  0    PULSE({vcmo-vos/2+amp/2} {vcmo-vos/2-amp/2} 110p 5p 5p {period-5p} {2*period})
RIP    SIP  INP  {414*res_scale}
RIN    SIN  INN  {414*res_scale}
CINP   INP  0    {1f*wire_scale}
CINN   INN  0    {1f*wire_scale}

* ---------------------------------------------------------------------------
* Threshold levels
* ---------------------------------------------------------------------------
* As in rx_dfe, THZ comes from a DAC with its outputs joined for the data
* slicer, and THP and THN from a DAC at code 0, where the trim search runs,
* for the error slicer.

Xthz   0 0 0 0 0 0 THZ THZ VBN VDD 0  thr_dac
Xthr   0 0 0 0 0 0 THP THN VBN VDD 0  thr_dac
CTHZ   THZ  0    {1f*wire_scale}
CTHP   THP  0    {1f*wire_scale}
CTHN   THN  0    {1f*wire_scale}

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
.nodeset v(Xsa.XP)=0.7 v(Xsa.XN)=0.7 v(Xsa.LN)=0.7 v(Xsa.LP)=0.7

.if (load == 1)
Xsr    QP QN Q QB VDDS 0  sr_latch
CQ     Q    0    {1f*wire_scale}
CQB    QB   0    {1f*wire_scale}

* The latch is bistable, so it starts reset.
.nodeset v(Q)=0 v(QB)=0.7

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

.option noopiter klu rshunt=1e12

.control
set num_threads=1

op
let cm = v(thz)
alterparam vcmo = $&cm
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

* ---------------------------------------------------------------------------
* Trim sweep
* ---------------------------------------------------------------------------
* Every probe is one clock edge from the operating point at a DC input, read
* from the sign of LP-LN 80 ps after the source edge. Codes run from -32 to
* 31. The first probe of a code sits half a resolution below the last trip
* point plus the last step, the bracket then grows by doubling from there
* and is halved to 0.25 mV, whose centre is the trip point.

alterparam amp = 0
alterparam load = 0
set worst_lo = -1e9
set worst_hi = 1e9
set worst_smax = 0
set worst_smin = 1e9
set worst_mono = 1
foreach slicer 0 1
  alterparam sel = $slicer
  alterparam vos = 0
  reset
  op
  let g0 = -0.06
  set last = "$&g0"
  set step = 0
  set trips = ( )
  set zero = 0
  foreach code -32 -31 -30 -29 -28 -27 -26 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let word = $code
    if word < 0
      let word = word + 128
    end
    foreach k 0 1 2 3 4 5 6
      let bit = word - 2*floor(word/2)
      let word = floor(word/2)
      alterparam b$k = $&bit
    end
    let guess = $last + $step
    let first = guess - 0.000125
    set d = "$&first"
    set est = "$&guess"
    set lo = 0
    set hi = 0
    set havelo = 0
    set havehi = 0
    set grow = 0.000125
    set done = 0
    foreach probe 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
      if $done = 0
        alterparam vos = $d
        reset
        tran 1p 100p
        let npts = length(time) - 1
        let lpn = v(xsa.lp)[npts] - v(xsa.ln)[npts]
        if lpn > 0
          set hi = "$d"
          set havehi = 1
        else
          set lo = "$d"
          set havelo = 1
        end
        let xlo = $lo
        let xhi = $hi
        let xest = $est
        let xgrow = $grow
        if $havelo = 1
          if $havehi = 1
            let nd = (xlo+xhi)/2
            if xhi-xlo < 0.00026
              set done = 1
            end
          else
            let nd = xest + xgrow
            if xlo > xest
              let nd = xlo + xgrow
            end
            let xgrow = 2*xgrow
          end
        else
          let nd = xest - xgrow
          if xhi < xest
            let nd = xhi - xgrow
          end
          let xgrow = 2*xgrow
        end
        set d = "$&nd"
        set grow = "$&xgrow"
        destroy all
      end
    end
    if $done = 0
      echo "trim search failed for slicer $slicer at code $code"
      quit 1
    end
    let trip = ($lo + $hi)/2
    let stp = trip - $last
    if $code = -32
      let stp = 0.0017
    end
    set last = "$&trip"
    set step = "$&stp"
    let tmv = 1000*trip
    set trips = ( $trips $&tmv )
    if $code = 0
      set zero = "$&tmv"
    end
  end

  let tlo = 1e9
  let thi = -1e9
  let smax = 0
  let smin = 1e9
  let mono = 1
  let prev = 0
  let n = 0
  foreach t $trips
    let rel = $t - $zero
    if rel < tlo
      let tlo = rel
    end
    if rel > thi
      let thi = rel
    end
    if n > 0
      let s = $t - prev
      if s <= 0
        let mono = 0
      end
      if s > smax
        let smax = s
      end
      if s < smin
        let smin = s
      end
    end
    let prev = $t
    let n = n + 1
  end
  if $slicer = 0
    set name = data
  else
    set name = error
  end
  echo "trim_min_mv_$name = $&tlo"
  echo "trim_max_mv_$name = $&thi"
  echo "trim_step_max_mv_$name = $&smax"
  echo "trim_step_min_mv_$name = $&smin"
  echo "trim_monotonic_$name = $&mono"
  echo "trim_zero_mv_$name = $zero"
  echo "trim_codes_$name = $&n"
  let wl = $worst_lo
  let wh = $worst_hi
  let wx = $worst_smax
  let wn = $worst_smin
  if tlo > wl
    let wl = tlo
  end
  if thi < wh
    let wh = thi
  end
  if smax > wx
    let wx = smax
  end
  if smin < wn
    let wn = smin
  end
  set worst_lo = "$&wl"
  set worst_hi = "$&wh"
  set worst_smax = "$&wx"
  set worst_smin = "$&wn"
  if mono = 0
    set worst_mono = 0
  end
end

echo "trim_min_mv = $worst_lo"
echo "trim_max_mv = $worst_hi"
echo "trim_step_max_mv = $worst_smax"
echo "trim_step_min_mv = $worst_smin"
echo "trim_monotonic = $worst_mono"
.endc

.end
