===================
RX14 Design Notes
===================

Each design failure met while building the lane is kept here with its cause
and its fix. Figures come from the schematic at the corner named.

1 Channel
=========

1.1 Offset in the pulse check
-----------------------------

The AC coupling puts a zero of S21 at DC, but the 100 ns FFT window of the
pulse check is far shorter than the 10 us coupling time constant. The
reference pulse from the inverse FFT therefore carries an offset equal to the
pulse area over the window, about 0.2 % of the peak. The offset is left in
the figure and stated in the post script, and no correction is made by hand.

1.2 No series inductance in the ladder
--------------------------------------

With the flight time taken out into a lossless line, the loss fit drove the
series inductance of the ladder sections to zero. The lossless line carries
the whole L and C, so the ladder is a fitted loss network only.

2 CTLE
======

2.1 Code 0 peaked
-----------------

The first cut placed a capacitor across each switched resistor, shorted by
the same switch. The switch resistance in series with that capacitor left a
zero inside the band, so code 0 peaked by 1.4 dB. One fixed capacitor between
the sources with only the resistors switched removed it and made the code
steps nearly even in dB.

2.2 Headroom at ss_cold with 700 mVppd
--------------------------------------

With 200 ohm loads and 336 ohm of degeneration, full steering at ss_cold put
the input pair in triode at code 0 (52 mV short of saturation) and the far
tail in triode at code 7, losing 26 % of its current. The load drop reached
the pair's source, which followed the low input down. The fix is a 155 ohm
load, at most 168 ohm of degeneration and a 1400-fin pair, whose low current
density keeps Vgs small. A 1.2 pF source capacitor lowers the zero to keep the
peaking.

2.3 Tail current high at tt
---------------------------

With 182 tail fins the stage drew 2.11 mA at tt, because the tail drains sit
near 0.2 V where channel-length modulation adds current. 172 fins give
2.00 mA.

3 Gain stage and offset loop
============================

3.1 Bandwidth lost to the summer load
-------------------------------------

The first cut met 11.2 GHz on a stand-in load. The real summers, with 96-fin
input pairs, load the gain output with about 10 fF and cut the bandwidth to
10.4 GHz at ss_hot with doubled wire loads. The stage was scaled by two
(currents and fins doubled, resistors halved).

3.2 Split-tail preamplifier offset
----------------------------------

The offset loop's preamplifier first had 1-fin split tails, which mismatched
by about 40 % in current and gave up to 29 mV of loop offset over 20 seeds. A
shared tail with two source resistors brought the worst case to about 5 mV.

3.3 Enable switch below the injection tail
------------------------------------------

The EN switch under the injection tail lifted its source by about 30 mV and
cut the injection current by about 30 %. The switch now sits above the tail,
which stays an exact mirror.

3.4 Preamplifier in triode at ss_hot
------------------------------------

With 384 fins and a 0.19 V load drop the preamplifier pair ran at 20 to 70 mV
of Vds at ss_hot, and the loop gain collapsed. 256 fins at 11 uA a side with
a 0.15 V drop fixed it.

3.5 Loop corner spread
----------------------

Three resistor-loaded preamplifier stages spread the loop corner by six times
over the corners, because weak-inversion gm goes as 1/T and the gain follows
res_scale. One preamplifier and an injection pair matched to the input pair
cut the spread to 3.4 times (0.24 to 0.82 MHz).

3.6 Gain bench pulled the line to ground
----------------------------------------

The first gain bench drove the line DC-coupled into rx_term, which put the
CTLE input at 30 mV. The board's 100 nF coupling was added to the bench.

3.7 Gain-stage shelf from the injection pair
--------------------------------------------

With the offset loop enabled, the gain stage's response fell by 1.2 to
1.6 dB from 0.1 to 2 GHz, and its group delay from 47 to 19 ps. The lane saw
this as a post-cursor tail of about 20 % over two UI, and the model's
gain-stage form could not fit it (0.8 to 1.05 dB). The injection pair's
gates sat on the 13.4 kohm preamplifier loads with about 8 fF on the node,
so n0 coupled through the pair's 1.6 fF Cgd and was fed back as a current
above about 100 MHz. Holding the gate nodes with a large capacitor in a
test run removed the shelf. A 0.3 pF capacitor from each gate node to VSS
now divides the coupling to 0.5 % and places the preamplifier pole near
39 MHz, 48 times the highest loop corner. The response is flat within
0.2 dB from 0.1 to 4 GHz at every corner, and the loop corner and CAL
settling did not move. Removing the shelf showed the stage's own peaking,
2.2 dB at ff_cold, which the raised reference had hidden.

3.8 Dump pair loads the stage with the loop off
-----------------------------------------------

With DCOCEN low the dump pair shares one tail node and sits in triode, so it
acts as a resistor across n0 and the stage loses 1.6 dB at tt. DCOCEN is
high in every mode of operation, so the lane is not affected. A test run with
one tail for each side removed the loss. It is not applied.

3.9 CAL shift of the offset loop
--------------------------------

With one preamplifier the loop gain was 7 to 20, and the residual under CAL,
where the dump pair replaces the input pair, differed from the one in
operation by 0.9 to 1.1 mV sigma at the gain-stage output and 1.4 to 2.7 mV
sigma at the summer output (dcoc bench, 20 seeds). A second preamplifier
stage raises the loop gain to 50 to 101, and a 4.0 Mohm, 6 pF filter holds
the corner at 0.24 to 0.77 MHz. The shift is now 0.15 to 0.22 mV sigma at the
gain-stage output and 0.23 to 0.55 mV sigma at the summer output.

3.10 Loop corner spread with two stages
---------------------------------------

The corner follows the gain stage's G (1.8 at ss_hot to 3.9 at ff_cold) and
the filter RC, which alone spread it 2.7 times. A second stage with a gm
times load-resistor gain would have added 1.6 times and left the window.
Both stages are biased from a constant-gm cell, so each gain is a resistor
ratio. In the first cut the tails copied an undegenerated diode whose drain
sat 0.1 to 0.2 V lower, and the copy ran 9 to 20 % high over the corners. The
diode and the tails are now degenerated in the same ratio.

3.11 Supply term in the bias
----------------------------

