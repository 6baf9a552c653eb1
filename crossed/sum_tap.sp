RX14 summer tap DAC headroom over the tap code
* ---------------------------------------------------------------------------
* sum_tap.sp  summer tail and tap DAC at codes 0 to 63
* ---------------------------------------------------------------------------

.param vcm      = {vdd-0.2*res_scale}
.param tap_code = 0

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------

VDD    vdd   0     {vdd}
IREF   vdd   iref  50u
Xbias  iref  vbn   vdd 0  bias_gen

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
* The main pair sits balanced at the common mode that the tap loop bench
* gives the gain stage output, and a held decision steers the whole tap
* current into OUTP.

VCM    inp   0     {vcm}
VDP    dp    0     {vdd}
VDN    dn    0     0

VT0    t0    0     {vdd*(floor(tap_code/1)-2*floor(tap_code/2))}
VT1    t1    0     {vdd*(floor(tap_code/2)-2*floor(tap_code/4))}
VT2    t2    0     {vdd*(floor(tap_code/4)-2*floor(tap_code/8))}
VT3    t3    0     {vdd*(floor(tap_code/8)-2*floor(tap_code/16))}
VT4    t4    0     {vdd*(floor(tap_code/16)-2*floor(tap_code/32))}
VT5    t5    0     {vdd*(floor(tap_code/32)-2*floor(tap_code/64))}

* ---------------------------------------------------------------------------
* Summer
* ---------------------------------------------------------------------------

Xsum   inp inp dp dn outp outn t0 t1 t2 t3 t4 t5 vbn vdd 0  dfe_sum
Cw1    outp  0     {1f*wire_scale}
Cw2    outn  0     {1f*wire_scale}
Cw3    vbn   0     {1f*wire_scale}

* ---------------------------------------------------------------------------
* Code sweep
* ---------------------------------------------------------------------------
* The tap weight is the output difference against code 0, where no tap
* current flows. The ratio compares the code-63 weight with the code-40
* weight scaled by 63/40, so 1.00 means the DAC's largest cell still
* delivers its share.

.control
set codes = ( 0 1 40 62 63 )
set weights = ( )
foreach code $codes
  alterparam tap_code = $code
  reset
  op
  let weight = 1000*(v(outn)-v(outp))
  set weights = ( $weights "$&weight" )
  if $code = 63
    let tail_v      = v(xsum.tail)
    let tap_node_v  = v(xsum.tap)
    let cell5_vds_v = v(xsum.cell5)
    let out_cm_v    = (v(outp)+v(outn))/2
    let out_low_v   = v(outp)
  end
end

let weight1_mv  = $weights[2] - $weights[1]
let weight40_mv = $weights[3] - $weights[1]
let weight62_mv = $weights[4] - $weights[1]
let weight63_mv = $weights[5] - $weights[1]
let ratio_63_40 = (weight63_mv/63)/(weight40_mv/40)

echo "tail_v = $&tail_v"
echo "tap_node_v = $&tap_node_v"
echo "cell5_vds_v = $&cell5_vds_v"
echo "out_cm_v = $&out_cm_v"
echo "out_low_v = $&out_low_v"
echo "weight1_mv = $&weight1_mv"
echo "weight40_mv = $&weight40_mv"
echo "weight62_mv = $&weight62_mv"
echo "weight63_mv = $&weight63_mv"
echo "ratio_63_40 = $&ratio_63_40"
.endc

.end
