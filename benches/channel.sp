channel  trace loss and pulse response
* ---------------------------------------------------------------------------
* channel.sp  Trace loss and channel pulse response
* ---------------------------------------------------------------------------

.include benches/channel/trace.sp

* ---------------------------------------------------------------------------
* Trace alone, 50 ohm per side
* ---------------------------------------------------------------------------
* Differential EMF of 1 V, so Sdd21 is twice the output difference.

VTP  TSP  0    dc 0 ac  0.5
VTN  TSN  0    dc 0 ac -0.5
RTP  TSP  TIP  50
RTN  TSN  TIN  50
XT   TIP  TIN  TOP  TON  trace
RLTP TOP  0    50
RLTN TON  0    50

* ---------------------------------------------------------------------------
* Whole channel into the lane's termination
* ---------------------------------------------------------------------------
* Trapezoid of one UI at the 50 % points (38.1 ps top, 33.3 ps ramps, which
* are 20 ps from 20 % to 80 %), starting at t = 0. The far end is rx_term on
* the lane supply, so the pulse is the one that the lane receives.

VCP  CSP  0    dc 0 ac  0.5 pulse(0  0.5 0 33.33p 33.33p 38.1p 1u)
VCN  CSN  0    dc 0 ac -0.5 pulse(0 -0.5 0 33.33p 33.33p 38.1p 1u)
RCP  CSP  TXP  50
RCN  CSN  TXN  50
XC   TXP  TXN  RXP  RXN  channel
VDD  VDD  0    {vdd}
XRT  RXP  RXN  VCM  VDD  0  rx_term

.control
set wr_singlescale
set wr_vecnames

* loss and response, 10 MHz steps for a 100 ns FFT window
ac lin 5001 0 50G
let trace_sdd21 = 2*(v(top) - v(ton))
let sdd21 = 2*(v(rxp) - v(rxn))
let trace_loss = -db(trace_sdd21)
meas ac loss_db find trace_loss at=7G
wrdata channel_ac.txt sdd21

* pulse response at the lane's 1 ps step
* incident wave is half the EMF
tran 1p 8n 0 1p
let incident = (v(csp) - v(csn))/2
let output = v(rxp) - v(rxn)
wrdata channel_tran.txt incident output
.endc

.end