At ff_cold the bias current still ran 12 to 14 % above its ideal, because
of the pmos mirror's drain voltages and N17's DIBL at 0.735 V. A 700 kohm
resistor from VDD into N17's source takes 17 mV off the gate difference at
tt, so the bias falls with the supply and rises with temperature, against G.
The nominal corner spread fell from 3.3 to 2.6 times.

3.12 Bias mismatch and diode saturation
---------------------------------------

With 32-fin bias devices the loop gain spread by 19 % over the seeds at
ff_cold and the corner reached 1.18 MHz, because the pmos mirror's error
passes into both tails and the degenerated loop doubles it. With 256-fin
devices at 11 nA a fin the pmos diode sat at 2 kT/q at ss_hot. A 5.2 uA bias,
a 256-fin diode and a 128-fin pmos pair with 0.16 V of degeneration keep both
diodes above 3.3 kT/q, and the gain spreads by 8 to 12 % over the seeds.

3.13 Bias start-up
------------------

A 40 Mohm start-up resistor left one operating point at ss_cold unsolved.
10 Mohm, a 40 nA leak, solves every seed at every corner.

4 Measurement code
==================

4.1 Half-rate alignment
-----------------------

Every other bit of PRBS7 is PRBS7 again, shifted. A stride-1 search over one
half-rate slice therefore finds a perfect match at a wrong offset. The slice
alignment searches with stride 2, and its test checks the offset, not the
error count.

4.2 Synthetic eye with one-sided jitter
---------------------------------------

The first synthetic eye of the eye test moved edges early and late by
transition count. Transitions alternate in direction, so every falling edge
was early, which is duty-cycle distortion (0.79 UI against 0.58 UI). Moving
edges by boundary index gives true two-sided jitter and the exact answer.

5 Decision Feedback Equalizer
=============================

5.1 Tap DAC headroom at code 63
-------------------------------

With a 16-fin tap pair and switches as wide as their tails, the drain of the
bit-5 cell fell to 0.09 V in the slow corners and the tap compressed to
103 mV. A 24-fin tap pair and switches of twice the tail fins hold the drain
at 0.14 V or more, and the tap reaches 117 mV at ss_cold.

5.2 Summer tail at the edge of saturation at ss_hot
---------------------------------------------------

With a 96-fin main pair and a 0.435 V input common mode, the summer tail sat
at 0.133 V at ss_hot and lost 11 % of its current. A 128-fin pair brings the
tail to 0.149 V, at the cost of input capacitance on the gain stage.

5.3 No operating point for the loop bench at the cold corners
-------------------------------------------------------------

Both bench clock sources started at 0 V, which left the clock buffer with no
valid differential state, and the default solver then failed on the held
latches. CKN now starts high, as a complementary clock does, and the deck
uses the KLU solver.

5.4 Tap-loop bench without an operating point at the headroom-worst crossing
----------------------------------------------------------------------------

At ss, -40 C, 0.665 V with res_scale 1.15 the dfe_loop bench found no
operating point. With CK0 low the three decision latches have no defined
state, and the Newton solve failed with the bench's input common mode at
0.435 V. The bench now sets the latch outputs to a known state with a
nodeset, and the loop settles in 22.8 ps at tap 40 and 23.3 ps at tap 63.

5.5 Summer tail at the headroom-worst crossing
----------------------------------------------

At the same crossing the summer tail sits at 0.115 V and loses 6.6 % of its
current, and the tap DAC keeps 0.148 V of drain voltage and gives 4.1 % less
than linear at code 63. The main tail, not the DAC, is the first at the edge.
No row is missed, and the tap loop keeps 48 ps of margin.

5.6 Summer offset moved with the tap code
-----------------------------------------

The complement pair that carried the unused tap current into both loads
split it by its own mismatch and joined OUTP to OUTN when starved at high
codes. With 20 seeds on the summer alone, its zero-input offset moved
between tap 0 and tap 63 by 2.7 to 4.4 mV sigma (9.3 mV largest at
ff_cold). The unused current is now drawn from the midpoint of two 1.1 kohm
resistors between OUTP and OUTN, and the same seeds give 0.16 to 0.40 mV
sigma (0.93 mV largest at ss_hot). The resistors cost 16 to 24 % of the
summer's gain and 10 to 25 % of its one level.

5.7 Tap-loop bench without an operating point at 1 kohm
--------------------------------------------------------

With 1 kohm midpoint resistors the dfe_loop bench found no operating point
at ss_cold, because gmin and source stepping failed on slicer nodes. The
deck converged at 0.9 to 0.98 and 1.02 to 1.1 kohm, and at 1 kohm with a
nodeset on both summers' midpoint nodes. 1.1 kohm was taken, which the dump
cells' headroom allowed.

5.8 Output common mode still follows the tap code
-------------------------------------------------

Over tap codes 0, 24, 48 and 63 the summer output common mode moves by
4.3 mV at tt, 10.6 mV at ss_hot, 5.5 mV at ss_cold and 3.7 mV at ff_cold,
much as with the complement pair. A DAC cell's current follows its drain
voltage by about 0.5 % for 10 mV, and its drain sits on the midpoint or on
the tap pair's source depending on the code. At ss_hot the bit-5 cell is
near triode at code 63 and the DAC gives about 12 % less current than at
code 24. Cascoded DAC cells with a wider tap pair would hold the common mode
within 2 mV. They were not built. A 10 mV move of the common mode changes
the capacitive trim's weight by about 2 % (scaled from the 11 to 15 % for
66 to 90 mV of design review finding Q2), under 1 mV at the largest trim
code the offset bench found. The offset bench takes its trip points at the
common mode under CAL and does not carry this move into them (datasheet
section 9.3).

6 Slicer and SR Latch
=====================

6.1 Trim gates pulled by the integrating nodes
----------------------------------------------

The first trim used pmos capacitors behind 1-fin gate inverters. The
integrating nodes coupled into the weakly held sign-bit gate and gave 31 mV of
offset at code 0. Each gate inverter is now scaled with the device it drives,
and a matched dummy makes code 0 symmetric.

6.2 Slow SR latch
-----------------

The first NOR latch with stacked pmos took 30 ps at tt. Inverted-input drivers
with a weak keeper and nmos-heavy input inverters bring it to 8.3 ps at
ss_hot with doubled wire loads.

6.3 Operating point with the trim devices
-----------------------------------------

Source-drain-tied trim capacitors made the DC operating point fail now and
then at ss_cold and ff_cold. The slicer bench sets the integrating nodes and
the latch outputs with nodesets.

