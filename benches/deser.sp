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

* RST falls about 65 ps after the 15th CKP rise, clear of the CK0 edges.
Vrst  rst_src 0  PWL(0 {vdd} 2102p {vdd} 2117p 0)
Rrst  rst_src rst  200

* ---------------------------------------------------------------------------
* Decisions
* ---------------------------------------------------------------------------
* PRBS7 (x^7 + x^6 + 1) from seed 0x7F, even bits on DE and odd bits on DO,
* and a second PRBS7 from seed 0x35 on ER. Each edge is 60 ps after the CKP
* crossing (DO 71.4 ps later), which puts it 25 to 45 ps after CK0 at every
* corner.

* even bits 00010010011011010110111101100011010010111011100110010101011
Vde de_src 0 PWL(0 0 528.40p 0 543.40p {vdd} 671.20p {vdd} 686.20p 0
+ 956.80p 0 971.80p {vdd} 1099.60p {vdd} 1114.60p 0 1385.20p 0
+ 1400.20p {vdd} 1670.80p {vdd} 1685.80p 0 1813.60p 0 1828.60p {vdd}
+ 2099.20p {vdd} 2114.20p 0 2242.00p 0 2257.00p {vdd} 2384.80p {vdd}
+ 2399.80p 0 2527.60p 0 2542.60p {vdd} 2813.20p {vdd} 2828.20p 0
+ 2956.00p 0 2971.00p {vdd} 3527.20p {vdd} 3542.20p 0 3670.00p 0
+ 3685.00p {vdd} 3955.60p {vdd} 3970.60p 0 4384.00p 0 4399.00p {vdd}
+ 4669.60p {vdd} 4684.60p 0 4812.40p 0 4827.40p {vdd} 4955.20p {vdd}
+ 4970.20p 0 5240.80p 0 5255.80p {vdd} 5383.60p {vdd} 5398.60p 0
+ 5526.40p 0 5541.40p {vdd} 5954.80p {vdd} 5969.80p 0 6097.60p 0
+ 6112.60p {vdd} 6526.00p {vdd} 6541.00p 0 6811.60p 0 6826.60p {vdd}
+ 7097.20p {vdd} 7112.20p 0 7382.80p 0 7397.80p {vdd} 7525.60p {vdd}
+ 7540.60p 0 7668.40p 0 7683.40p {vdd} 7811.20p {vdd} 7826.20p 0
+ 7954.00p 0 7969.00p {vdd} 8096.80p {vdd} 8111.80p 0)
* odd bits 00000010000011000010100011110010001011001110101001111101000
Vdo do_src 0 PWL(0 0 1028.20p 0 1043.20p {vdd} 1171.00p {vdd}
+ 1186.00p 0 1885.00p 0 1900.00p {vdd} 2170.60p {vdd} 2185.60p 0
+ 2741.80p 0 2756.80p {vdd} 2884.60p {vdd} 2899.60p 0 3027.40p 0
+ 3042.40p {vdd} 3170.20p {vdd} 3185.20p 0 3598.60p 0 3613.60p {vdd}
+ 4169.80p {vdd} 4184.80p 0 4455.40p 0 4470.40p {vdd} 4598.20p {vdd}
+ 4613.20p 0 5026.60p 0 5041.60p {vdd} 5169.40p {vdd} 5184.40p 0
+ 5312.20p 0 5327.20p {vdd} 5597.80p {vdd} 5612.80p 0 5883.40p 0
+ 5898.40p {vdd} 6311.80p {vdd} 6326.80p 0 6454.60p 0 6469.60p {vdd}
+ 6597.40p {vdd} 6612.40p 0 6740.20p 0 6755.20p {vdd} 6883.00p {vdd}
+ 6898.00p 0 7168.60p 0 7183.60p {vdd} 7882.60p {vdd} 7897.60p 0
+ 8025.40p 0 8040.40p {vdd} 8168.20p {vdd} 8183.20p 0)
* error samples 10111101100011010010111011100110010101011111110000001000001
Ver er_src 0 PWL(0 {vdd} 242.80p {vdd} 257.80p 0 385.60p 0 400.60p {vdd}
+ 956.80p {vdd} 971.80p 0 1099.60p 0 1114.60p {vdd} 1385.20p {vdd}
+ 1400.20p 0 1813.60p 0 1828.60p {vdd} 2099.20p {vdd} 2114.20p 0
+ 2242.00p 0 2257.00p {vdd} 2384.80p {vdd} 2399.80p 0 2670.40p 0
+ 2685.40p {vdd} 2813.20p {vdd} 2828.20p 0 2956.00p 0 2971.00p {vdd}
+ 3384.40p {vdd} 3399.40p 0 3527.20p 0 3542.20p {vdd} 3955.60p {vdd}
+ 3970.60p 0 4241.20p 0 4256.20p {vdd} 4526.80p {vdd} 4541.80p 0
+ 4812.40p 0 4827.40p {vdd} 4955.20p {vdd} 4970.20p 0 5098.00p 0
+ 5113.00p {vdd} 5240.80p {vdd} 5255.80p 0 5383.60p 0 5398.60p {vdd}
+ 5526.40p {vdd} 5541.40p 0 5669.20p 0 5684.20p {vdd} 6668.80p {vdd}
+ 6683.80p 0 7525.60p 0 7540.60p {vdd} 7668.40p {vdd} 7683.40p 0)

