======================
RX14 Receive Lane
======================

14 GBd NRZ receive lane on ASAP7 low-threshold FinFETs at 0.70 V

1 Description
=============

RX14 receives 14 GBd NRZ data over an electrical board channel at the host
side of an optical module. The line is terminated in 100 ohm with a centre
tap at 0.45 V. A source-degenerated CTLE with a 3-bit boost code and a gain
stage built on third-order interleaving active feedback equalize and amplify
the signal, and an analog offset loop around the gain stage removes its DC
offset. A half-rate one-tap DFE decides the bits: two current-mode summers
feed StrongARM slicers on the 0 and 180 degree phases of a 7 GHz clock, and
each summer subtracts the other slice's last decision. An error slicer with an
8-bit threshold DAC samples the even summer. A 1:8 deserializer in
transistors delivers D[7:0] and one error sample at 1.75 GHz, with word
clocks at 1.75 GHz and 875 MHz.

The lane comes with an IBIS-AMI receiver model whose g++ library carries the
CTLE's compression and the gain stage's active-feedback poles, fitted at each
corner to block simulations of the same run. The model chooses the CTLE code,
the tap and threshold codes and the bench clock phase that the transistor
lane runs with, and it is held against the transistor eye on the same bits.

The design is pre-layout, on the kit's predictive BSIM-CMG models. Every
figure in this datasheet names the bench and corner that made it, and says
whether it comes from the model or the schematic. No block is drawn on ASAP7,
so no figure comes from an extracted layout. Resistors
and capacitors are ideal and follow res_scale and cap_scale. Every local net
carries 0.15 fF, every net between blocks 1 fF and every clock net 3 fF, each
scaled by wire_scale.

2 Pins
======

The lane pins are listed below. Codes are static CMOS levels.

==================================  =====  ==========================================
Pin                                 Dir    Function
==================================  =====  ==========================================
RXP, RXN                            in     line inputs at the pads
CKP, CKN                            in     7 GHz clock, 0 and 180 degrees
IREF                                in     50 uA reference current
BOOST[2:0]                          in     CTLE boost code, 7 is the most boost
TAP[5:0]                            in     DFE tap weight
THR[7:0]                            in     error slicer threshold
TRIME[6:0], TRIMO[6:0], TRIMX[6:0]  in     slicer offset trims, two's complement
CAL                                 in     shorts the gain-stage input for the trim
DCOCEN                              in     offset loop enable
RST                                 in     power-on reset of the dividers, active high
D[7:0]                              out    data word at 1.75 GHz, D[0] earliest
ERR                                 out    error sample taken with D[0]
CK1G75, CK875                       out    word clocks
VDD, VSS                            power  0.70 V supply
==================================  =====  ==========================================

3 Operating Conditions
======================

The lane is judged at the four corners below. Resistors and capacitors spread
15 % either way with them.

=========  =======  =======  ======  =========  =========
Corner     Process  VDD (V)  T (C)   res_scale  cap_scale
=========  =======  =======  ======  =========  =========
tt         tt       0.700    25      1.00       1.00
ss_hot     ss       0.665    105     1.15       1.15
ss_cold    ss       0.665    -40     0.85       1.15
ff_cold    ff       0.735    -40     1.15       0.85
=========  =======  =======  ======  =========  =========

4 Signal Path
=============

4.1 Termination and bias
------------------------

rx_term places 50 ohm from each pin to a centre tap held at 0.45 V by a
500 ohm and 900 ohm divider (321 ohm source, 0.5 mA) and decoupled by 2 pF.
bias_gen mirrors the 50 uA reference from an 8-fin diode, whose 6 uA a fin
keeps every tail in saturation down to 0.15 V of drain voltage, and filters
VBN with 10 kohm and 1 pF.

4.2 CTLE
--------

The CTLE is one CML stage with split tails of 1 mA each, 155 ohm loads, a
fixed 1.2 pF between the sources and 24, 48 and 96 ohm of degeneration
shorted by switches under BOOST[2:0]. It does not invert. Its peaking at
7 GHz over its DC gain is given below for every code (ctle bench, tt,
schematic, driving the gain stage and both summers).

=====  ====  ====  ====  ====  ====  ====  ====  ====
Code   0     1     2     3     4     5     6     7
=====  ====  ====  ====  ====  ====  ====  ====  ====
dB     0.14  1.80  3.62  4.86  6.39  7.27  8.21  8.91
=====  ====  ====  ====  ====  ====  ====  ====  ====

The stage compresses at large input, as the specification allows. Its 1 dB
compression point at code 7 is about 137 mVppd at 7 GHz and 500 mVppd at
0.2 GHz at tt, and its output levels off near 800 mVppd.

The CTLE schematic is drawn below (xschem/cells/ctle.sch, pictured by
``make schematic_plots``), with the size reason of every device beside it.
The wire-load capacitors of the cell's nets are grouped under it.

.. image:: ctle_schematic.png

4.3 Gain stage and offset loop
------------------------------

The gain stage has an input pair into node n0, three forward CML stages
n0 to n1 to n2 to n3 and two feedback pairs from n2 to n0 and from n3 to n1.
Its response is H = G A^3 / (p0 p^3 + A^2 (Af1 p0 + Af0 p)), with
p0 = 1 + s/w00 for node n0 and p = 1 + s/w0 for the others, Af0 the n2-to-n0
and Af1 the n3-to-n1 feedback. The n0 pole lies inside the n0-n1-n2 loop, so
it enters the denominator twice, and the form p0 (p^3 + 2 A^2 Af) holds only
when w00 equals w0. CAL shorts the input pair's gates and moves the input
tail onto a dump pair. The turned-off pair would still pass the CTLE output
into n0 through its gate-drain capacitance and by conducting at the signal
peaks, so a never-biased replica of the pair with its drains crossed
carries the same currents into the other side of n0, and the data that
reaches the summers under CAL stays below 0.06 mVpp. The offset loop filters
the output in 4.0 Mohm and 6 pF, amplifies it in two preamplifier stages
(gains of about 4.9 and 4.3) and injects a correcting current into n0. The
loop's DC gain is 50 to 101 over the corners, so the residual under CAL,
where the dump pair replaces the input pair, differs from the one in
operation by well under a trim step. Both stages are biased from a
constant-gm cell inside dcoc, so each gain is a ratio of resistors, and a
700 kohm resistor from VDD into the cell's wide device lowers the bias with
the supply against the gain stage's own rise at ff_cold. This holds the
loop corner between 0.2 and 1 MHz at every corner and seed. A 0.3 pF
capacitor on each gate of the injection pair keeps n0 from coupling back
through the pair's Cgd, which otherwise lowered the response by 1.2 to
1.6 dB between 0.1 and 2 GHz. EN low turns the injection off.

The gain stage's schematic is drawn below from the input pair on the left to
stage n2 to n3 on the right, with the replica pair and the calibration
steering beside the input pair (xschem/cells/gain_afb.sch, pictured by
``make schematic_plots``).

.. image:: gain_afb_schematic.png

4.4 Decision feedback equalizer
-------------------------------

Each summer has a 128-fin main pair on a 0.6 mA tail and a 24-fin tap pair
whose tail is a 6-bit binary DAC of 6 uA units. The unused tap current is
drawn from the midpoint of two equal 1.1 kohm resistors between OUTP and
OUTN. The loads therefore carry the whole tap current at every code, the
output common mode stays near 0.5 V at tt, and no device joins or splits
the outputs, so the summer's offset holds where the slicers were trimmed.
The resistors load the output at every code, so the gain is 1.75 and the
tap step 1.75 mV at tt (106 mV at code 63), about a fifth less than with the
complement pair of the first build. The common mode still moves by up to
11 mV over the tap codes at ss_hot, because the DAC cells' current follows
their drain voltage (design notes).

The StrongARM slicers have 20-fin input and threshold pairs and a 7-bit
offset-binary capacitive trim. Each bit moves its nmos capacitors (1-fin
units up to 64 fins) from XN to XP, and a fixed 38-fin nmos capacitor sits
on each node, so both integrating nodes carry the same capacitance at every
code. An nmos capacitor stays inverted through the whole integration, where
a pmos one turns on only near its end, and the fixed capacitor sets the
step. NOR-type SR latches hold each decision for a whole clock period and
drive the other slice's tap pair.

4.5 Threshold path
------------------

The error slicer's threshold comes from thr_dac, two 9-bit R-2R ladders of
40 and 80 kohm driven rail to rail by 64-fin inverters. The P ladder takes
the bits with its top leg at VDD and the N ladder the inverted bits with its
top leg at VSS, so the two ladder outputs are VDD (256 + code)/512 and
VDD (256 - code)/512. THP - THN is then 0.41 VDD code/256, zero at code 0,
and rises by the same step at every code. The weights are set by resistor
ratios alone, and the transistors only switch the legs: the inverters' on
resistance, about 0.1 kohm, is taken out of each 80 kohm leg, so a
threshold mismatch of the inverters moves a weight by under 10^-5 of its
value and cannot reverse a step. The common mode is set by 27.8 kohm from
each output to a node held near VDD by 0.95 kohm and a 16-fin sink on VBN,
whose mismatch moves the common mode and never THP - THN. The cell has the
ports T0..T7 THP THN VBN VDD VSS, holds 33 transistors and draws 141 uA at
tt. A second DAC at code 0 with its outputs joined holds THZ for the data
slicers' threshold pairs.