6.4 Threshold DAC below the one level
-------------------------------------

The first threshold DAC reached 142 mV at 0.665 V, below every data one at
the summer outputs, so ERR was 1 on every one at any code. The DAC is now a
copy of the summer's output stage at small current, two 7.46 kohm loads and
binary units of about 0.4 uA mirrored from VBN, so its common mode follows
the summer's and its span tracks the summer's bias. A first sketch with no
fixed units on THP sat 35 to 63 mV below the summer common mode and lost its
operating point at ff_cold at code 63. Eight fixed units on THP and 71 on
THN fixed both. Lowering the loads alone raised the threshold common mode
and the slicer's trip gain with it, so the span is set by the fixed units.

6.5 Offset-binary trim read offset at code 0
--------------------------------------------

The trim now loads both integrating nodes with 64 fins at every code. With
minimum-size drivers it read -33 mV (nmos capacitors) or -14 mV (pmos) at
code 0, because one inverter drove 32 fins while five drove 31 on the other
node and the two control nodes bounced unequally. Each driver now scales
with its capacitors. Equal loading doubles the fins moved for each code, so
pmos capacitors give the 2 mV step but only about +/-42 mV of range at
ss_cold. The range is judged by the offset bench.

6.6 Trip-point probes without an operating point
------------------------------------------------

About one single-edge probe in 300 failed to find an operating point at
ss_cold, at MOS-capacitor internal nodes and the weak DAC nodes. KLU alone
left one failure, and rshunt of 1 Tohm cleared them.

6.7 Seven-bit trim range
------------------------

The 7-bit trim first kept the 1-fin pmos units, 128 fins on each integrating
node. The trim already outweighed the rest of the node, so the extra fins
nearly halved the step, to 0.71 to 0.87 mV at ss_cold, and the range there
was -51.5 to +50.7 mV. A pmos capacitor inverts only once its node has
fallen a threshold below VDD, near the end of the integration, and larger
pmos units would have gained about 10 %. The capacitors are now nmos, which
stay inverted through the whole integration while their drive is low, so one
fin moves the trip point about twice as far. Alone they gave end steps of
2.97 mV at ff_cold. A fixed 40-fin nmos capacitor on each node sets the
step. Fixed pmos fins were tried and dropped, because they cut the ss_hot
range faster than the ff_cold step. With 40 fins the smallest range is
+82.5 mV at ss_hot (+79.2 mV with doubled wire loads), and the largest step
is 1.81 mV at ff_cold. The steps grow by 10 to 15 % from code 0 to the ends,
and no carry stands out in the full sweeps at tt and ss_hot. The clock to
output rose from 18.7 to 21.0 ps at tt and from 25.2 to 26.6 ps at ss_hot,
and the tap loop at ss_hot with doubled wire loads from 35.3 to 37.7 ps.

6.8 Trim probes without an operating point, again
-------------------------------------------------

With 128 trim fins a side, about one probe in 100 lost its operating point at
ss_cold, with pmos and with nmos units. Gmin stepping, source stepping and
the transient operating point all failed, and the search read such a probe
as a low decision. The slicer and threshold benches now stop at a probe
whose transient ends early, their nodesets follow vdd instead of 0.7 V, and
their shunts are 10 Gohm, as in the lane and offset benches. No trip point
moved at tt, and the threshold bench, which had lost its operating point at
ss_cold, gives a span of 2.03 there.

6.9 Trim figures out of the deck
--------------------------------

The slicer bench computed the range, steps and monotonicity in the deck's
control script, where no test could reach them. The deck now prints its trip
table, and a post script with its own tests judges it, refusing a table that
is garbled, repeats a code or holds neither the reduced nor the full code
set.

6.10 Trim reach at the headroom-worst crossing
----------------------------------------------

With 40 fixed fins a node the trim met its range and step at the four
corners, but make crossed gave 74.1 mV of reach at x1 (ss, -40 C, 0.665 V,
passives 1.15) against the 75 mV of row ``trim_range``, with the largest
step 1.92 mV at x3 (ff, 105 C, 0.665 V, passives 0.85). The weight of a
step spreads 1.64 times between those two crossings, against the 1.68 that
75 mV over 63 steps and a 2 mV step allow. With 38 fixed fins the reach at
x1 is 75.1 mV and the largest step at x3 1.98 mV, and both rows are met at
every corner and crossing, with little margin at the two crossings. A trim
whose weight followed the slicer's operating point less would give more.

6.11 Threshold DAC in weak inversion
------------------------------------

The first threshold DAC ran 1-fin unit sinks at about 0.4 uA, in weak
inversion, where one fin's 20 mV threshold sigma is about a 60 % current
sigma, so its full scale and its major carry followed each mismatch seed,
and its 5.7 to 8.4 mV steps were coarser than the band of ones. The 8-bit
thr_dac is a pair of 9-bit R-2R ladders driven rail to rail by 64-fin
inverters, so only the kit's resistors set the weights. The inverters add
about 0.1 kohm to each 80 kohm leg, which the leg resistors of 79.9 kohm
take out. Over 20 seeds the DAC steps stay between 1.04 and 1.23 mV at every
corner, and code 0 stays within 0.15 mV of zero.

6.12 Current-steering prototype
-------------------------------

A current-steering DAC with thermometer MSBs and source-degenerated unit
sinks was tried first. Its 64-unit sources needed about 0.27 % matching to
keep the carries under 2 mV, 1700 to 7000 fins a source at 0.14 V of
degeneration, and the operating point with those sinks did not converge at
ss_cold and ff_cold. It was dropped for the resistor ladders.

6.13 Common mode of a rail-to-rail ladder
-----------------------------------------

Because the ladders swing between the rails, their outputs average VDD/2,
and only the network from VBN, a 16-fin sink and 0.95 kohm to VDD through
27.8 kohm to each output, carries the summer's IR drop, about 60 mV of it.
The DAC's common mode therefore matches the summer output at tt, lies 16 mV
above it at ss_hot, 17 mV below at ss_cold and 14 mV above at ff_cold. With
1.07 kohm the trim's reach at ss_cold fell to 74.5 mV, so 0.95 kohm
centres tt. The sink's 6 % current sigma spreads the common mode by about
10 mV over the seeds, and the trip gain with it by 0.6 % a mV.

6.14 Trim step followed the old DAC's common mode
-------------------------------------------------

