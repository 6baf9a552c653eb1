ctle boost code sweep, AC from the line to the next stage
* ---------------------------------------------------------------------------
* ctle.sp  CTLE peaking and gain for every boost code
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* One signal path
* ---------------------------------------------------------------------------
* The source, the 50 ohm per side and the pads are board material and do not
* follow the corner scales. The CTLE drives the real gain stage with its
* offset loop, whose outputs carry both summers as in the lane.

.subckt ctle_path OUTP OUTN B0 B1 B2 VBN VDD VDDC VSS
Vsrc   sp   sn   dc 0 ac 1
Rsp    sp   rxp  50
Rsn    sn   rxn  50
Cpadp  rxp  VSS  150f
Cpadn  rxn  VSS  150f
Xterm  rxp rxn vcm VDD VSS rx_term

Xctle  rxp rxn OUTP OUTN B0 B1 B2 VBN VDDC VSS ctle
Cwirep OUTP VSS  {1f*wire_scale}
Cwiren OUTN VSS  {1f*wire_scale}

Xgain  OUTP OUTN gp gn injp injn VSS VBN VDD VSS gain_afb
Xdcoc  gp gn injp injn VDD VBN VDD VSS                 dcoc
Cwire3 gp   VSS  {1f*wire_scale}
Cwire4 gn   VSS  {1f*wire_scale}
Cwire5 injp VSS  {1f*wire_scale}
Cwire6 injn VSS  {1f*wire_scale}

* both summers, tap at code 0
Xsume  gp gn VSS VDD se1 se2 VSS VSS VSS VSS VSS VSS VBN VDD VSS dfe_sum
Xsumo  gp gn VSS VDD so1 so2 VSS VSS VSS VSS VSS VSS VBN VDD VSS dfe_sum
.ends ctle_path

* ---------------------------------------------------------------------------
* Supply, bias and codes
* ---------------------------------------------------------------------------

Vdd    vdd  0    {vdd}
Iref   vdd  iref 50u
Xbias  iref vbn  vdd 0 bias_gen

Vhi    hi   0    {vdd}
Vlo    lo   0    0

* ---------------------------------------------------------------------------
* One path per code
* ---------------------------------------------------------------------------
* Each CTLE has its own supply ammeter, so idd_ma is the CTLE alone.

Vidd0  vdd  vddc0 0
Vidd1  vdd  vddc1 0
Vidd2  vdd  vddc2 0
Vidd3  vdd  vddc3 0
Vidd4  vdd  vddc4 0
Vidd5  vdd  vddc5 0
Vidd6  vdd  vddc6 0
Vidd7  vdd  vddc7 0

*      outputs     B0 B1 B2
Xpath0 op0 on0     lo lo lo  vbn vdd vddc0 0 ctle_path
Xpath1 op1 on1     hi lo lo  vbn vdd vddc1 0 ctle_path
Xpath2 op2 on2     lo hi lo  vbn vdd vddc2 0 ctle_path
Xpath3 op3 on3     hi hi lo  vbn vdd vddc3 0 ctle_path
Xpath4 op4 on4     lo lo hi  vbn vdd vddc4 0 ctle_path
Xpath5 op5 on5     hi lo hi  vbn vdd vddc5 0 ctle_path
Xpath6 op6 on6     lo hi hi  vbn vdd vddc6 0 ctle_path
Xpath7 op7 on7     hi hi hi  vbn vdd vddc7 0 ctle_path

* ---------------------------------------------------------------------------
* Analyses and figures
* ---------------------------------------------------------------------------
* Gain is taken from the CTLE pins (after termination and pads) to its
* outputs, so the figures belong to the CTLE alone.

.control
op
let idd_ma     = 1000*i(vidd7)
let out_cm_v   = (v(op7)+v(on7))/2
let tail_vds_v = v(xpath7.xctle.sp)
print idd_ma
print out_cm_v
print tail_vds_v

ac dec 50 1e6 100e9

* code 0 to code 7
let h0 = vdb(op0,on0) - vdb(xpath0.rxp,xpath0.rxn)
let h1 = vdb(op1,on1) - vdb(xpath1.rxp,xpath1.rxn)
let h2 = vdb(op2,on2) - vdb(xpath2.rxp,xpath2.rxn)
let h3 = vdb(op3,on3) - vdb(xpath3.rxp,xpath3.rxn)
let h4 = vdb(op4,on4) - vdb(xpath4.rxp,xpath4.rxn)
let h5 = vdb(op5,on5) - vdb(xpath5.rxp,xpath5.rxn)
let h6 = vdb(op6,on6) - vdb(xpath6.rxp,xpath6.rxn)
let h7 = vdb(op7,on7) - vdb(xpath7.rxp,xpath7.rxn)

meas ac lf0 find h0 at=1e6
meas ac lf1 find h1 at=1e6
meas ac lf2 find h2 at=1e6
meas ac lf3 find h3 at=1e6
meas ac lf4 find h4 at=1e6
meas ac lf5 find h5 at=1e6
meas ac lf6 find h6 at=1e6
meas ac lf7 find h7 at=1e6

meas ac hf0 find h0 at=7e9
meas ac hf1 find h1 at=7e9
meas ac hf2 find h2 at=7e9
meas ac hf3 find h3 at=7e9
meas ac hf4 find h4 at=7e9
meas ac hf5 find h5 at=7e9
meas ac hf6 find h6 at=7e9
meas ac hf7 find h7 at=7e9

let slope7 = deriv(h7)
meas ac peak_hz when slope7=0 fall=1

let peak_code0_db = hf0 - lf0
let peak_code1_db = hf1 - lf1
let peak_code2_db = hf2 - lf2
let peak_code3_db = hf3 - lf3
let peak_code4_db = hf4 - lf4
let peak_code5_db = hf5 - lf5
let peak_code6_db = hf6 - lf6
let peak_code7_db = hf7 - lf7
let peaking_db    = peak_code7_db
let dc_gain_db    = lf7
let dc_gain0_db   = lf0
let peak_freq_ghz = peak_hz/1e9

print peak_code0_db
print peak_code1_db
print peak_code2_db
print peak_code3_db
print peak_code4_db
print peak_code5_db
print peak_code6_db
print peak_code7_db
print peaking_db
print dc_gain_db
print dc_gain0_db
print peak_freq_ghz
.endc

.end