Because the ladders swing between the rails, only about 60 mV of the common
mode follows the summer's IR drop, and the rest follows VDD. The nominal
common mode is 492, 458, 475 and 510 mV at tt, ss_hot, ss_cold and ff_cold,
against the summer's 493, 441, 491 and 496 mV. The trim's weight follows
the slicers' common mode (section 9.2).

The thr bench measures 20 mismatch seeds at every corner, with mismatch on
the DAC's transistors only, because the error slicer's own offset is trimmed
by TRIMX and judged by the offset bench. For each seed the DAC is solved at
all 256 codes in one operating point, and the error slicer's trip point is
probed at codes 0 and 255 to 0.25 mV. The step at the trip point is the
largest DAC step times the seed's trip span over its DAC span. The one level
is that of the summer at tap 0 driven by the gain stage's largest output,
the highest one level any tap code gives. The figures below come from the
schematic, worst seed at each corner, in the whole sign-off run named in
section 6.

=======  ============  ===========  ==========  ==========  ============
Corner   One level     Trip at 255  Trip / one  Trip at 0   Largest step
         (mV)          (mV)         level       (mV)        (mV)
=======  ============  ===========  ==========  ==========  ============
tt       185.9         286.8        1.54        -0.13       1.26
ss_hot   194.7         298.0        1.53        -0.11       1.28
ss_cold  155.3         240.2        1.55        +0.14       1.04
ff_cold  217.3         332.4        1.53        -0.15       1.58
=======  ============  ===========  ==========  ==========  ============

The DAC output rises at every one of the 255 steps in every seed at every
corner, and its step over the seeds stays between 1.04 and 1.23 mV. The
trip point against the code at each corner is plotted below from the
parameter files of the model package (``make threshold_plot``), which the
characterization takes from the DAC output at every code and trip points at
seven codes, three of them probed through a summer (section 5.2).

.. image:: threshold_trip.png

4.6 Clocking and deserializer
-----------------------------

clk_buf squares the bench clock into complementary CK0 and CK180. The odd
decision is retimed into the CK0 domain, and the bits are demultiplexed 1:2
at 3.5 GHz and again at 1.75 GHz. Three div2 cells reset by RST, which
rst_sync releases on CK0, make the 3.5 GHz, 1.75 GHz and 875 MHz clocks, so
the word alignment is fixed from reset.

5 Receiver Model
================

5.1 Structure
-------------

The model is an IBIS-AMI receiver (model/rx14.ibs, model/rx14.ami) whose
algorithmic part is the g++ library build/model/librx14_ami.so, built by
``make model`` and loaded by pyibis-ami. Its input is the differential
voltage at the pads. Each block is one function that follows its equation,
discretised at UI/64 by the bilinear transform:

- CTLE at code k: G_k (1 + s/wz_k) / ((1 + s/wp1_k)(1 + s/wp2_k)) with a
  delay, then the compression curve f_k measured at that code.
- Gain stage: -G A^3 / (p0 p^3 + A^2 (Af1 p0 + Af0 p)) with a delay, times
  the offset loop's high-pass s / (s + 2 pi fc), then its own compression
  curve.
- Summer: its measured static transfer, less the tap level of the code times
  the other slice's decision, then one output pole.
- Half-rate one-tap DFE: each slice's tap is driven by the other slice's
  decision from the decision delay after its sampling instant.
- Slicers: the trip point of the error slicer for each THR code and the trip
  shift for each trim code, both measured, the clock-path delay from CKP
  to the sampling instant, and each slicer's kickback on its summer over a
  clock period, with the sign of its input.

The library has the IBIS-AMI entries, a whole-waveform entry that returns
both summer outputs, the decisions and the error samples, and a word-level
entry that returns the 8 data bits and the error sample of each 1.75 GHz
word for given codes and slicer offsets, as the deserializer does. The
logic's bench links the word-level entry through DPI-C. The C entries,
the AMI parameters and the Python front are listed in model/README.rst.

The word-level entry adds Gaussian noise at the slicers, set from an
input-referred rms value times the chain's small-signal gain at 7 GHz and
scaled by the small-signal gain of the CTLE, gain-stage and summer curves at
the present level, so that a limited level carries little of it, as it does
on the transistors. Under CAL the front end is cut off and the slicers see
the whole of it.

5.2 Parameters from the Block Benches
-------------------------------------

The model and lane benches measure every parameter at the corner of the run,
through the run's own header and netlist, and fit each block to its complex
AC response from 0.1 to 20 GHz, magnitude and phase together. The
measurements are listed below.

=====================  ====================================================
Block                  Measurement
=====================  ====================================================
CTLE                   AC response from the pads at every code, DC
                       transfer at every code over +/-0.7 V
Gain stage             AC response with the offset loop closed and both
                       summers as load, offset-loop corner, DC transfer
                       with the loop opened at its sense pins
Summer                 DC transfer at tap 0, AC response, tap level at
                       every code
Threshold DAC          THP - THN at all 256 THR codes, one cell a code in
                       one operating point
Error slicer           trip point at THR codes 0, 48, 208 and 255 driven
                       through 414 ohm and at 96, 128 and 152 through a
                       summer at tap 0, with the even data slicer firing
                       beside it, interpolated over the DAC output
Slicer trim            trip shift at 6 of the 128 trim codes from -64 to
                       +63 (interpolated)
Clock path             CKP to CK0, StrongARM aperture by a vernier of input
                       steps, decision delay to the SR latch output
Slicer kickback        summer outputs over one clock period with a constant
                       input, error slicer with and against the data slicer
Channel                pulse at the pads into the real termination and CTLE
Whole chain            swing between the limits: 8 bits at -1 and 40 bits
                       of PRBS7 through the channel to both summers
=====================  ====================================================

The error slicer's trip points driven through 414 ohm from an ideal source
missed the summer's output impedance and limiting, by up to 8 mV near the
one level against a probe through the lane's DFE. The table is therefore
moved onto the three codes probed through a summer, with no move at codes 0
and 48, where the summer is linear, and the move at 152 held above it. The
move at each of those codes is printed as ``thr_summer_shift_CODE_mv``.

The small-signal fits follow the circuit within 0.05 dB and a few ps of
group delay, but a limiting stage must slew out of its limit, later after a
long run than after a lone bit, while the model's static curves follow its
linear filters. The data-path latency and the summer's output pole are
therefore fitted to the transistor summer on the swing run. At ff_cold this
moved the mean zero crossing of the model from 10.1 ps early to within
1.1 ps, with a summer pole of 15.9 GHz against 71 GHz small-signal. The fit
errors at each corner are listed in section 6.3.

5.3 Code Choice, Adaptation and Phase
-------------------------------------

Python runs peak-distortion analysis through the library on the channel's
pulse response. The worst-case patterns come from the linear chain, and they
are run through the nonlinear library with the DFE deciding, the bit that
the tap answers taken both ways. For each boost code the sign-sign LMS of
the logic's plan runs on PRBS7 through the word-level entry, with 1 mV rms
input noise: the threshold adapts alone on data ones until its sign
dithers, then the tap and threshold together. The code with the largest
open eye area wins, because the chain limits and the eye height hardly moves
with the boost while the width carries the equalization. The bench clock
phase is the model's eye centre less the clock-path delay.

The timing margin at 1e-12 is an estimate. The worst-case patterns bound the
deterministic part, and 1 mV rms input-referred noise is set at 7.03 sigma
against each level at the pads before the patterns go through the nonlinear
chain, so the noise is compressed with the signal where the chain limits.
The margin is the width of the phase span where the eye stays open, less
2 x 7.03 x 300 fs of random jitter.

5.4 Model Package
-----------------

The model goes to a board team as the folder that ``make model_package``
assembles in build/model_package/rx14. Its files are listed below, and the
README says how it is loaded.

==========================================  =================================
File                                        Content
==========================================  =================================
rx14.ibs                                    component RX14, model selector
                                            rx14_sel, models rx14_rx and
                                            rx14_rx_hot, IBIS 8.0
rx14.ami, rx14_hot.ami                      AMI parameters of each model
librx14_ami.so                              model library, Linux x86-64
rx14_tt.par, rx14_ss_hot.par,               parameter file of each corner
rx14_ss_cold.par, rx14_ff_cold.par
check/                                      check-ami inputs and golden
                                            outputs
==========================================  =================================