The slicer bench sets the slicer's input common mode to THZ, which the old
DAC held 25 mV under the summer output at ff_cold and 28 mV over it at
ss_cold, and the trim's weight rises with the common mode. The trim's
margins at those corners (1.83 mV step at ff_cold, 88.4 mV reach at
ss_cold) were therefore read at common modes the lane does not have. With
the new DAC, 14 mV over the summer at ff_cold, the largest step reads
2.08 mV at ff_cold against the 2.0 mV of row ``trim_step``, and with THZ
held at the summer's common mode by an ideal source 2.05 mV (slicer bench
runs at the design of commit a78b323). The reach at ss_cold is 76.3 mV
against 75. The trim's weight moves by more than the step row and the reach
row together allow between the slicers' common modes at ff_cold and
ss_cold, so a trim less tied to the common mode is needed.

6.15 Trim step read at one common mode for both pairs
-----------------------------------------------------

The slicer bench set the inputs and the threshold pair to the same level,
THZ, while in the lane the inputs sit at the summer's output common mode
and the threshold pair at the DAC's. The trim's weight follows both, so the
bench read 2.078 mV as the largest step at ff_cold, where the DAC lies 14 mV
above the summer. The bench now reads the summer's common mode from a
summer at tap 0 and drives the inputs there, with THZ, THP and THN on the
DAC, and gives 2.171 mV at ff_cold and a reach of 75.9 mV at ss_cold (runs
build/lead/v_slicer_CORNER). Four attempts on the trim are recorded in the
trim-step attempts document. The two that put a resistor under the tail
switch narrowed the spread of the trim's weight between the corners, and
the one that met both rows starved the latch at ss_hot, where a reversal of
the input 37.7 ps after the CK0 crossing still turned the decision.

7 Lane
======

7.1 Both clock phases low at the operating point
------------------------------------------------

The first lane bench started CKP and CKN both at 0 V, with the same duty and
half a period apart. The transient then stopped with a time step too small at
the first CKN edge. The bench clock is now a true complementary pair whose
CKN starts high, and a duty error moves the crossing of the pair as it does
in a real differential clock.

7.2 No operating point at -40 C
-------------------------------

At ss_cold and ff_cold the lane's operating point failed in every stepping
method, on nodes that only gates and off devices hold, where the off currents
are femtoamperes. The lane deck sets rshunt to 10 Gohm, which draws at most
74 pA a node and lets every corner converge.

7.3 Repeated time points in the waveform file
---------------------------------------------

At ss_cold with doubled wire loads the solver cut its step to below 1e-17 s,
and the 9-digit wrdata output printed equal times, which the waveform reader
rightly refused. The lane deck now writes 15 digits.

7.4 Limiting signal path
------------------------

At every corner the CTLE saturates on the 700 mVppd low-frequency swing, so
the chain from the CTLE to the summer works as a limiting amplifier and the
summer output sits near its full swing of about 240 mV a side. The eye height
at the summer is therefore set by the summer's swing less the tap, and the
eye width carries the equalization quality. The model must carry this
compression, because a linear template would not show it.

7.5 Time step of the lane run
-----------------------------

With a 2 ps maximum step at the default trtol of 7, the truncation-error
control never shortened the step on the clock edges. At ff_cold the supply
current then alternated by about 10 % between time points, the Newton
iteration took 7.5 iterations a point instead of 3.8, and the run stopped
at 2.8 ns on a CK0 edge with a singular matrix and a time step too small at
IREF. Sparse solving, trtol 3 and Gear did not help, and 2.5 ps with
trtol 1 stopped at 7.09 ns. The lane runs at 2 ps with trtol 1, which
shortens the step to 0.3 to 1.8 ps on every edge and completes every corner
at 2.4 to 2.6 CPU seconds a simulated bit, against 3.7 to 4.0 at 1 ps. The
attempts are listed in the lane-cost attempts document.

7.6 Summer eye width taken from the lower eye
---------------------------------------------

The lane first reported the width of the summer whose eye was lower, so a
0.6 mV difference in height between the summers moved the reported width
by 0.03 UI at ff_cold. The lane now reports the smaller height and the
smaller width of the two summers.

7.7 Transient stopped on the distorted clock
--------------------------------------------

With the model's clock phase the trapezoidal transient at 2 ps stopped at
ss_hot on the 48 % / 1 ps clock at 4.8 ns, and the characterization's pulse
run stopped at ss_cold with doubled wire loads at 0.12 ns, both with a time
step too small. The pulse and clock runs of the characterization now use
trtol 1 as the lane does, and the lane repeats a stopped transient with Gear
and then at 1 ps, the former setting, and prints which one ran. The first
repeat printed the stopped run's log, which the sign-off rightly took as a
simulator error of the bench, so only a plain note is printed now.

8 Offset Loop Settling
======================

8.1 Trapezoidal ringing in the CAL-step bench
---------------------------------------------

At a 1 ns step the trapezoidal rule rang on the fast gain-stage poles and the
output alternated by 3 to 6 mV between time points after the CAL edge, more
than the 1 mV settling band. The bench uses Gear integration, and halving the
step changes no figure by more than 0.05 %.

8.2 CAL does not short the input
--------------------------------

The nmos switch across the gain-stage input is weak at a 0.5 V common mode,
so 19.4 mV of a 20 mV input offset stays across the input after CAL rises.
The offset still leaves the output, because CAL also moves the input pair's
tail current onto a dump pair. The stage is described accordingly.

9 Clocking and Deserializer
===========================

9.1 Divider skipped cycles at ss_hot
------------------------------------

With doubled wire loads at ss_hot, div2 skipped cycles. Q and QB drove every
flop clock pin from inside the toggle loop, so the new QB reached the master
only as it closed. A light inverter now closes the internal loop, and separate
8-fin drivers serve Q and QB.

9.2 No operating point for the deserializer benches at -40 C
------------------------------------------------------------

Newton iteration, gmin stepping and source stepping all failed on the stored
states of the flops at -40 C. The deserializer and clock buffer benches start
from zero with uic, because the divider reset sets every state within a few
clock periods. The lane deck converges with rshunt instead (7.2).

9.3 False word errors at ss_hot
-------------------------------

The word check first assumed that CK1G75 follows its CK0 edge by less than a
period, but two dividers take 151 ps at ss_hot with doubled wire loads, and
the check reported 40 false errors. It now takes the last CK0 rise at least
35 ps before the CK1G75 rise.

