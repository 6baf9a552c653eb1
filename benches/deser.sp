deser word order, setup and hold at CK1G75, supply current
* ---------------------------------------------------------------------------
* deser.sp  deserializer word check at one corner
* ---------------------------------------------------------------------------

.param period = 142.8p
.param edge   = 15p
.param start  = 40p
.param high   = {clock_duty*period - edge}

* ---------------------------------------------------------------------------
* Supplies, bench clock and reset
* ---------------------------------------------------------------------------

Vdd    vdd   0  {vdd}
Vbuf   vbuf  0  {vdd}
Vload  vload 0  {vdd}

VCKP  ckp_src 0  PULSE(0 {vdd} {start} {edge} {edge} {high} {period})
VCKN  ckn_src 0  PULSE({vdd} 0 {start + clock_skew_ps*1p} {edge} {edge} {high} {period})
Rckp  ckp_src ckp  50
Rckn  ckn_src ckn  50

* RST falls about 65 ps after the 6th CKP rise, clear of the CK0 edges.
Vrst  rst_src 0  PWL(0 {vdd} 817p {vdd} 832p 0)
Rrst  rst_src rst  200

* ---------------------------------------------------------------------------
* Decisions
* ---------------------------------------------------------------------------
* PRBS7 (x^7 + x^6 + 1) from seed 0x7F, even bits to DE and odd bits to DO,
* and a second PRBS7 from seed 0x35 to ER. Each bit fires a set or reset
* pulse of 55 ps into its latch, as a slicer output would, starting 55 ps
* after the CKP crossing (71.4 ps later for DO). The latches then change 25
* to 45 ps after CK0 at every corner.