The parameter files are written by ``make model_params`` from the model
bench at each corner of one run and say so in their first lines, and the
check vectors by ``make model_golden`` from the library and those files.
The files in model/ come from ``signoff sim signoff/lane.toml model`` runs
at the four corners of the design of commit a78b323, the same design the
sign-off run of section 6 characterizes. The library reads its parameter
file from its own folder, found from the loaded library, not from the
simulator's working folder. The simulator's corner setting selects the file
through ``param_file``, of Format Corner, as given below.

===========  ====================  =======================  =======================
[Model]      Typical               Slow                     Fast
===========  ====================  =======================  =======================
rx14_rx      tt, 0.700 V, 25 C     ss_cold, 0.665 V, -40 C  ff_cold, 0.735 V, -40 C
rx14_rx_hot  tt, 0.700 V, 25 C     ss_hot, 0.665 V, 105 C   ff_cold, 0.735 V, -40 C
===========  ====================  =======================  =======================

The user sets boost (0 to 7, default 4), tap (0 to 63, default 0), thr (0
to 255, default 128), the three trims (-64 to 63), phase_ps and compression.
AMI_Init names the corner and the full path of the file it read in its
message, and returns 0 with that path when the file is missing or
unreadable. AMI_parameters_out returns loaded_file, loaded_corner and
loaded_checksum, a hash of the file. ``check-ami rx14.ibs -m MODEL`` runs
each model's three [AMI Test Configuration] blocks (Time_domain, a 16 UI
channel impulse at UI/32 and 48 bits of PRBS7) and compares the impulse, the
GetWave output and the output parameters with the golden files, and every
block must report PASS. The test ``tests/test_model_package.py`` copies the
package to a scratch folder and runs check-ami on both models from another
working folder, with a decoy parameter file in that folder, and fails on a
failed or missing configuration, on "No [AMI Test Configuration] blocks
found", and on a message or output naming the wrong file. It also checks
that a missing, unreadable or garbled parameter file fails AMI_Init with its
path.

5.5 Gain Plan
-------------

The limiting stays. Through a limiting summer the tap only moves the levels
to plus or minus (L - tap) and (L + tap), so it trades eye height for width
and leaves no post-cursor at the sampling instant for the LMS to find. The
model reproduces this trade on the transistor lane, and its LMS settles the
tap at 0 to 3 codes at every corner. A linear summer would need the gain
ahead of it cut by the 6 to 12 dB by which the chain limits today, and the
eye height at the summer, 300 to 450 mV on transistors against a 60 mV row,
would fall by the same ratio. The lane runs the tap that the LMS reaches.
The figures of the trade are below.

The lane and the model were run on the same bits at tt with the model's
boost (5), threshold (32) and phase, and the tap held at 0 and at 24
(``make tap_trade``, schematic and model, on the design with the summer's
former complement pair, and not run since the midpoint resistors). The
model carried the transistors' trade of height for width within 1.6 %.

======  ===========  ===========  ===========  ===========  =========
Tap     Height (mV)  Width (UI)   Height (mV)  Width (UI)   Error (%)
        transistors  transistors  model        model
======  ===========  ===========  ===========  ===========  =========
0       397.4        0.786        397.9        0.905        0.13
24      312.1        0.846        317.0        0.926        1.58
======  ===========  ===========  ===========  ===========  =========

The model's widths read 0.08 to 0.12 UI wider than the transistors', because
the fitted limiting and slew leave the model's crossings less spread. Its
linear template, with every compression curve at its slope, gives 2861 and
2964 mV on the same bits.

6 Results
=========

The figures below come from the schematic and from the model, in the whole
sign-off run (``signoff run signoff/lane.toml`` within the test command) of
commit 9ef6292 on a clean clone, unless a table names another run (the
tables of sections 6.3 and 6.4 keep the run of f483e20 they name, on the
design before the 8-bit threshold DAC). Each lane
run carries 199 bits of PRBS7 through the channel and the lane in ngspice
and compares 127 bits after 16 settling bits. The logic is first brought up on the model of the same corner
(section 8), and the transistor lane runs the CTLE code, tap, threshold and
trims that it found, with the clock phase from the model. A run this short
proves no low error rate, and ngspice's devices are silent in transient, so
the error counts say that these 127 bits were right and nothing more.

6.1 Lane
--------

The lane figures at each corner are listed below, from the schematic, with
the codes and trims that the logic found on the model. The eye is the
smaller height and the smaller width of the two summer outputs, the sample
height is taken at the slicers' sampling instant, and the centre is the
distance from the eye centre to that instant.

=======  ======  ====  ===  ===  ===============  ========  ========  ===========  ===========  ===============
Corner   Errors  Code  Tap  THR  Trims e / o / x  Eye (mV)  Eye (UI)  Sample (mV)  Centre (UI)  Energy (pJ/bit)
=======  ======  ====  ===  ===  ===============  ========  ========  ===========  ===========  ===============
tt       0       5     1    151  0 / 0 / -1       352.7     0.800     352.8        0.004        0.350
ss_hot   0       4     2    149  0 / 0 / 0        368.1     0.725     368.1        0.032        0.313
ss_cold  0       5     2    146  0 / -1 / 0       288.0     0.758     288.0        0.002        0.319
ff_cold  0       4     2    151  0 / 0 / -1       408.1     0.779     407.1        0.011        0.376
=======  ======  ====  ===  ===  ===============  ========  ========  ===========  ===========  ===============

The two variants of the sign-off are listed below. On the distorted clock
the trapezoidal rule stopped a third of the way in at every earlier try, so
that run starts with Gear (section 7).

======================  ======  ========  ========  ===========  ===============  ===============  ===========
Run                     Errors  Eye (mV)  Eye (UI)  Centre (UI)  Energy (pJ/bit)  Model error (%)  Integration
======================  ======  ========  ========  ===========  ===============  ===============  ===========
ss_hot, 48 %, 1 ps      0       368.2     0.692     0.035        0.313            4.1              Gear
ss_cold, wire loads x2  0       291.0     0.763     0.003        0.328            4.7              trapezoidal
======================  ======  ========  ========  ===========  ===============  ===============  ===========

In the sign-off run of commit 0533c0d the doubled-wire run at ss_cold had
stopped in its model stage: the characterization's swing run stopped 9 fs
into its transient at 2 ps and again at 1 ps, with a time step too small at
the code-input supply, and its four stretch rows were printed as not
measured. The characterization now repeats such a run with a 10 pA absolute
tolerance, as the lane bench does (design notes). In this run the swing run
completed at its first setting.

The mean differential at the lane input over the compared bits is 2.5 to
3.0 mV, under the 10 mV at which the bench stops, and the lane latency is
42 bits at every corner. A lane run took 2.5 to 3.2 CPU seconds a simulated
bit in this run, 184 to 273 CPU seconds for the characterization, and 18 to
58 for the error slicer's trip probe.

The share of error samples at 1 on data ones, at the logic's threshold code,
is 0.00 (tt), 0.61 (ss_hot), 0.07 (ss_cold) and 0.00 (ff_cold), from 28 ones
a run, and 0.68 on the distorted clock at ss_hot. The error slicer's trip
point at the lane's codes, probed in the lane's DFE at DC with the data
slicer firing on the same edge (``trip_mv``), is 180.4, 185.7, 151.7 and
214.2 mV. The ones at the sampling instant fall in two clusters, listed
below, and row ``err_ratio`` (0.2 to 0.8) is met at ss_hot only and is open.

=======  ===============  ================  =============  ==============
Corner   After a one      After a zero      Trip (mV)      Model's table
         (mV)             (mV)                             (mV)
=======  ===============  ================  =============  ==============
tt       178.8            182.9             180.4          182.2
ss_hot   185.9            195.4             185.7          187.1
ss_cold  145.9            152.4             151.7          147.9
ff_cold  207.1            215.4             214.2          215.1
=======  ===============  ================  =============  ==============

The ones after a one lie within 1 mV of each other, and those after a zero
sit 4 to 10 mV above them, about twice the tap level of the lane's tap
code, so the share lies between 0.2 and 0.8 only for a trip point in that
gap. The model keeps a post-cursor at the one level that the transistors'
limiting summer removes, shows no such gap, and places the threshold up to
7 mV from it (error-ratio attempts document).

6.2 Blocks
----------

The block rows are listed below with the worst corner, and with every wire
load doubled (sign-off run of 9ef6292).

=====================  ==============  =================  ==================
Row                    Limit           Worst              Wire loads x2
=====================  ==============  =================  ==================
channel_loss           14.0 - 14.5 dB  14.25 dB           (bench material)
channel_pulse          5 %             0.19 %             (bench material)
ctle_peaking           6 dB min        8.17 dB ss_hot     8.15 dB ss_hot
gain_bandwidth         11.2 GHz min    16.28 GHz ss_hot   15.16 GHz ss_hot
gain_peaking           3 dB max        2.44 dB ff_cold    1.74 dB ff_cold
dfe_loop               71.4 ps max     29.6 ps ss_hot     37.3 ps ss_hot
=====================  ==============  =================  ==================

The project's own rows are listed below, met at every corner except
``trim_step`` and ``err_ratio`` (section 6.1).