9.4 Clock skew of the first buffer
----------------------------------

The first clock buffer (chains of 2, 4, 10 and 24 fins, cross-coupled by 2
and 8) had 1.44 ps of skew at ss_hot with doubled wire loads. Chains of 4, 10,
24 and 60 fins cross-coupled by 4 and 20 hold it to 0.62 ps with the real
slicer load, at about 0.3 mA.

10 Model
========

10.1 Eye width clipped on flat eyes
-----------------------------------

The peak-distortion phase scan was first centred on the peak of the linear
pulse, which for a flat-topped pulse lies at the start of the plateau, and
the width read 0.54 UI instead of 0.98 UI. The scan is now centred on the
middle of the widest linear peak-distortion eye.

10.2 Eye grew with the tap under a limiting summer
--------------------------------------------------

The worst-case patterns come from the linear chain, which still shows a
post-cursor larger than the tap, while the limiting summer removes it. At tt
the first model gave 450, 559 and 662 mV at tap codes 0, 24 and 48 against
448, 349 and 249 mV on the transistor lane. The bit that the tap answers is
now run both ways through the nonlinear model and the worse case is kept,
which gives 450, 343 and 240 mV.

10.3 Negative fitted delay
--------------------------

The summer fit returned a delay of -0.5 ps, which the first parameter reader
refused. The blocks ahead of the summer are time-invariant, so their delays
are applied together as one data-path delay, and each path must be causal.
The fitter now bounds every delay at zero or more.

10.4 Sign-sign dead band of the tap
-----------------------------------

With discrete cursors on both sides of the main one, the tap can rest
anywhere in a band where sign(e) does not depend on the previous decision.
On a test pulse with -20, +50 and +10 mV neighbours the tap stopped at 21 to
22 codes instead of 25. The model's LMS runs with 1 mV rms input noise,
which narrows the band.

10.5 Trip-point search cost
---------------------------

The first trip-point search used 26 slicers with their latches, nine clock
buffers and two clock edges a step, at 46 CPU seconds a bisection step. The
search now reads the first clock edge of 15 slicers without latches and two
buffers, with the common modes taken from the levels run, and takes 65 to
76 CPU seconds in nine steps.

10.6 Static slope read low
--------------------------

A straight line through the five sweep points nearest zero read the summer
gain 0.4 dB low at ff_cold, where it already compresses within a few steps.
A cubic through seven points is used.

10.7 Model faster than the transistors on data
----------------------------------------------

With the small-signal fits within 0.5 ps of group delay and a single step
from zero within 0.4 ps, the model's summer output still led the
transistors' by 5.6 ps at ss_cold and 8.9 ps at ff_cold on PRBS7 in the
lane, and the clock phase that the model set sampled 6 to 8 ps early. A
limiting stage must slew out of its limit, later after a long run than
after a lone bit (22 and 3 ps at ff_cold), while the model's static curves
follow the linear filters and leave the limit at once. The model bench now
drives the chain with a swing between the limits (eight bits at -1, then 40
bits of PRBS7) and fits the data-path latency and the summer's output pole
to the transistor summer on the same pads. At ff_cold the fit gives 3.8 ps
and a 15.9 GHz pole, against 71 GHz small-signal, and the mean crossing
difference falls from 10.1 to 1.1 ps.

10.8 Swing run stopped at ff_cold
---------------------------------

The swing run with both summers and their slicers stopped at ff_cold at
2.2 ns with a time step too small at the supply of the code inputs. trtol 1
completes it, as it does the lane.

10.9 Error slicer trip points without the data slicer
-----------------------------------------------------

The trip points were first measured with the error slicer alone, while in
the lane the even data slicer shares the summer output and fires on the same
edge. Its kickback dips the summer output by up to 40 mV at ff_cold just
after the sampling instant. With the data slicer beside each error slicer
in the trip run, the model's threshold code moved by four to five codes.

10.10 Lane transient at ss, 105 C and low resistance
----------------------------------------------------

At ss, 105 C, 0.665 V with res_scale 0.85 the lane's operating point needed
gmin stepping, and the trapezoidal transient then stopped within its first
2 fs with a time step too small at a node of the channel's lossless line.
Gear integration passes the start. The crossed lane run uses Gear, and the
four locked corners keep the trapezoidal rule, which completes there.

10.11 Slicer kickback missing from the model
--------------------------------------------

Once the clock phase put the sampling instant at the eye centre, the
transistor eye at ff_cold fell from 410 to 385 mV while the model's stayed
at 468 mV, 21 % apart. The StrongARMs kick back onto the summer outputs
through the 414 ohm loads: the even summer, which carries the data and
error slicers, dips by 33 mV at the sampling instant at ff_cold and rises
by 32 mV at the reset edge, and the odd summer by 19 and 18 mV. The model
bench now measures the kickback over one clock period on two copies of the
DFE level with a constant input, one with the error slicer deciding with
the data slicer and one against it, and the library adds it to the summer
waveforms from UI/8 before each sampling instant, with the sign of the
slicer's input. The slicers of the model decide on the level without the
kickback, because the trip points are measured with it. A first table,
taken from the sampling instant on, started inside the dip and had the
wrong sign.

10.12 Trip read too early at the extreme codes
-----------------------------------------------

To shorten the trip-point run, the decision was read 55 ps after the CKP
crossing instead of 70 ps. At tt the trip at THR code 63 fell from 469 to
443 mV and the trip shift of trim code -32 from 50.6 to 44.1 mV, because a
slicer that integrates against a large threshold or trim imbalance
regenerates late. The read stays at 70 ps. The step of that run and of the
clock, kickback and pulse runs went from 1 to 2 ps, which moved the clock
delay by 0.02 ps, the trip at code 63 by 4.4 mV and the model eye by 0.2 mV
at tt, and THR is measured at seven codes instead of nine. Characterization
fell from 251 to 184 CPU seconds a corner at tt. In the first whole run the
clock and kickback runs stopped at ff_cold at 0.78 ns with a time step too
small at the bench clock node, so a characterization run that stops at 2 ps
is repeated at 1 ps and its log kept. The same 2 ps limit in the slicer and
threshold benches lost the operating point of a probe at ss_cold and
ff_cold, and those benches went back to 1 ps.

10.13 Model noise added after the limiting
------------------------------------------