Rde  de_src de  200
Rdo  do_src do  200
Rer  er_src er  200

* ---------------------------------------------------------------------------
* Clock buffer and deserializer
* ---------------------------------------------------------------------------

.include spice/rx_deser.sp

Xbuf  ckp ckn ck0 ck180 vbuf 0  clk_buf
Xdes  de do er ck0 ck180 rst d0 d1 d2 d3 d4 d5 d6 d7 err ck1g75 ck875 vdd 0  rx_deser

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------

* slicer clock input
* Stands in for the StrongARM clock pins until the slicer cell is in place.
* The 12-fin tail and two 6-fin precharge devices are clocked, and the input
* pair is held on so that the tail and the outputs move as in the slicer.
.subckt slicer_clock CK VDD VSS
N1  tail  CK   VSS   VSS  nmos_lvt l=20n nfin=12
N2  outp  VDD  tail  VSS  nmos_lvt l=20n nfin=6
N3  outn  VDD  tail  VSS  nmos_lvt l=20n nfin=6
N4  outp  CK   VDD   VDD  pmos_lvt l=20n nfin=6
N5  outn  CK   VDD   VDD  pmos_lvt l=20n nfin=6
.ends slicer_clock

Xse  ck0   vload 0  slicer_clock
Xsx  ck0   vload 0  slicer_clock
Xso  ck180 vload 0  slicer_clock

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
Crst    rst    0  {1f*wire_scale}
Cck0    ck0    0  {3f*wire_scale}
Cck180  ck180  0  {3f*wire_scale}
Cckp    ckp    0  {3f*wire_scale}
Cckn    ckn    0  {3f*wire_scale}

* The run starts from zero without an operating point, because the Newton
* solve of the stored states fails at -40 C with this model card.
.tran 1p 8.1n uic

* ---------------------------------------------------------------------------
* Word check
* ---------------------------------------------------------------------------
* Word n is the one sampled at the (n+1)th CK1G75 rise after reset; words 2
* to 9 are compared. D0 of a word is the even bit that the slicer took
* eight CK0 periods before the CK0 rise that made the sampling edge, Di is
* the bit i UI after it, and ERR the error sample of the D0 edge. Expected
* bits are read from DE, DO and ER 100 ps after their sampling edge.

.control
run
let vh       = v(vdd)[0]/2
let period   = 142.8e-12
let latency  = 8
let first    = 2
let last     = 9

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
  let base = ck0_ref + floor((tword - ck0_ref)/period)*period - latency*period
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
let word_ck0 = floor((wstart - ck0_ref)/period) - 4*first
let latency_ui = (wstart - ck0_ref - (word_ck0 + 4*first - latency)*period)/(period/2)

* supply and data timing
meas tran ides avg i(Vdd) from=$&wstart to=$&wend > /dev/null
let idd_ma = -ides*1e3
meas tran tde when v(de)=$&vh cross=20 > /dev/null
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