=====================  ==============  ==================
Row                    Limit           Worst
=====================  ==============  ==================
dcoc_corner_floor      0.2 MHz min     0.257 MHz ss_hot
dcoc_cal_settle        4 us max        2.46 us ss_hot
deser_words            0               0
clock_skew             1 ps max        0.55 ps ss_hot
clock_duty             48 - 52 %       50.10 % ff_cold
thr_span               1.3 min         1.53 ff_cold
thr_zero               -5 to 5 mV      -0.15 mV ff_cold
thr_monotonic          1               1
thr_step               2 mV max        1.58 mV ff_cold
trim_monotonic         1               1
trim_step              2 mV max        2.171 mV ff_cold (open)
trim_range             75 mV min       75.9 mV ss_cold
offset_tap_shift       1 mV max        0.32 mV ss_hot
offset_cal_shift       1 mV max        0.72 mV ff_cold
trim_limit_data        0               0
slicer_offset_at_trim  8 mV max (tt)   1.84 mV
eye_centre             0.1 UI max      0.032 UI ss_hot
cal_leak               1.0 mVpp max    0.039 mVpp ff_cold
model_eye_typical      60 mV min (tt)  346.6 mV
=====================  ==============  ==================

The replica pair that keeps data out under CAL (section 4.3) lowered the gain
stage's bandwidth at ss_hot from 16.49 to 15.94 GHz. Removing the gain
stage's shelf earlier raised it from 13.9 to 16.5 GHz and showed its own
peaking, 2.2 dB at ff_cold. The summer's midpoint resistors lower its gain
and so the Miller load of its input pair on the gain stage, which raised
the bandwidth to 16.28 GHz at ss_hot and the peaking to 2.44 dB at ff_cold.

.. image:: channel_loss.png

.. image:: lane_eye_tt.png

6.3 Model against Transistors
-----------------------------

The model's eye on the lane's own pad waveform, at the same sampling
instants and bits and measured by the same code, is listed below against the
transistor eye, with and without the compression curves. The model bench
figures (peak-distortion eye and margin) come from the model alone on the
channel's pulse.

=======  ================  ==========  =========  =================  ================  ============  ====================
Corner   Transistors (mV)  Model (mV)  Error (%)  Linear model (mV)  Linear error (%)  PDA eye (mV)  Margin at 1e-12 (UI)
=======  ================  ==========  =========  =================  ================  ============  ====================
tt       349.3             341.0       2.4        2250               544               343.2         0.76
ss_hot   363.9             361.6       0.6        1337               267               376.9         0.73
ss_cold  288.1             282.1       2.1        1651               473               283.8         0.76
ff_cold  411.7             399.2       3.0        7849               1807              397.9         0.76
=======  ================  ==========  =========  =================  ================  ============  ====================

A linear CTLE template, the same model with every compression curve at its
slope, overstates the eye by 3.7 to 19 times, because the chain limits on the
700 mVppd low-frequency swing. The margin is an estimate with 300 fs rms
random jitter and 1 mV rms input-referred noise (section 5.3).

The block fits and the large-signal terms at each corner are listed below.
The fit errors are the worst over 0.1 to 20 GHz, in magnitude and in group
delay.

=======  ==============  ====================  ================  ============  =================  ========================  ================  =======
Corner   CTLE (dB / ps)  Gain stage (dB / ps)  Summer (dB / ps)  Latency (ps)  Summer pole (GHz)  Kickback even / odd (mV)  Clock delay (ps)  CPU (s)
=======  ==============  ====================  ================  ============  =================  ========================  ================  =======
tt       0.02 / 1.4      0.03 / 5.8            0.08 / 0.2        0.3           15.2               -12 / -6                  29.5              115
ss_hot   0.01 / 1.1      0.05 / 4.3            0.08 / 0.2        -1.4          13.5               10 / 5                    39.6              138
ss_cold  0.01 / 1.0      0.02 / 4.5            0.01 / 0.2        -0.3          15.2               -5 / -3                   33.4              144
ff_cold  0.03 / 2.5      0.04 / 8.6            0.11 / 0.3        3.5           15.0               17 / -8                   23.6              187
=======  ==============  ====================  ================  ============  =================  ========================  ================  =======

The gain stage's group-delay error lies at the low end of the band, where
the offset loop's corner meets the fitted form. The latency and the summer
pole are the swing-run fit of section 5.2. The kickback is the largest
excursion of the data slicer's table on each summer. The CPU time is that of
the whole characterization at the corner in the model bench, with the clock
and kickback runs at ff_cold repeated at 1 ps. The clock delay grew by 4 to
8 ps with the 7-bit trim's slower StrongARM (section 9.2).

.. image:: model_eye_tt.png

.. image:: model_margin_tt.png

The circuit fault of the model (tests/faults/ctle_cap_unit.patch, the CTLE
source capacitor entered as 1.2 fF) closes the model eye to -358 mV at tt in
the fault run of the same sign-off, so the project row ``model_eye_typical`` (the model eye at tt)
fails as it must. A fault run repeats its row's corners, and one model run
at tt costs about 3 CPU minutes where the four corners of ``model_eye`` would
cost 13.

6.4 Crossed Corners
-------------------

Each block bench ran once outside CI at the crossings below (``make
crossed``, schematic), which the ranges allow and the locked corners do not
take. The full table of every figure is generated into
doc/crossed_corners.rst.

========  =======  =======  =====  ===============
Crossing  Process  VDD (V)  T (C)  Passives
========  =======  =======  =====  ===============
x1        ss       0.665    -40    1.15
x2        ss       0.665    105    0.85
x3        ff       0.665    105    0.85
x4        ff       0.665    105    1.15
========  =======  =======  =====  ===============