The word-level entry added the input-referred noise at the slicers, times
the chain's small-signal gain at 7 GHz, after the limiting summer. At
ff_cold that is 54 mV rms on a one held within a few mV by the limiting,
and the logic bench's 10^5 checked bits passed with about a 30 % chance
(1.2e-5 on 10^6 bits). The margin analysis already compressed the noise
with the signal. The slicers' noise is now scaled by the small-signal gain
of the CTLE, gain-stage and summer curves at the present level, delayed
with the data, so a limited level carries little of it and a level near
zero carries all of it.

10.14 Swing run stopped with doubled wire loads
-----------------------------------------------

In the sign-off run of commit 0533c0d the lane run at ss_cold with doubled
wire loads stopped in its model stage: the characterization's swing run
stopped 9 fs into its transient at 2 ps and again at 1 ps, with a time step
too small at the code-input supply, and the lane's four doubled-wire rows
were printed as not measured. The same deck completed with Gear and with a
10 pA absolute tolerance. The characterization now repeats a run that still
stops with a 10 pA absolute tolerance, the lane bench's last setting, and
the lane run at that corner then completed with no error.

10.15 Operating points stepped through the codes
------------------------------------------------

The characterization first measured the tap levels and the DAC outputs with
one cell stepped through its codes by alter, an operating point at each,
which took a third of the time at tt. At ss_cold and ff_cold one code or
another failed to converge (gmin and source stepping both failed at -40 C),
and the model bench stopped. One cell a code solved in one operating point,
as before, converges at every corner, at 17 s for the 256 DAC copies.

10.16 Trip points through 414 ohm
---------------------------------

The error slicer's trip points were taken with both slicers driven through
414 ohm from an ideal source. Probed in the lane's DFE at the lane's codes,
the trip point at tt agreed within 0.1 mV, but it lay 5.5 and 6.6 mV above
the model's table at ss_hot and ss_cold and 7.8 mV below it at ff_cold
(lane runs of the design of commit a78b323). Near the one level the summer
limits, and its output impedance and capacitance, not 414 ohm, carry the
slicers' kickback. Codes 96, 128 and 152 are now probed through a summer at
tap 0, and the table is moved onto them, which left the model within 0.9 to
3.8 mV of the lane's probe.

10.17 Threshold DAC sweep in the thr bench
------------------------------------------

A DC sweep of a code source through B-source bit drivers stopped at the cold
corners with KLU and returned wrong levels at some codes without it, because
the bit buffers switch inside the continuation. A transient staircase
stopped on a collapsed time step at the buffer outputs, and one operating
point a code costs about 35 ms, 9 s a seed. The bench solves all 256 codes as
256 copies of the cell in one operating point a seed, with the seed's
threshold offsets as parameters changed by one alterparam pass. That costs
150 to 460 CPU seconds a corner, most of it in gmin stepping, which needs
about 39 iterations at tt and 250 at ff_cold. A deck title holding the word
"error" was refused by the characterization's log check, as the lane's trip
probe deck was.

10.18 Node sets for the threshold sweep
---------------------------------------

To cut the thr bench's gmin stepping, the bit buffers' outputs of the 256
copies were given as node sets from the code, and the direct iteration was
allowed again. The first seed at tt was still in dynamic gmin stepping
after four minutes, against about 8 s a seed without the node sets, and the
change was taken out.

10.19 Threshold sweep without gmin stepping
-------------------------------------------

The thr bench's operating points fell into gmin stepping for two reasons.
From a zero start the reference current lifts bias_gen's unbiased diode to
absurd voltages, and the 64-fin bit buffers overshoot on their light loads.
A small deck can also converge with the reference at 0 V. The node sets of
note 10.18 failed because ngspice clears each node-set row in a loop over
every node, a cost that grows with the square of a 256-copy deck. The sweep
now solves the codes in 32 decks of eight, with every buffer output set to
its logic level and IREF and VBN to the summer deck's solution, which takes
six iterations a seed, and the trip probes start from the clock-low state.
The bench refuses a sweep or a probe whose VBN lies more than 10 mV from the
summer deck's, a buffer away from its level, or a node set on a node that is
missing. At ff_cold the bench went from 715 to 128 CPU seconds on a loaded
machine, with every figure within 0.02 mV (runs build/thrcpu/base_CORNER and
final_CORNER).

10.20 Repeated operating points of the trip searches
----------------------------------------------------

Each step of the characterization's trip search and of the lane's trip
probe solved its operating point from zero, with about 130 iterations of
gmin stepping, 40 % of a step at tt. The operating point is now solved once
in a deck of its own, and every circuit node of the search deck is set to
it, so each step converges in about twelve iterations. The trip points came
out identical at tt, ss_cold and ff_cold. The tap and DAC decks named each
code's output in a let, which ngspice looks up over the whole plot, three
times the cost of the operating point itself, so they now print every node
once. The swing fit built a new model for each of its 43 trials, 0.9 s each,
and now reuses one.

11 Logic and Mismatch
=====================

11.1 Trim search ran the wrong way
----------------------------------

The trim search first cleared a trial bit when the slicer read more ones
than zeros. A higher trim code raises the slicer's trip point (code +31
trips about 45 mV above code 0 on the transistors), so the search must keep
the bit. On the model at tt with +15 mV on the even slicer every trim ran to
-32 and TRIM stopped with status 2. The bit is now kept on a majority of
ones and cleared on a tie or a majority of zeros.

11.2 Counter clear one word late
--------------------------------

The clear of ERRCNT and BITCNT was registered, so it reached the checker one
word after the write, and a read right after the write returned the old
counts (3 and 16 in the logic bench). The clear now acts on the edge that
ends the write.

11.3 TRIM time-out could never fire
-----------------------------------

With a 10-bit VOTE a slicer's search took at most 6 x (1023 + 5) + 1 words,
under the 8192-word time-out. VOTE is now 12 bits wide, so a vote of more
than 1359 words ends TRIM with status 1, and the time-out is a real guard.

11.4 Trim scattered by noise
----------------------------

Under CAL the model puts 10 to 55 mV rms of noise on the slicers against a
1.4 to 1.5 mV trim step. A 64-word vote scattered the trims by two codes at
tt and more at ff_cold. The default vote is now 1023 words, which takes
TRIM to about 22000 words and leaves the trims within one code of the
model's 50 % crossing at every corner.