* even bits  00010010011011010110111101100011
* odd bits   0000001000001100001010001111001
* error bits 10111101100011010010111011100110
Vse se_src 0 PWL(0 0 523.40p 0 538.40p {vdd} 578.40p {vdd} 593.40p 0 951.80p 0
+ 966.80p {vdd} 1006.80p {vdd} 1021.80p 0 1380.20p 0 1395.20p {vdd} 1435.20p {vdd}
+ 1450.20p 0 1523.00p 0 1538.00p {vdd} 1578.00p {vdd} 1593.00p 0 1808.60p 0
+ 1823.60p {vdd} 1863.60p {vdd} 1878.60p 0 1951.40p 0 1966.40p {vdd} 2006.40p {vdd}
+ 2021.40p 0 2237.00p 0 2252.00p {vdd} 2292.00p {vdd} 2307.00p 0 2522.60p 0
+ 2537.60p {vdd} 2577.60p {vdd} 2592.60p 0 2665.40p 0 2680.40p {vdd} 2720.40p {vdd}
+ 2735.40p 0 2951.00p 0 2966.00p {vdd} 3006.00p {vdd} 3021.00p 0 3093.80p 0
+ 3108.80p {vdd} 3148.80p {vdd} 3163.80p 0 3236.60p 0 3251.60p {vdd} 3291.60p {vdd}
+ 3306.60p 0 3379.40p 0 3394.40p {vdd} 3434.40p {vdd} 3449.40p 0 3665.00p 0
+ 3680.00p {vdd} 3720.00p {vdd} 3735.00p 0 3807.80p 0 3822.80p {vdd} 3862.80p {vdd}
+ 3877.80p 0 4379.00p 0 4394.00p {vdd} 4434.00p {vdd} 4449.00p 0 4521.80p 0
+ 4536.80p {vdd} 4576.80p {vdd} 4591.80p 0)
Vre re_src 0 PWL(0 0 95.00p 0 110.00p {vdd} 150.00p {vdd} 165.00p 0 237.80p 0
+ 252.80p {vdd} 292.80p {vdd} 307.80p 0 380.60p 0 395.60p {vdd} 435.60p {vdd} 450.60p 0
+ 666.20p 0 681.20p {vdd} 721.20p {vdd} 736.20p 0 809.00p 0 824.00p {vdd} 864.00p {vdd}
+ 879.00p 0 1094.60p 0 1109.60p {vdd} 1149.60p {vdd} 1164.60p 0 1237.40p 0
+ 1252.40p {vdd} 1292.40p {vdd} 1307.40p 0 1665.80p 0 1680.80p {vdd} 1720.80p {vdd}
+ 1735.80p 0 2094.20p 0 2109.20p {vdd} 2149.20p {vdd} 2164.20p 0 2379.80p 0
+ 2394.80p {vdd} 2434.80p {vdd} 2449.80p 0 2808.20p 0 2823.20p {vdd} 2863.20p {vdd}
+ 2878.20p 0 3522.20p 0 3537.20p {vdd} 3577.20p {vdd} 3592.20p 0 3950.60p 0
+ 3965.60p {vdd} 4005.60p {vdd} 4020.60p 0 4093.40p 0 4108.40p {vdd} 4148.40p {vdd}
+ 4163.40p 0 4236.20p 0 4251.20p {vdd} 4291.20p {vdd} 4306.20p 0)
Vso so_src 0 PWL(0 0 1023.20p 0 1038.20p {vdd} 1078.20p {vdd} 1093.20p 0 1880.00p 0
+ 1895.00p {vdd} 1935.00p {vdd} 1950.00p 0 2022.80p 0 2037.80p {vdd} 2077.80p {vdd}
+ 2092.80p 0 2736.80p 0 2751.80p {vdd} 2791.80p {vdd} 2806.80p 0 3022.40p 0
+ 3037.40p {vdd} 3077.40p {vdd} 3092.40p 0 3593.60p 0 3608.60p {vdd} 3648.60p {vdd}
+ 3663.60p 0 3736.40p 0 3751.40p {vdd} 3791.40p {vdd} 3806.40p 0 3879.20p 0
+ 3894.20p {vdd} 3934.20p {vdd} 3949.20p 0 4022.00p 0 4037.00p {vdd} 4077.00p {vdd}
+ 4092.00p 0 4450.40p 0 4465.40p {vdd} 4505.40p {vdd} 4520.40p 0)
Vro ro_src 0 PWL(0 0 166.40p 0 181.40p {vdd} 221.40p {vdd} 236.40p 0 309.20p 0
+ 324.20p {vdd} 364.20p {vdd} 379.20p 0 452.00p 0 467.00p {vdd} 507.00p {vdd} 522.00p 0
+ 594.80p 0 609.80p {vdd} 649.80p {vdd} 664.80p 0 737.60p 0 752.60p {vdd} 792.60p {vdd}
+ 807.60p 0 880.40p 0 895.40p {vdd} 935.40p {vdd} 950.40p 0 1166.00p 0 1181.00p {vdd}
+ 1221.00p {vdd} 1236.00p 0 1308.80p 0 1323.80p {vdd} 1363.80p {vdd} 1378.80p 0
+ 1451.60p 0 1466.60p {vdd} 1506.60p {vdd} 1521.60p 0 1594.40p 0 1609.40p {vdd}
+ 1649.40p {vdd} 1664.40p 0 1737.20p 0 1752.20p {vdd} 1792.20p {vdd} 1807.20p 0
+ 2165.60p 0 2180.60p {vdd} 2220.60p {vdd} 2235.60p 0 2308.40p 0 2323.40p {vdd}
+ 2363.40p {vdd} 2378.40p 0 2451.20p 0 2466.20p {vdd} 2506.20p {vdd} 2521.20p 0
+ 2594.00p 0 2609.00p {vdd} 2649.00p {vdd} 2664.00p 0 2879.60p 0 2894.60p {vdd}
+ 2934.60p {vdd} 2949.60p 0 3165.20p 0 3180.20p {vdd} 3220.20p {vdd} 3235.20p 0
+ 3308.00p 0 3323.00p {vdd} 3363.00p {vdd} 3378.00p 0 3450.80p 0 3465.80p {vdd}
+ 3505.80p {vdd} 3520.80p 0 4164.80p 0 4179.80p {vdd} 4219.80p {vdd} 4234.80p 0
+ 4307.60p 0 4322.60p {vdd} 4362.60p {vdd} 4377.60p 0)
Vsx sx_src 0 PWL(0 0 95.00p 0 110.00p {vdd} 150.00p {vdd} 165.00p 0 380.60p 0
+ 395.60p {vdd} 435.60p {vdd} 450.60p 0 523.40p 0 538.40p {vdd} 578.40p {vdd} 593.40p 0
+ 666.20p 0 681.20p {vdd} 721.20p {vdd} 736.20p 0 809.00p 0 824.00p {vdd} 864.00p {vdd}
+ 879.00p 0 1094.60p 0 1109.60p {vdd} 1149.60p {vdd} 1164.60p 0 1237.40p 0
+ 1252.40p {vdd} 1292.40p {vdd} 1307.40p 0 1808.60p 0 1823.60p {vdd} 1863.60p {vdd}
+ 1878.60p 0 1951.40p 0 1966.40p {vdd} 2006.40p {vdd} 2021.40p 0 2237.00p 0
+ 2252.00p {vdd} 2292.00p {vdd} 2307.00p 0 2665.40p 0 2680.40p {vdd} 2720.40p {vdd}
+ 2735.40p 0 2951.00p 0 2966.00p {vdd} 3006.00p {vdd} 3021.00p 0 3093.80p 0
+ 3108.80p {vdd} 3148.80p {vdd} 3163.80p 0 3236.60p 0 3251.60p {vdd} 3291.60p {vdd}
+ 3306.60p 0 3522.20p 0 3537.20p {vdd} 3577.20p {vdd} 3592.20p 0 3665.00p 0
+ 3680.00p {vdd} 3720.00p {vdd} 3735.00p 0 3807.80p 0 3822.80p {vdd} 3862.80p {vdd}
+ 3877.80p 0 4236.20p 0 4251.20p {vdd} 4291.20p {vdd} 4306.20p 0 4379.00p 0
+ 4394.00p {vdd} 4434.00p {vdd} 4449.00p 0)
Vrx rx_src 0 PWL(0 0 237.80p 0 252.80p {vdd} 292.80p {vdd} 307.80p 0 951.80p 0
+ 966.80p {vdd} 1006.80p {vdd} 1021.80p 0 1380.20p 0 1395.20p {vdd} 1435.20p {vdd}
+ 1450.20p 0 1523.00p 0 1538.00p {vdd} 1578.00p {vdd} 1593.00p 0 1665.80p 0
+ 1680.80p {vdd} 1720.80p {vdd} 1735.80p 0 2094.20p 0 2109.20p {vdd} 2149.20p {vdd}
+ 2164.20p 0 2379.80p 0 2394.80p {vdd} 2434.80p {vdd} 2449.80p 0 2522.60p 0
+ 2537.60p {vdd} 2577.60p {vdd} 2592.60p 0 2808.20p 0 2823.20p {vdd} 2863.20p {vdd}
+ 2878.20p 0 3379.40p 0 3394.40p {vdd} 3434.40p {vdd} 3449.40p 0 3950.60p 0
+ 3965.60p {vdd} 4005.60p {vdd} 4020.60p 0 4093.40p 0 4108.40p {vdd} 4148.40p {vdd}
+ 4163.40p 0 4521.80p 0 4536.80p {vdd} 4576.80p {vdd} 4591.80p 0)