The block figures at the crossings are listed below, from ``make crossed``
at commit 804b1a8 (the runs started seven at a time with the target's own
command lines, and tabled by the target's script). No figure misses its
row.

=====================  =======  =======  =======  =======
Figure (row)           x1       x2       x3       x4
=====================  =======  =======  =======  =======
CTLE peaking (dB)      9.78     6.83     7.31     8.74
Gain bandwidth (GHz)   19.3     18.3     17.5     15.3
Gain peaking (dB)      2.14     0.11     0.25     0.91
Loop corner (MHz)      0.339    0.292    0.308    0.301
CAL settling (us)      1.99     1.74     1.80     2.53
Clock skew (ps)        0.471    0.549    0.427    0.427
Tap loop, tap 40 (ps)  27.56    28.90    22.85    23.65
Tap loop, tap 63 (ps)  27.48    29.07    22.75    23.46
Trim range (mV)        75.1     96.2     112.8    95.2
Trim step (mV)         1.27     1.62     1.98     1.64
Trip span / one level  2.09     2.06     2.07     2.07
Deserializer errors    0        0        0        0
=====================  =======  =======  =======  =======

With 40 fixed trim fins the reach at x1 was 74.1 mV, short of 75 mV, and
the trim now has 38 (design notes). The tap-loop bench at x1 needed the
slicers' regenerating nodes started from precharge to find its operating
point. At x1 the summer tail sits at 0.115 V, and the tap DAC keeps 0.151 V
on its largest cell at code 63, whose weight is 115.1 mV against 76.8 mV at
code 40. At x2 the gain stage's mid-band gain falls to 1.65 dB, because its
gain follows res_scale. One lane run at x2 (lane bench with Gear, because
the trapezoidal rule stops there in the first femtoseconds, at commit
804b1a8) gave 0 errors in 127 bits, 232.4 mV and 0.746 UI at boost 6, with
the model 3.2 % off.

7 Bench Settings
================

The lane bench brings the logic up on the model of the corner of the run
and takes BOOST, TAP, THR and the trims that the logic found, and the clock
phase from the model. The settings are listed below.

==============  =======  ===================================================
Setting         Value    Reason
==============  =======  ===================================================
BOOST           model    largest open area of the model's peak-distortion
                         eye over the eight codes
TAP, THR        logic    the logic's sign-sign LMS on the corner's model,
                         started from the model's codes
TRIME, TRIMO,   logic    the logic's trim search on the model with no slicer
TRIMX                    offset, as no mismatch is simulated in the lane
CAL, DCOCEN     0, 1     data mode with the offset loop running
Clock phase     model    the model's eye centre less the clock-path delay,
                         as the CKP crossing after a transmitter bit
                         boundary, modulo 142.9 ps
Time step       2 ps     with trtol 1 and the trapezoidal rule. A stopped
                         transient is repeated with Gear, then at 1 ps,
                         then at 2 ps with a 10 pA absolute tolerance,
                         and the bench prints which one ran.
Run             199      bits: 36 in flight, 16 settling, 127 compared,
                         and 20 for the deserializer latency and the word
                         with the last compared bit
==============  =======  ===================================================

8 Logic
=======

8.1 Description
---------------

The lane logic (``rx14_ctrl``) is synthesisable SystemVerilog that runs on
CK875, with the 8:16 capture on CK1G75. It contains the word capture, a PRBS7
generator and a self-synchronising checker, a register block on an APB-style
bus, the bring-up sequencer, the successive-approximation trim of the three
slicers and the sign-sign LMS of the DFE tap and the error threshold. One
module is kept in each file under ``rtl/``.

RST is asserted asynchronously and released inside the logic through two
flops on CK875, and through two more on CK1G75 for the capture. Every output
comes from a flop with a defined reset value, and the logic drives no reset
toward the lane, because the lane's dividers make its own clocks. The
sequencer starts by itself once RST is released and CK875 runs. The
capture's data flops, the checker's history, the trim's trial code and vote
sum and the LMS accumulators have no reset (106 flops in a Yosys synthesis
of the RTL), because each is loaded before it is read.

On every CK1G75 rising edge D[7:0] and ERR are captured. The two most recent
captures form the 16-bit word w[15:0] on the next CK875 rising edge, with the
older capture in w[7:0] and bit 0 earliest. The error samples e[0] and e[1]
go with w[0] and w[8]. Even word bits come from the even slicer and odd bits
from the odd slicer. The pair is assembled on the CK1G75 edge that lies
between two CK875 edges, so the word seen by CK875 is steady for one CK1G75
period on either side of its edge.

8.2 Ports
---------

The ports of ``rx14_ctrl`` are listed below in their declared order.

=========  ===  =====  =====================================================
Port       Dir  Width  Function
=========  ===  =====  =====================================================
ck1g75     in   1      1.75 GHz capture clock from the lane
ck875      in   1      875 MHz word clock, rising with every other CK1G75 edge
rst        in   1      lane reset RST, active high
d          in   8      D[7:0] from the deserializer, D[0] earliest
err        in   1      ERR, taken with D[0]
psel       in   1      bus select
penable    in   1      bus access phase
pwrite     in   1      bus write
paddr      in   6      byte address, bits 1:0 ignored
pwdata     in   32     bus write data
prdata     out  32     bus read data
pready     out  1      tied high
boost      out  3      BOOST[2:0]
tap        out  6      TAP[5:0]
thr        out  8      THR[7:0]
trime      out  7      TRIME[6:0], two's complement
trimo      out  7      TRIMO[6:0], two's complement
trimx      out  7      TRIMX[6:0], two's complement
cal        out  1      CAL
dcocen     out  1      DCOCEN
step       out  3      sequencer step (table in 8.4)
status     out  4      status code (table in 8.4)
prbs       out  16     PRBS7 generator word, bit 0 first
=========  ===  =====  =====================================================

8.3 Registers
-------------

The registers are 32 bits wide at the byte addresses below. Bits not listed
read as 0, and writes to read-only registers are ignored. The bus runs on
CK875 with no wait states. Read data is loaded in the setup phase and again in
the access phase, so it is valid in the access phase and holds after the
transfer. A write takes effect at the end of its access phase.

=======  =======  ======  ==================================================
Address  Name     Access  Fields (reset value)
=======  =======  ======  ==================================================
0x00     CTRL     RW      [0] halt (0), [1] restart (self-clearing, reads 0),
                          [2] override (0)
0x04     STATUS   RO      [2:0] step, [7:4] status, [9:8] slicer of the trim,
                          [10] error-trim limit
0x08     MODEL    RW      [2:0] boost, [13:8] tap, [23:16] thr (all 0)
0x0C     OVR      RW      [2:0] boost, [13:8] tap, [23:16] thr, [24] cal,
                          [25] dcocen (all 0)
0x10     OVRTRIM  RW      [6:0] trime, [14:8] trimo, [22:16] trimx (all 0)
0x14     CODES    RO      [2:0] boost, [13:8] tap, [23:16] thr, [24] cal,
                          [25] dcocen, as driven
0x18     TRIMS    RO      [6:0] trime, [14:8] trimo, [22:16] trimx, as driven
0x1C     LMS      RW      [3:0] THR_SHIFT (2), [11:8] TAP_SHIFT (3),
                          [23:16] REVERSALS (6)
0x20     BOTH     RW      [15:0] BOTH words (6000)
0x24     VOTE     RW      [11:0] VOTE words (1023)
0x28     ERRCNT   RO      checker mismatches, saturating at 2^32 - 1
0x2C     BITCNT   RO      checker bits, saturating at 2^32 - 1
0x30     CHKCTL   RW      [0] clears ERRCNT and BITCNT (self-clearing, reads 0)
=======  =======  ======  ==================================================

With CTRL.override set, every code output is taken from OVR and OVRTRIM
instead of the sequencer, which keeps running. MODEL must be written before
the sequencer reaches EQUALIZE. The trims in STATUS[9:8] are numbered 0 for
the even slicer, 1 for the odd slicer and 2 for the error slicer, and the
field keeps its value after TRIM. STATUS[10] is set when the error slicer's
final trim is -64 or +63, and it is cleared by RST and CTRL.restart only.

8.4 Sequencer
-------------

The sequencer steps through the table below, one word a CK875 cycle. A step
that ends on a condition and misses it within its limit, or ends at a code
limit, enters STOP with a failure status, and the codes then hold. The
registers can still be read and written in STOP.

====  ========  ===========================================  ================
Step  Name      Codes and action                             Words
====  ========  ===========================================  ================
0     RESET     all codes 0, CAL 0, DCOCEN 0                 16
1     SETTLE    DCOCEN 1                                     2^19 exactly
2     TRIM      CAL 1, tap and threshold 0, trim search of   3500 + 3 x 7198
                even, odd and error slicer in turn           at VOTE = 1023
3     EQUALIZE  CAL 0, boost, tap and threshold from MODEL,  65536 at most
                then LMS
4     CHECK     PRBS7 checker counts                         no end
5     STOP      codes hold                                   no end
====  ========  ===========================================  ================

The status codes are listed below. Status 0 is shown while the sequence runs
and in CHECK.

====  ======================================================================
Code  Meaning
====  ======================================================================
0     running or passed
1     TRIM time-out, 8192 words for one slicer
2     TRIM code limit, a data slicer's final trim at -64 or +63
3     EQUALIZE time-out, 65536 words from EQUALIZE entry
4     threshold at 0 or 255 after convergence
5     tap at 63 after convergence
6     stopped by CTRL.halt
====  ======================================================================

RESET lasts 16 words after the release of RST, which adds two words of
synchroniser and one of output flop before the step output leaves 0. Writing
CTRL.restart returns the sequencer to RESET from any step with status 0, and
clears the trims and the LMS. CTRL.halt stops the sequence with status 6 from
any step but STOP. It stays set until it is written 0, so a write of 0x2 to
CTRL both clears it and restarts. ERRCNT and BITCNT are cleared by RST and
CHKCTL only.

8.5 Offset Trim
---------------

TRIM raises CAL and waits 3500 words before the first vote, which covers five
time constants of the offset loop. Each slicer is then searched in 7 trials,
MSB first, on the offset-binary code (trim + 64), which starts at 64. Every
trial holds its code for 4 words and then votes over VOTE words. The data
slicers give 8 samples a word and the error slicer 2. A slicer reads a one
when its input is positive, and a higher trim code raises its trip point. A
trial bit is therefore kept when the slicer still reads more ones than
zeros, and cleared on a tie or a majority of zeros. The final code is the
highest trim at which the slicer still reads a majority of ones.

A data slicer's final trim of -64 or +63 stops the sequence with status 2 as
soon as that slicer ends. The error slicer's final trim at -64 or +63 sets
STATUS[10], and the sequence goes on to EQUALIZE, because the threshold LMS
takes up the error slicer's remaining offset by moving its own code.

A trial takes VOTE + 5 words, and a slicer's search ends 7 x (VOTE + 5) + 1
words after its start. The next slicer starts one word later, so TRIM lasts
3500 + 3 x (7 x (VOTE + 5) + 2) words, 25094 at the default VOTE of 1023
(every bring-up of the logic bench in section 8.8). The time-out is 8192
words a slicer, which leaves the default vote 995 words of margin. A VOTE of
up to 1165 words ends within it, and 1166 words or more runs into it with
status 1 (directed Icarus test tests/logic/seq_smoke_tb.sv, which pytest
runs in every CI run). The default averages the slicers' noise to well
under one trim step.

8.6 Tap and Threshold Adaptation
--------------------------------

EQUALIZE clears CAL and loads boost, tap and threshold from MODEL in the same
word. No LMS step is taken in the first 3500 words after that CAL change.
Error samples are used on data ones only, e[0] when w[0] is 1 and e[1] when
w[8] is 1, with e = +1 for ERR = 1 and -1 otherwise. The update rules are
listed below, with d(n-1) = +1 for a one and -1 for a zero.

==========  ==============  ==============================================
Code        Accumulator     Previous bit d(n-1)
==========  ==============  ==============================================
threshold   += e            not used
tap         += e x d(n-1)   w[15] of the previous word for w[0], w[7] for w[8]
==========  ==============  ==============================================

A code moves by one once its accumulator reaches +2^shift or -2^shift
(THR_SHIFT and TAP_SHIFT), and the accumulator is then cleared. Codes
saturate at 0 and 63 for the tap and at 0 and 255 for the threshold. The
threshold adapts alone until the direction of its steps has reversed
REVERSALS times, and then tap and threshold adapt together for BOTH words,
at the end of which the loop has converged. Because the sign-sign loop
dithers the threshold over a few codes, the threshold is then set to the
rounded mean of its codes over the last 1024 words of that joint phase (a
BOTH of fewer than 1024 words keeps the last code). The codes are then
judged: a threshold at 0 or 255 gives status 4 and a tap at 63 status 5, in
that order. A tap at 0 is a legitimate result and the sequence goes on to
CHECK. A threshold that never reverses (for instance one pinned at a limit)
runs into the EQUALIZE time-out.

8.7 PRBS7
---------

The generator runs from RST release on x^7 + x^6 + 1 with seed 0x7F and
outputs 16 bits a word, bit 0 first, so the first word is 0x207F. The checker
predicts every received bit as b[n-6] xor b[n-7] from the received stream, so
it locks within 7 bits of any PRBS7 phase. It counts in CHECK only. One wrong
bit gives three mismatches (its own and those of the two bits it predicts),
so ERRCNT is three times the number of isolated bit errors.

8.8 Logic Bench
---------------

The logic bench (``python3 benches/logic.py``) is a Verilator build of the
logic whose testbench feeds D[7:0] and ERR from the model's word-level entry
through DPI-C and applies the logic's codes, trims and CAL to the model as
they change. It runs on each corner's model parameters, which
``make logic_cases`` writes into tests/cases/logic from the model bench, with
1 mV rms input-referred noise and seed 1. Through RESET and SETTLE, where the
logic reads no data, the bench feeds the transmitted PRBS7 bits and runs the
model only from TRIM on. Two assertions on the outputs run in every case:
SETTLE must hold DCOCEN high for at least 2^19 words before CAL first rises,
and no trim, tap or threshold code may change within 3500 words of a change
of CAL.

Every bring-up must reach CHECK with status 0, take exactly the TRIM words of
section 8.5, end EQUALIZE on its condition, place every trim within one code
of the model's 50 % vote crossing (exactly at the end code for a slicer
beyond the trim range), place the tap and threshold within two codes of the
model's own LMS equilibrium and count no error in at least 10^5 bits.
STATUS[10] must be set exactly when the model's trim table leaves the error
slicer's offset beyond its range, and the threshold's equilibrium is then
moved by the offset that the trim leaves. The bring-up cases are listed
below.