11.5 Data leaked through CAL
----------------------------

The CAL leak bench first read 161 mVpp of data at the summer outputs at tt
with CAL asserted and PRBS7 at the pads, against a 1 mV limit. The 16-fin CAL
switch has about 0.2 V of gate drive against the CTLE's 155 ohm load and
barely shorts the input. The off 144-fin input pair then passes the CTLE
output into n0 through about 1.6 fF of gate-drain capacitance a side, and
it conducts at every signal peak, because its source floats once the tail
is off. A 72-fin neutralising device cancelled the capacitance alone and
left 4.1 mVpp. A never-biased replica of the input pair with its drains
crossed, with its own source resistors and an off tail, carries the same
capacitive and conduction currents into the opposite side of n0. The leak
fell to 0.003 to 0.053 mVpp over the corners. At ss_hot the gain-stage
bandwidth fell from 16.49 to 15.94 GHz and its peaking from 0.70 to
0.59 dB, the offset-loop corner moved from 0.238 to 0.236 MHz and the CTLE
peaking from 8.20 to 8.17 dB.

11.6 Slicers settled at their metastable point
----------------------------------------------

With no mismatch, the offset bench's operating points left the evaluating
slicers and SR latches balanced at mid-rail, and first-edge decisions were
not monotonic in the input. The latch, slicer and flop nodes are now held
by ``.ic`` at a state, so no edge starts metastable.

11.7 Gmin stepping on every operating point
-------------------------------------------

Each operating point of the offset bench took about 130 iterations through
gmin stepping, because the trim inverters' nets were missing from the node
set or set to the wrong level. Node sets for each condition now carry the
trim nets at their code levels.

11.8 Offset-bench time steps
----------------------------

The default vntol and abstol took about ten Newton iterations a time point
on the edge runs. Relaxed to 1e-5 V and 1e-10 A they take three, and
tightening them five-fold moved the trip points by under 1 uV. At 3 ps the
runs stopped at node iref at ss_cold and at most runs at ff_cold. A stopped
run is repeated at 2 ps, which then holds for the rest of the bench.

11.9 Garbled values in the offset log
-------------------------------------

ngspice's standard output and standard error interleaved within a line and
garbled the echoed values. They are logged to separate files.

11.10 Complement pair joins the summer outputs
----------------------------------------------

The summer's complement pair (16 fins a side, gates at VDD, shared source)
carries the unused tap current into both loads, so that the output common
mode does not move with the tap code. At high tap codes little current flows
in it and it conducts between OUTP and OUTN, which compresses the summer's
own offset after the trim at tap 0. The shift has a sigma of 2.9 to 4.5 mV
over the corners and reaches 7.4 mV at tt. Resizing the pair did not remove
it, and taking the drains to VDD moves the output common mode by 75 mV. The
row stays open (slicer-offset attempts document).

11.11 CAL changes the loop residual
-----------------------------------

Under CAL the input pair is turned off, and the offset loop settles to a
different residual than in operation. The shift, 1.7 to 3.1 mV sigma at the
slicer after a summer gain of 1.9 to 3.0, is outside what a trim under CAL
can see.

11.12 Kickback across the phases
--------------------------------

When one clock phase enters precharge it kicks the other phase's summer
output by about 1.3 mV, with the sign of its last decision, exactly at the
other slicer's sampling instant. The offset bench measures each trip point
with the other phase resting in both states and takes the mean.

11.13 Kickback deck on six trim bits
------------------------------------

After the trim ports widened to 7 bits, the kickback deck of the
characterization still wired 18 trim pins into rx_dfe, and the model bench
stopped at every corner with too few parameters for the subcircuit. The
deck now wires 21.

11.14 Error-slicer case beyond a narrow trim
--------------------------------------------

With the slicer trim as first widened to 7 bits (old unit sizes), the model's
trim tables reached only 43 to 60 mV a side. The logic-bench case with
+60 mV on the error slicer then ended at +63 at ss_hot, ss_cold and ff_cold
with the new error-limit STATUS bit set, while the bench expected it clear.
The bench now takes the expected bit and the threshold's shift from the
model's trim table. The case reached CHECK with status 0 at every corner,
because the threshold LMS takes up the error slicer's residual.

11.15 Reset-free datapath flops
-------------------------------

The capture data, the checker history, the trim's trial and vote sum and the
LMS accumulators lost their asynchronous reset (106 flops), since each is
written before it is read. ASAP7's only flop with a reset has set and reset
pins, and each took a tie cell. The Icarus reset test and sequencer test
pass and the logic bench figures are unchanged. One flow run each way gave
4391 and 4278 cells, 4103 and 3992 routed nets, 15.3 and 10.2 CPU minutes
of detailed routing (6 and 4 passes) and 19.3 and 14.6 CPU minutes for the
whole flow, with timing met and no violation. Most of the saving comes from
the router converging two passes earlier, which one pair of runs cannot
separate from its scatter.

11.16 Trip points outside their probes
--------------------------------------

The first offset bench took each trip point from two edges at the final
trim code, the tap at 0 and at 1, and accepted one up to 4 mV outside them.
For one resting state of the other phase the tap moves the summer level one
way only, by 1.5 to 3.3 mV at code 1 under mismatch, while the search
leaves the trip point up to one trim step under the level. A resting-zero
trip point under its level cannot be crossed by the tap at all, which was 38
of 60 at tt with the redrawn slicer. The bench now draws a bench current
from one summer output into the other, which moves the level either way by
about 0.58 kohm at tt, adds probes until two edges bracket the trip point,
and fails on one that six rounds do not bracket. All 120 trip points are
bracketed at every corner.

11.17 Marginal edges
--------------------

An edge within a fraction of a millivolt of its trip point regenerates
slowly, and the other phase's kick bends its regeneration. At tt the
resting-zero edge of seed 2's odd slicer read one by 0.43 mV at 16 ps after
falling to -5 mV, while its line with a probe, taken at 14 ps, put the trip
point 0.37 mV above it. The line decides, and two edges that decide apart
with no line between them get a probe halfway, whose line is taken at a
later delay.

11.18 Offset bench without the clock cells
------------------------------------------

The offset bench takes its boost code from the characterization and model
choice that the lane and model benches make, and the characterization's
clock deck places the dividers and the reset synchronizer. With the bench's
cell list of the former bench the run stopped on an unknown subcircuit
rst_sync. The list now holds div2 and rst_sync.

