Error slicer trip point against threshold code
* ---------------------------------------------------------------------------
* thr.sp  error slicer trip point against threshold code
* ---------------------------------------------------------------------------

.param vcmi    = {vdd-0.2*res_scale}
.param vcmo    = 0.5
.param din     = 0
.param withsum = 1
.param b0 = 0  b1 = 0  b2 = 0  b3 = 0  b4 = 0  b5 = 0

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------

VDD    VDD  0     {vdd}
IREF   VDD  IREF  50u
Xbias  IREF VBN VDD 0  bias_gen

* ---------------------------------------------------------------------------
* Summer at tap 0
* ---------------------------------------------------------------------------
* The largest gain-stage output, 200 mV, drives the summer into its limit,
* which is the highest one level that any tap code gives. The summer only
* serves the first operating point, so the trip search drops it to save
* time.

.if (withsum == 1)
VSIP   SUMIP 0   {vcmi+0.1}
VSIN   SUMIN 0   {vcmi-0.1}
Xsum   SUMIP SUMIN VDD 0 SOP SON 0 0 0 0 0 0 VBN VDD 0  dfe_sum
CSOP   SOP  0    {1f*wire_scale}
CSON   SON  0    {1f*wire_scale}
.endif

* ---------------------------------------------------------------------------
* Slicer input
* ---------------------------------------------------------------------------
* The differential din sits at the summer output common mode and comes
* through the summer load resistance.

VIP    SIP  0    {vcmo+din/2}
VIN    SIN  0    {vcmo-din/2}
RIP    SIP  INP  {414*res_scale}
RIN    SIN  INN  {414*res_scale}
CINP   INP  0    {1f*wire_scale}
CINN   INN  0    {1f*wire_scale}

* ---------------------------------------------------------------------------
* Clock
* ---------------------------------------------------------------------------
* One rising edge from 50 ohm with a 15 ps edge, buffered by two inverters.

VCK    CKS  0     PULSE(0 {vdd} 20p 15p 15p 1n 2n)
RCK    CKS  CKI   50
NCK1   CKA  CKI  VDD VDD  pmos_lvt l=20n nfin=6
NCK2   CKA  CKI  0   0    nmos_lvt l=20n nfin=3
NCK3   CK   CKA  VDD VDD  pmos_lvt l=20n nfin=24
NCK4   CK   CKA  0   0    nmos_lvt l=20n nfin=12
CCKA   CKA  0    {0.15f*wire_scale}
CCK    CK   0    {3f*wire_scale}

* ---------------------------------------------------------------------------
* Threshold DAC and error slicer
* ---------------------------------------------------------------------------

VT0    T0   0    {vdd*b0}
VT1    T1   0    {vdd*b1}
VT2    T2   0    {vdd*b2}
VT3    T3   0    {vdd*b3}
VT4    T4   0    {vdd*b4}
VT5    T5   0    {vdd*b5}
Xthr   T0 T1 T2 T3 T4 T5 THP THN VBN VDD 0  thr_dac
CTHP   THP  0    {1f*wire_scale}
CTHN   THN  0    {1f*wire_scale}

Xsa    INP INN THP THN CK QP QN 0 0 0 0 0 0 0 VDD 0  sa_slicer
CQP    QP   0    {1f*wire_scale}
CQN    QN   0    {1f*wire_scale}

.nodeset v(Xsa.XP)={vdd} v(Xsa.XN)={vdd} v(Xsa.LN)={vdd} v(Xsa.LP)={vdd}
.option noopiter klu rshunt=1e10

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Summer one level and common mode
* ---------------------------------------------------------------------------

op
let one = 1000*(v(sop)-v(son))
let cm = (v(sop)+v(son))/2
let cmmv = 1000*cm
set one_level = "$&one"
set summer_cm = "$&cmmv"
alterparam vcmo = $&cm
alterparam withsum = 0
destroy all

* ---------------------------------------------------------------------------
* Trip search
* ---------------------------------------------------------------------------
* Every probe is one clock edge from the operating point at a fixed input,
* read from the sign of LP-LN 80 ps after the source edge. The first probe
* of a code sits half a resolution below the last trip point plus the last
* step, the bracket then grows by doubling from there and is halved to
* 0.25 mV, whose centre is the trip point.

set trips = ( )
set last = 0
set step = 0.005
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let word = $code
  foreach k 0 1 2 3 4 5
    let bit = word - 2*floor(word/2)
    let word = floor(word/2)
    alterparam b$k = $&bit
  end
  let guess = $last + $step
  if $code = 0
    let guess = 0
  end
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
      alterparam din = $d
      reset
      tran 1p 100p
      let npts = length(time) - 1
      if time[npts] < 99.9e-12
        echo "threshold probe failed at code $code"
        quit 1
      end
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
    echo "trip search failed at code $code"
    quit 1
  end
  let trip = ($lo + $hi)/2
  let stp = trip - $last
  if $code = 0
    let stp = 0.005
  end
  let tmv = 1000*trip
  set last = "$&trip"
  set step = "$&stp"
  set trips = ( $trips $&tmv )
  echo "trip_mv_$code = $&tmv"
end

* ---------------------------------------------------------------------------
* Span, steps and monotonicity
* ---------------------------------------------------------------------------

let tmin = 1e9
let tmax = -1e9
let smax = 0
let mono = 1
let prev = 0
let n = 0
foreach t $trips
  if $t < tmin
    let tmin = $t
  end
  if $t > tmax
    let tmax = $t
  end
  if n > 0
    let s = $t - prev
    if s <= 0
      let mono = 0
    end
    if abs(s) > smax
      let smax = abs(s)
    end
  end
  let prev = $t
  let n = n + 1
end
let ratio = tmax/$one_level
echo "trip_min_mv = $&tmin"
echo "trip_max_mv = $&tmax"
echo "trip_monotonic = $&mono"
echo "trip_step_max_mv = $&smax"
echo "trip_codes = $&n"
echo "one_level_tap0_mv = $one_level"
echo "trip_over_one = $&ratio"
echo "summer_cm_mv = $summer_cm"
.endc

.end