===============  ========  ====================  ===========================
Case             Corners   Offsets e / o / x     STATUS[10] and error trim
===============  ========  ====================  ===========================
bringup          all four  +15, -12, +9 mV       clear, at the vote crossing
error_offset     all four  +15, -12, +60 mV      as the model's trim table
                                                 gives
error_limit      tt        +15, -12, +150 mV     set, trim at +63
threshold_reach  ss_cold   +15, -12, +9 mV, and  clear, at the vote crossing
                           +20 mV on the error
                           slicer at EQUALIZE
                           entry
threshold_far    all four  +15, -12, +9 mV,      clear, at the vote crossing
                           threshold from 0
===============  ========  ====================  ===========================

The bring-up at each corner's parameters is listed below, from the logic
bench (model, ``signoff sim signoff/lane.toml logic`` on the design of
commit d2fa2bb) on the logic cases that tools/logic_cases.py wrote from the
model bench of the sign-off run of d2fa2bb, with the model's own LMS
equilibrium in parentheses and the model's 50 % vote crossing of each trim.

=======  =====  =====  =========  ===============  ====================  =====  ========  ======  ======
Corner   Boost  Tap    THR        Trims e / o / x  Crossing              TRIM   EQUALIZE  Bits    Errors
=======  =====  =====  =========  ===============  ====================  =====  ========  ======  ======
tt       5      2 (2)  150 (150)  10 / -9 / 6      10.2 / -8.2 / 6.3     25094  9593      100144  0
ss_hot   4      2 (2)  149 (149)  11 / -10 / 7     11.6 / -9.4 / 7.1     25094  9574      100144  0
ss_cold  5      2 (2)  146 (146)  13 / -11 / 8     13.2 / -10.5 / 8.1    25094  9593      100144  0
ff_cold  4      2 (2)  150 (150)  9 / -8 / 6       9.1 / -7.4 / 5.6      25094  9579      100144  0
=======  =====  =====  =========  ===============  ====================  =====  ========  ======  ======

The error slicer at +60 mV reached CHECK with status 0 at every corner, its
trim inside the range at 40, 46, 52 and 36 (tt, ss_hot, ss_cold, ff_cold)
against crossings of 40.7, 46.0, 52.4 and 36.2, with STATUS[10] clear. With
+150 mV on the error slicer at tt the trim ended at +63, STATUS[10] was set,
56.0 mV was left, and the threshold settled at 195 against 195.5 expected,
with no error in 100144 bits. With 20 mV added to the error slicer after
its trim at the ss_cold parameters (threshold_reach), EQUALIZE ended on its
own condition after 9659 words with status 0, and the threshold settled at
166 against 165.7 expected, 20 codes above the bring-up and far inside its
range. A threshold started at code 0 (threshold_far) reached its
equilibrium at every corner within 10216 to 10237 words of EQUALIZE. The
bench ran 19 cases with 0 failed checks in 164 CPU seconds, and the reset
test found 0 unknown output bits.

The other cases run at the tt parameters. With +200 mV on the odd slicer,
well beyond the trim range of every corner, TRIM stops with status 2 and the
odd trim at +63, STATUS[9:8] names the odd slicer, STATUS[10] stays clear,
and every register still reads back. Both clocks stopped and RST pulsed
during TRIM and during EQUALIZE restart the logic from RESET, and it runs
into TRIM again once the clocks run. A threshold held away from its
equilibrium runs into the EQUALIZE time-out after exactly 65536 words
(status 3), and the register case checks every reset value, read-back,
override (trims -64, +63 and -5), halt and restart. The Icarus reset test
finds no unknown output bit after reset. The logic fault ``lms_cal_wait``,
which starts the LMS without the wait after CAL falls, must fail the bench,
and it failed 5783 checks in the fault run of the sign-off.

9 Offset and Mismatch
=====================

The mismatch benches draw a threshold offset (delvtrand) for every
transistor from 20 fixed seeds, with a sigma of 20 mV / sqrt(fins), and run
one sample a seed. The kit has no mismatch models, so the draws are the
bench's own, the same for a device in every deck of a seed.

9.1 Offset Loop
---------------

The ``dcoc`` bench seeds the gain stage, the offset loop and both summers
as load, holds the input at zero through the CTLE's output resistance, and
takes the gain stage's output offset from the operating point with CAL
released, the loop's low-frequency corner from an AC run with the loop
closed, and the operating point again with CAL asserted. The CAL shift is
the change of each summer's output between the two operating points, the
offset that the trim sees under CAL and that operation does not.

The worst of the seeds at each corner is listed below, from the schematic,
with the spread of the CAL shift over the seeds at the worse summer.

=======  ===========  ================  ================  ===============  ===============  =====
Corner   Offset (mV)  Corner min (MHz)  Corner max (MHz)  CAL shift sigma  CAL shift worst  Seeds
                                                          (mV)             (mV)
=======  ===========  ================  ================  ===============  ===============  =====
tt       3.54         0.400             0.517             0.31             0.71             20
ss_hot   3.51         0.241             0.283             0.23             0.56             20
ss_cold  3.58         0.297             0.414             0.34             0.76             20
ff_cold  3.60         0.607             0.773             0.55             1.33             20
=======  ===========  ================  ================  ===============  ===============  =====

With the former single preamplifier the CAL shift was 1.4 to 2.7 mV sigma at
the summer output and the corner spanned 0.204 to 0.896 MHz over the corners
and seeds (design notes).

9.2 Slicer Trim
---------------

The ``slicer`` bench places the data slicer and then the error slicer, each
with its threshold DAC and input source resistance, and finds the trip point
at each trim code by a bracketing search of single clock edges from the
operating point, to 1/32 mV. The inputs sit at the summer's own output
common mode, read from a summer at tap 0 under the gain stage's largest
output, and THZ, THP and THN come from the DAC, as in the lane, because the
trim's weight follows the common mode of both pairs. In CI it measures 34 codes: both ends with
their neighbours and both codes of every carry of bits 3 to 6 of the
offset-binary code, where a binary-weighted trim has its largest weight
errors. ``make wire2x`` sweeps all 128 codes. A post script judges the trip
table: the range about code 0 on the shorter side, the largest and smallest
step between adjacent codes measured, and monotonicity over the codes
measured.

The figures at each corner are listed below, the worse of the two slicers,
from the schematic, with the input common mode that the bench read from its
summer.