Rse  se_src se  200
Rre  re_src re  200
Rso  so_src so  200
Rro  ro_src ro  200
Rsx  sx_src sx  200
Rrx  rx_src rx  200

Xlate  se re de deb vload 0  sr_latch
Xlato  so ro do dob vload 0  sr_latch
Xlatx  sx rx er erb vload 0  sr_latch

* ---------------------------------------------------------------------------
* Clock buffer and deserializer
* ---------------------------------------------------------------------------

.include spice/rx_deser.sp

Xbuf  ckp ckn ck0 ck180 vbuf 0  clk_buf
Xdes  de do er ck0 ck180 rst d0 d1 d2 d3 d4 d5 d6 d7 err ck1g75 ck875 vdd 0  rx_deser

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------

* slicer clock loads
* The slicers see a small positive input and fire every cycle. Their
* outputs carry only the wire, because the latches above are driven by the
* bench pattern.
Vcm   vcm  0  0.5
Vinp  inp  0  0.51
Vinn  inn  0  0.49

Xse  inp inn vcm vcm ck0   sep sen 0 0 0 0 0 0 0 vload 0  sa_slicer
Xsx  inp inn vcm vcm ck0   sxp sxn 0 0 0 0 0 0 0 vload 0  sa_slicer
Xso  inp inn vcm vcm ck180 sop son 0 0 0 0 0 0 0 vload 0  sa_slicer

Csep  sep  0  {1f*wire_scale}
Csen  sen  0  {1f*wire_scale}
Csxp  sxp  0  {1f*wire_scale}
Csxn  sxn  0  {1f*wire_scale}
Csop  sop  0  {1f*wire_scale}
Cson  son  0  {1f*wire_scale}

* word capture flops of the logic
Xcap0  d0  ck1g75 cap0 vload 0  dff
Xcap1  d1  ck1g75 cap1 vload 0  dff
Xcap2  d2  ck1g75 cap2 vload 0  dff
Xcap3  d3  ck1g75 cap3 vload 0  dff
Xcap4  d4  ck1g75 cap4 vload 0  dff
Xcap5  d5  ck1g75 cap5 vload 0  dff
Xcap6  d6  ck1g75 cap6 vload 0  dff
Xcap7  d7  ck1g75 cap7 vload 0  dff
Xcape  err ck1g75 cape vload 0  dff
Xcapw  0   ck875  capw vload 0  dff