11.19 Threshold held at one edge of its dither
----------------------------------------------

The sign-sign threshold loop dithers over two or three codes about its
equilibrium, and EQUALIZE ended with whichever code the last step left. In
the lane runs of the sign-off run of commit f483e20 the ones at the even
sampling instant fell in two clusters, those after a one and those after a
zero, 7 to 14 mV apart, and the median one sat at the top of the lower
cluster. A threshold one code below that cluster gives a share of 1 and one
code above it a share near 0.36, so the lane's fixed code decided the error
ratio by the phase of the dither. EQUALIZE now ends with the threshold at the
rounded mean of its codes over the last 1024 words of the joint phase, a
18-bit sum. A joint phase shorter than 1024 words keeps the last code. The
logic bench at every corner gave the same codes within one (build/lead
logic bench run of commit cc583f1).

11.20 Threshold step about four times finer
-------------------------------------------

With the 8-bit threshold THR_SHIFT stays 2. At 3 the threshold at tt stopped
stepping near the one level, where the error signs on PRBS7 nearly cancel
over a period, so it never counted its reversals and EQUALIZE timed out
(status 3) in three logic-bench cases. A threshold started at code 0 reached
its equilibrium at every corner within 10100 to 10215 words of EQUALIZE,
against the 65536-word time-out.

12 Doubled Wire Loads
=====================

12.1 Lane transient did not start at ff_cold
--------------------------------------------

With every wire load doubled, the 207-bit lane run at ff_cold stopped 5 fs
into its transient at every setting (trapezoidal and Gear at 2 ps,
trapezoidal at 1 ps), with a time step too small on the DCOCEN source
branch after the operating point had needed gmin stepping. The same deck
started at wire_scale 1.0, and at 2.0 with a 20 ps stop time, so the first
time step failed and not the loaded circuit. The lane run was cut to 199
bits, which only drops bits after the word with the last compared bit, and
a last setting with a 10 pA absolute tolerance was added. A short deck at
that tolerance started where the default stopped. The 199-bit run at ff_cold
then completed at its first setting.

12.2 Trim range with doubled loads
----------------------------------

The added capacitance on the slicer's internal nodes dilutes the trim
capacitors, so the trim span narrows by about 4.5 mV at each end (from
+51.5/-53.3 to +47.0/-48.5 mV at ff_cold). Three error-slicer seeds of the
offset bench at ff_cold then need more than the span, and their trims end
at +31, -32 and +31 with residuals of 36 to 48 mV. At tt one trim search
stopped a code earlier and the residual at tap 0 read 8.3 mV, against
7.2 mV at 1x. A wider trim at the same step needs a seventh trim bit. The
margin falls under row ``slicer_offset``, which stays open.

12.4 Seven-bit trim range with doubled loads
--------------------------------------------

With the 7-bit trim of nmos capacitors (notes 6.7 and 6.10) the doubled
loads narrow the range by 3.4 to 4.1 mV a side, and at ss_hot it falls from
83.6 to 80.2 mV against the 75 mV of row ``trim_range``, 40 % of its margin
(make wire2x at commit f483e20). No trim of the offset bench reached a
limit at 2x, and the worst residual rose from 3.33 to 3.72 mV at ff_cold.
The margin is kept as it is, because a larger capacitor unit would raise
the ff_cold step, which keeps 0.17 mV to the 2 mV of row ``trim_step``.

13 Logic Flow
=============

13.1 Ripple carries from the adder map
--------------------------------------

The platform maps adders onto full-adder cells ahead of ABC. The checker's
32-bit error and bit counters then kept ripple carries and missed the slow
corner by 0.8 ns at CK875. The flow leaves the adder map out, and ABC builds
the carries for the clock.

13.2 Clock periods out of ratio
-------------------------------

With the two periods rounded separately, CK875 was not exactly twice
CK1G75, and the timer aligned edges a fraction of a picosecond apart many
periods on, which gave false setup misses. Both periods are now written from
one word period to 10 fs.

13.3 Divider latency on CK875
-----------------------------

An early and a late source latency on CK875 (the divider delay over the
corners) counted against every CK875 hold check, because the timer does not
remove that spread as reconvergence pessimism. One mid value of 45 ps is
given.

13.4 Cost of detailed routing
-----------------------------

Detailed routing takes 20 to 24 of the flow's 26 to 31 CPU minutes, about
9 CPU minutes for each of its first two passes, though global routing peaks
at 25 % on M2. Placement densities of 0.35 to 0.6 and utilisations of 30 to
40 % gave the same first pass.
Padding each cell by one site cut the pin-access analysis from 70 to 17
seconds a stage. Routing on M2 to M5 only gave the same first pass (9.5 CPU
minutes), so the layer range stays as the platform sets it. Each of the 482
flip-flops has asynchronous set and reset, the only asynchronous flop of the
library, and carries a tie cell on its set pin, so the tie cells add 11 % to
the routed nets. Leaving the tie repair out left 480 slew violations on the
tied pins, so it stays.

13.5 Timing session stopped on a violation count
------------------------------------------------

Reading the fanout violation count before any check report stopped
OpenROAD with a segmentation fault. The flow bench now runs the check
report first and then reads the counts.

13.6 Flow on one thread under the sign-off
------------------------------------------

The flow's core count was first taken from nproc, which follows
OMP_NUM_THREADS, and the sign-off sets that to 1 for its ngspice runs. The
flow bench and the layout fault of the sign-off run of commit 0533c0d
therefore routed on one thread, and the flow bench alone set the spec
group's 25.4 minutes, 9 minutes after every other bench had ended. The core
count is now read with OMP_NUM_THREADS and OMP_THREAD_LIMIT removed. On
eight threads a flow run took 5.7 minutes and 19.1 CPU minutes, against
14.5 CPU minutes on one.

13.7 Four router threads
------------------------

With the CPU budget of CI nearly spent, the flow was run on four threads
instead of eight, on the RTL with the 8-bit threshold (4565 cells), while
other simulations used the remaining cores. It took 8.5 minutes and 22.1 CPU
minutes, against 20.6 CPU minutes on eight threads for 4278 cells in the
sign-off run of commit f483e20: no saving that one pair of runs can show, and
a longer wall time. The flow stays on every core. Timing was met with no
violation (setup 0.037 ns, hold 0.020 ns).