=======  ================  ============  =============  =========  ===============  ==========
Corner   Range (mV)        Largest step  Smallest step  Monotonic  Clock to output  Input CM
                           (mV)          (mV)                      (ps)             (mV)
=======  ================  ============  =============  =========  ===============  ==========
tt       -104.0 / +102.2   1.77          1.58           1          20.9             492.6
ss_hot   -91.3 / +89.8     1.53          1.36           1          26.1             441.2
ss_cold  -77.2 / +75.9     1.28          1.17           1          23.9             491.4
ff_cold  -122.3 / +120.1   2.171         1.83           1          17.7             495.8
=======  ================  ============  =============  =========  ===============  ==========

Row ``trim_step`` is missed at ff_cold and the reach at ss_cold keeps 0.9
mV to row ``trim_range``. The trim's weight follows the overdrive of both
pairs, so it is largest at ff_cold and smallest at ss_cold, and its steps
grow by about 18 % from code 0 to the ends. Four attempts on the trim are
recorded in the trim-step attempts document. The one that met both rows
put a 60 ohm resistor under the tail switch, and at ss_hot its decision
still followed a reversal of the input 37.7 ps after the CK0 crossing, so
it was not kept.

A full sweep of all 128 codes at tt and ss_hot, on the design work's trim
with 40 fixed fins, gave the same range as the reduced set, steps of 1.52 to
1.74 mV at tt and 1.26 to 1.40 mV at ss_hot, and no carry that stands out,
because the steps grow smoothly by 10 to 15 % from code 0 towards both ends.
The trim as built is swept over all 128 codes with doubled wire loads in
section 10, in the run of f483e20 with the former bench.
The steps are measured without mismatch. Under the offset bench's mismatch
the trim lands up to 4.2 mV from its slicer's own offset (ff_cold), about
two steps, because the capacitor of the most significant bit and the sum of
the others differ by their seeded thresholds at the carry across code 0.

9.3 Slicer Offset after Trim
----------------------------

The ``offset`` bench seeds every transistor of the front end and the DFE
(20 fixed seeds) and runs the logic's trim search on the transistors. It
first characterizes the blocks and fits the model as the model and lane
benches do, and every deck then runs at the boost code that the model
chooses for the corner. With CAL asserted, the offset loop running and the
tap and THR at code 0, each slicer's 7-bit trim is searched in seven trials,
MSB first on the offset-binary code from its middle, and a trial bit is
kept while the slicer reads a one. The transistors are noiseless, so one
clock edge stands for the logic's vote, with the other phase resting on a
one.

Each slicer's trip point at its final code is then found for both resting
states of the other phase. A bench current from one summer output into the
other moves the summer level either way, and probes are added until the
line through two edges adjacent in level crosses zero between them. A trip
point that six rounds do not bracket fails the bench. The residual is the
trip point averaged over the two resting states, less the summer's
zero-input level in operation (CAL released, both tap signs) at tap codes
0, 24, 48 and 63. The tap shift is the largest spread over the seeds of the
summer's zero-input level at tap 24, 48 or 63 against tap 0, and the CAL
shift is the spread of that level under CAL against operation at tap 0. The
bench stops after five seeds where the residual at tap 0 exceeds 40 mV,
which only a broken trim gives.

The figures at each corner are listed below, from the schematic. The worst
is over 20 seeds, three slicers and the four tap codes.

=======  =====  ==========  =====  ======  ======  ======  ===========  ===========  ========  ==========  ===========
Corner   Boost  Worst (mV)  Tap 0  Tap 24  Tap 48  Tap 63  Tap shift    CAL shift    Max code  At limit    Summer gain
                                                           sigma (mV)   sigma (mV)             data/error
=======  =====  ==========  =====  ======  ======  ======  ===========  ===========  ========  ==========  ===========
tt       5      2.93        2.89   2.85    2.88    2.93    0.14         0.37         24        0 / 0       1.76
ss_hot   4      3.28        3.00   3.04    3.16    3.28    0.32         0.26         24        0 / 0       1.53
ss_cold  5      2.24        2.02   2.05    2.10    2.24    0.20         0.39         23        0 / 0       1.57
ff_cold  4      3.33        3.22   3.26    3.30    3.33    0.15         0.72         35        0 / 0       2.55
=======  =====  ==========  =====  ======  ======  ======  ===========  ===========  ========  ==========  ===========

The spread of each share over the seeds (sigma, mV at the slicer input) is
listed below. The slicer's own offset is the largest, and the trim takes it
out whole.

=======================================  =====  ======  =======  =======
Share                                    tt     ss_hot  ss_cold  ff_cold
=======================================  =====  ======  =======  =======
gain stage and loop, through the summer  3.28   2.81    2.90     4.77
summer's own                             4.35   3.78    3.89     6.30
slicer's own at code 0                   11.73  11.73   11.64    13.71
CAL-to-operation shift                   0.37   0.26    0.39     0.72
trim quantization                        0.69   0.56    0.49     0.86
kickback across the phases               0.24   0.20    0.04     0.52
tap shift, tap 0 to 63                   0.14   0.32    0.20     0.15
=======================================  =====  ======  =======  =======

Rows ``slicer_offset``, ``offset_tap_shift``, ``offset_cal_shift`` and
``trim_limit_data`` are met at every corner, and 120 of 120 trip points were
bracketed at each. The residuals of every seed, slicer and tap code are
pictured below (``make offset_plot``).

.. image:: offset_histogram.png

The trip points are taken at the summer's common mode under CAL at tap 0.
The summer's output common mode moves by 4.3 to 9.0 mV between that state
and operation at tap 63 (``summer_cm_shift_mv``), because the tap DAC's cells
follow their drain voltage (design notes), and the bench does not carry that
move into the trip points. By the trim's weight against common mode of
design review finding Q2 it is about 2 % of the trim's correction, under
1 mV at the largest trim code of 35.

9.4 CAL Leak
------------

The ``cal_leak`` bench runs the transmitter and channel with PRBS7 at the
pads, the front end with CAL asserted and the offset loop running at boost
code 7 (the most high-frequency gain ahead of the turned-off pair), and both
summers at tap 0 with their slicers held in precharge. Over one PRBS7 period
after the data arrives it takes the peak-to-peak of the summer outputs.

The leak at each corner is listed below, from the schematic.

=======  ===========  ===========  ======================
Corner   Pads (mVpp)  Leak (mVpp)  Largest excursion (mV)
=======  ===========  ===========  ======================
tt       663          0.0149       0.0087
ss_hot   707          0.0100       0.0054
ss_cold  612          0.0024       0.0014
ff_cold  707          0.0381       0.0226
=======  ===========  ===========  ======================


10 Doubled Wire Loads
=====================