Cde     de     0  {1f*wire_scale}
Cdo     do     0  {1f*wire_scale}
Cer     er     0  {1f*wire_scale}
Cdeb    deb    0  {1f*wire_scale}
Cdob    dob    0  {1f*wire_scale}
Cerb    erb    0  {1f*wire_scale}
Crst    rst    0  {1f*wire_scale}
Cck0    ck0    0  {3f*wire_scale}
Cck180  ck180  0  {3f*wire_scale}
Cckp    ckp    0  {3f*wire_scale}
Cckn    ckn    0  {3f*wire_scale}

* The run starts from zero without an operating point, because the Newton
* solve of the stored states fails at -40 C with this model card. The 2 ps
* step needs trtol=1, without which the lane run stops at ff_cold.
.options klu trtol=1
.tran 1p 4.6n 0 2p uic

* ---------------------------------------------------------------------------
* Word check
* ---------------------------------------------------------------------------
* Word n is the one sampled at the (n+1)th CK1G75 rise after reset; words 2
* to 5 are compared. D0 of a word is the even bit that the slicer took
* eight CK0 periods before the CK0 rise that made the sampling edge, Di is
* the bit i UI after it, and ERR the error sample of the D0 edge. That CK0
* rise is taken as the last one at least 35 ps (lag) before the CK1G75 rise,
* because the two dividers between them take 60 to 160 ps over the corners.
* Expected bits are read from DE, DO and ER 100 ps after their sampling edge.

.control
run
let vh       = v(vdd)[0]/2
let period   = 142.8e-12
let latency  = 8
let first    = 2
let last     = 5
let lag      = 35e-12

meas tran trst when v(rst)=$&vh fall=1 > /dev/null
meas tran ck0_ref when v(ck0)=$&vh rise=1 td=$&trst > /dev/null
let edge_count = first + 1
meas tran wstart  when v(ck1g75)=$&vh rise=$&edge_count td=$&trst > /dev/null
let edge_count = last + 1
meas tran wend    when v(ck1g75)=$&vh rise=$&edge_count td=$&trst > /dev/null

* bits
let word_errors = 0
let edges = vector(last - first + 1)
let n = first
while n <= last
  let edge_count = n + 1
  meas tran tword when v(ck1g75)=$&vh rise=$&edge_count td=$&trst > /dev/null
  let edges[n - first] = tword
  let base = ck0_ref + floor((tword - ck0_ref - lag)/period)*period - latency*period
  let slot = 0
  foreach bit 0 1 2 3 4 5 6 7
    if $bit % 2 = 0
      let tread = base + slot*period + 100e-12
      meas tran want find v(de) at=$&tread > /dev/null
    else
      let tread = base + slot*period + 171.4e-12
      meas tran want find v(do) at=$&tread > /dev/null
      let slot = slot + 1
    end
    meas tran got find v(d$bit) at=$&tword > /dev/null
    if (want gt vh) ne (got gt vh)
      let word_errors = word_errors + 1
    end
  end
  let tread = base + 100e-12
  meas tran want find v(er) at=$&tread > /dev/null
  meas tran got find v(err) at=$&tword > /dev/null
  if (want gt vh) ne (got gt vh)
    let word_errors = word_errors + 1
  end
  let n = n + 1
end

* margins around the sampling edges
let setup_ps = 1e6
let hold_ps  = 1e6
foreach sig d0 d1 d2 d3 d4 d5 d6 d7 err
  let s = v($sig) gt vh
  let count = length(s)
  let steps = mean(abs(s[1,count-1] - s[0,count-2]))*(count - 1)
  let k = 1
  while k <= steps
    meas tran tcross when v($sig)=$&vh cross=$&k > /dev/null
    let m = 0
    while m < length(edges)
      let gap = (edges[m] - tcross)*1e12
      if gap > 0 and gap < 571.2
        if gap < setup_ps
          let setup_ps = gap
        end
      end
      if gap <= 0 and gap > -571.2
        if -gap < hold_ps
          let hold_ps = -gap
        end
      end
      let m = m + 1
    end
    let k = k + 1
  end
end

* alignment to the reset and latency
let word_ck0 = floor((wstart - ck0_ref - lag)/period) - 4*first
let latency_ui = (wstart - ck0_ref - (word_ck0 + 4*first - latency)*period)/(period/2)

* supply and data timing
meas tran ides avg i(Vdd) from=$&wstart to=$&wend > /dev/null
let idd_ma = -ides*1e3
meas tran tde when v(de)=$&vh cross=10 > /dev/null
let data_delay_ps = (tde - ck0_ref - floor((tde - ck0_ref)/period)*period)*1e12

print word_errors
print setup_ps
print hold_ps
print idd_ma
print data_delay_ps
print word_ck0
print latency_ui
.endc

.end