No analog block is drawn on ASAP7, so every estimated wire load is doubled
to stand in for the layout (wire_scale 2.0: 0.3 fF on each local net, 2 fF
between blocks and 6 fF on clocks). ``make wire2x`` runs every bench that
carries wire loads once at each corner with a 50 % bench clock, the lane on
the codes that the logic found on the model of the same run, and the slicer
bench over all 128 trim codes. The table below sets the worst corner of
each margin at 1x, from the sign-off run of commit f483e20, beside the worst
corner at 2x, from the runs of make wire2x at the same commit (started six
at a time with the target's own command lines, and tabled by the target).
Every figure is from the schematic except the model rows. The generated
document ``doc/wire2x.rst`` lists every figure at every corner with its
margin.

=========================  ===============  =====================  =====================  ==========
Margin                     Limit            1x, worst corner       2x, worst corner       Change
=========================  ===============  =====================  =====================  ==========
PRBS7 errors (lane)        0                0 of 127, every        0 of 127, every        none
Eye height (lane)          60 mV min        288.1 mV ss_cold       288.2 mV ss_cold       +0.1 mV
Eye width (lane)           0.35 UI min      0.726 UI ss_hot        0.712 UI ss_hot        -0.014 UI
Eye centre (lane)          0.1 UI max       0.032 UI ss_hot        0.041 UI ss_hot        +0.008 UI
Energy (lane, tt)          1.5 pJ/bit max   0.343 pJ/bit           0.354 pJ/bit           +0.011
Model agreement            20 % max         3.0 % ff_cold          4.3 % ss_hot           +1.3 %
Error ratio (lane)         0.2 to 0.8       0.00 ff_cold           0.00 ss_hot, ff_cold   see 12
CTLE peaking               6 dB min         8.17 dB ss_hot         8.15 dB ss_hot         -0.02 dB
Gain bandwidth             11.2 GHz min     16.28 GHz ss_hot       15.16 GHz ss_hot       -1.12 GHz
Gain peaking               3 dB max         2.44 dB ff_cold        1.74 dB ff_cold        -0.70 dB
DFE tap loop               71.4 ps max      29.8 ps ss_hot         37.6 ps ss_hot         +7.9 ps
Clock skew                 1 ps max         0.55 ps ss_hot         0.62 ps ss_hot         +0.08 ps
Clock duty                 48 to 52 %       50.10 % ff_cold        50.08 % ff_cold        -0.02 %
Deserializer words         0 errors         0                      0                      none
Trim step                  2 mV max         1.83 mV ff_cold        1.80 mV ff_cold        -0.03 mV
Trim range                 75 mV min        83.6 mV ss_hot         80.2 mV ss_hot         -3.4 mV
Trim monotonic             1                1                      1 (all 128 codes)      none
THR span                   1.3 min          2.03 ss_cold           2.04 ss_cold           none
THR zero                   +/-5 mV          0.0 mV                 0.0 mV                 none
CAL settling               4 us max         2.46 us ss_hot         2.46 us ss_hot         none
Model eye                  60 mV min        283.8 mV ss_cold       282.5 mV ss_cold       -1.3 mV
Timing margin (model)      0.2 UI min       0.726 UI ss_hot        0.725 UI ss_hot        -0.001 UI
Offset-loop residual       10 mV max        3.60 mV ff_cold        3.60 mV ff_cold        none
Offset-loop corner         1.0 MHz max      0.773 MHz ff_cold      0.773 MHz ff_cold      none
Slicer offset after trim   8 mV max         3.33 mV ff_cold        3.72 mV ff_cold        +0.38 mV
Slicer offset at tap 0     8 mV max (tt)    2.89 mV                2.50 mV                -0.40 mV
Tap and CAL shifts         1 mV sigma max   0.32, 0.72 mV          0.32, 0.72 mV          none
Data trims at a limit      0                0                      0                      none
CAL leak                   1.0 mVpp max     0.038 mVpp ff_cold     0.038 mVpp ff_cold     none
=========================  ===============  =====================  =====================  ==========

The lane keeps every bit and its eye within 10 mV at every corner. The gain
stage loses 5 to 7 % of its bandwidth and its peaking falls, the tap loop
slows by 2.6 to 7.9 ps and the slicers' clock to output by 1.2 to 2.3 ps,
with every block row still met. The offset loop, the CAL settling, the CAL
leak and the tap and CAL shifts do not move, because they are taken at DC
or well below a gigahertz. The slicer offset after the trim stays under
3.8 mV at every corner, with no trim at a limit, and the trim is monotonic
over all 128 codes at every corner.

Two margins fall by more than a quarter, and neither closes. The trim range
narrows by 3.4 to 4.1 mV a side, because the added wire capacitance on the
integrating nodes dilutes the trim capacitors, and at ss_hot it keeps
5.2 mV of its 8.6 mV margin (design notes). The error ratio moves between 0
and 1 at ss_hot and ss_cold, stays at 0 at ff_cold and rises from 0.14 to
0.71 at tt, which is the fixed-code quantization of the open row
``err_ratio``. The sweep's 52 runs took 137.6 CPU minutes.

11 Logic Implementation
=======================

11.1 Flow
---------

The logic is placed and routed by the kit's stock OpenROAD-flow-scripts
asap7 platform from the same RTL that the logic bench and the lane use
(rtl/, top rx14_ctrl, default parameters). ``flow/run.sh`` runs the flow's
own Makefile on ``flow/config.mk`` and ``flow/constraint.sdc`` into a run
folder, and ``make flow`` runs it into build/flow. Synthesis reads the
SystemVerilog through slang at the slow corner. Every later step loads the
slow and fast libraries together, so repair sees setup at the slow corner
and hold, with a 10 ps margin, at the fast one. The platform's adder map is
left out, because it leaves 32-bit ripple carries in the checker counters
that miss the slow corner by 0.8 ns, and ABC builds the carries instead.
The core is placed at 40 % utilisation with one site of padding either side
of each cell, which shortens the router's pin-access analysis fourfold. The
flow takes every core of the machine, because the router's wall time falls
with its thread count while its CPU time does not.

11.2 Constraints
----------------

The constraints are in ps and fF and are listed below. A 5 % derate (0.95
early, 1.05 late) applies at both corners.

===================  ==========================================================
Item                 Constraint
===================  ==========================================================
CK1G75               571.43 ps on port ck1g75, the capture clock
CK875                1142.86 ps on port ck875, source latency 45 ps (one
                     divider delay after CK1G75)
D[7:0], ERR          from the deserializer's flops on the CK1G75 fall, input
                     delay 20 to 90 ps after that edge
CK1G75 to CK875      pair registers into the word registers, hold checked
                     against the next CK1G75 edge
APB inputs           5 to 35 % of a CK875 period
Outputs              0 to 30 % of a CK875 period, 4 fF load
RST                  asynchronous assertion, release within one CK1G75
                     period, no hold check
Drivers              BUFx4 on the clocks, BUFx2 on the other inputs
===================  ==========================================================

11.3 Results
------------

The flow bench (``python3 benches/flow.py``) runs the flow in its own folder,
then times the final layout with its extracted parasitics in a session of
its own at both corners, with the committed constraints, and reads the
router's rule markers and the antenna check. It prints ``violations``, the
sum of the routing-rule markers left by detailed routing, the antenna
violations and the maximum slew, capacitance and fanout violations at either
corner, and the worst setup and hold slack over both corners. A missing
report, an unparsed line or a flow that stops fails the bench. The figures
below are from the flow bench in the sign-off run of commit f483e20, on the
routed layout.

=====================  ===========  ===========  ========
Figure                 Slow corner  Fast corner  Limit
=====================  ===========  ===========  ========
Setup slack (ns)       0.032        0.194        0 min
Hold slack (ns)        0.028        0.021        0 min
Routing markers        0                         0
Antenna violations     0                         0
Slew, cap, fanout      0            0            0
=====================  ===========  ===========  ========

The routed block holds 4278 cells in 514.7 um2 of cell area at 45 %
utilisation. Its flip-flops with a reset have asynchronous set and reset,
each with a tie cell on its unused set pin, because the library has no flop
with a reset alone, so the datapath flops that are written before they are
read carry no reset (section 8.1). The flow run of the sign-off took 20.6
CPU minutes on eight threads. In the sign-off run of commit 0533c0d it had
run on one thread in 14.5 CPU minutes, because the sign-off sets
OMP_NUM_THREADS to 1, which the flow's core count then followed, and it
alone set that run's 25.4 minutes of spec checks (design notes). The routed
layout of the sign-off run of f483e20 is pictured below (tools/plot_layout.py,
as ``make flow_plot`` runs it, on that run's flow folder, layers M2 to M7,
the power grid on M5 and M6 included).

.. image:: flow_routed.png

The flow sets OMP_WAIT_POLICY to PASSIVE, so idle threads sleep, because
spinning threads made global placement take four times its elapsed time in
CPU time. In the sign-off run of 9ef6292 the routed block held 4585 cells
in 552.6 um2 at 45 % utilisation, with 0.039 ns of setup and 0.020 ns of
hold slack, and the flow bench took 32.3 CPU minutes, 25.9 of them in
detailed routing.

The layout fault ``flow_route_passes`` stops detailed routing after its
first pass, a slip made to shorten the flow. It left 1029 routing-rule
markers in the fault run of the sign-off of 9ef6292, with timing still met,
and must fail row ``flow_violations``. It took 17.1 CPU minutes, and the
four faults 7.3 minutes.

12 Open Items
=============

Every row not yet met and every part not yet built is listed in
``signoff/pending``, which CI prints. The open points of this datasheet are
listed below.

- Row ``err_ratio`` is missed at tt, ss_cold and ff_cold (section 6.1).
  The ones after a zero sit 4 to 10 mV above those after a one, a gap that
  the model does not show, and the threshold that the logic finds on the
  model lands up to 7 mV from it. Five attempts and the cluster analysis
  are recorded in the error-ratio attempts document.
- Row ``trim_step`` is missed at ff_cold, 2.171 mV against 2.0, with the
  slicer inputs at the summer's common mode (section 9.2). Four attempts
  are recorded in the trim-step attempts document.
- The summer's output common mode moves by up to 10.6 mV over the tap codes
  at ss_hot, and the offset bench takes its trip points at the common mode
  under CAL (section 9.3).
- Under mismatch the slicer trim lands up to 4.1 mV from its slicer's own
  offset at ff_cold, about two steps, at the carry across code 0
  (section 9.2).
- The gain stage's mid-band gain follows res_scale and falls to 1.65 dB at
  ss, 105 C, 0.665 V with low resistance, where the lane still gave
  232 mV (section 6.4).
- The trim's reach at ss, -40 C, 0.665 V with high resistance and its
  largest step at ff, 105 C, 0.665 V with low resistance each keep under
  1 % to their rows (section 6.4).
- With the offset loop disabled the stage loses 1.6 dB (design notes).
- The whole .ci/run of commit 9ef6292 took 39.3 minutes and 262.1 CPU
  minutes, against about 30 minutes and 180 CPU minutes (lane-cost
  attempts document, section 11). ``make wire2x`` and ``make crossed`` were
  not run on the 8-bit threshold DAC.
