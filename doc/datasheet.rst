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
each summer subtracts the other slice's last decision. An error slicer with a
6-bit threshold DAC samples the even summer. A 1:8 deserializer in
transistors delivers D[7:0] and one error sample at 1.75 GHz, with word
clocks at 1.75 GHz and 875 MHz.

The design is pre-layout, on the kit's predictive BSIM-CMG models. Every
figure in this datasheet names the bench and corner that made it. All of
them come from the schematic, because no block is drawn on ASAP7. Resistors
and capacitors are ideal and follow res_scale and cap_scale. Every local net
carries 0.15 fF, every net between blocks 1 fF and every clock net 3 fF, each
scaled by wire_scale.

2 Pins
======

The lane pins are listed below. Codes are static CMOS levels.

=================================  =====  ==========================================
Pin                                Dir    Function
=================================  =====  ==========================================
RXP, RXN                           in     line inputs at the pads
CKP, CKN                           in     7 GHz clock, 0 and 180 degrees
IREF                               in     50 uA reference current
BOOST[2:0]                         in     CTLE boost code, 7 is the most boost
TAP[5:0]                           in     DFE tap weight
THR[5:0]                           in     error slicer threshold
TRIME[5:0], TRIMO[5:0], TRIMX[5:0] in     slicer offset trims, two's complement
CAL                                in     shorts the gain-stage input for the trim
DCOCEN                             in     offset loop enable
RST                                in     power-on reset of the dividers, active high
D[7:0]                             out    data word at 1.75 GHz, D[0] earliest
ERR                                out    error sample taken with D[0]
CK1G75, CK875                      out    word clocks
VDD, VSS                           power  0.70 V supply
=================================  =====  ==========================================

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

4.3 Gain stage and offset loop
------------------------------

The gain stage has an input pair into node n0, three forward CML stages
n0 to n1 to n2 to n3 and two feedback pairs from n2 to n0 and from n3 to n1.
Its response is H = G A^3 / ((1 + s/w00)((1 + s/w0)^3 + 2 A^2 Af)), where the
n0 pole w00 is not moved by the feedback. CAL shorts the input pair's gates
and moves the input tail onto a dump pair, so the input has no effect. The
offset loop filters the output in 0.84 Mohm and 5 pF and injects a
correcting current into n0. EN low turns the injection off.

4.4 Decision feedback equalizer
-------------------------------

Each summer has a 128-fin main pair on a 0.6 mA tail and a 24-fin tap pair
whose tail is a 6-bit binary DAC of 6 uA units at 2.31 mV a step at tt. An
always-on complement pair takes the unused tap current, so the output common
mode and the supply current do not depend on the tap code. The StrongARM
slicers have 20-fin input and threshold pairs and a binary-weighted
capacitive trim of about 2 mV a step. NOR-type SR latches hold each decision
for a whole clock period and drive the other slice's tap pair.

4.5 Clocking and deserializer
-----------------------------

clk_buf squares the bench clock into complementary CK0 and CK180. The odd
decision is retimed into the CK0 domain, and the bits are demultiplexed 1:2
at 3.5 GHz and again at 1.75 GHz. Three div2 cells reset by RST, which
rst_sync releases on CK0, make the 3.5 GHz, 1.75 GHz and 875 MHz clocks, so
the word alignment is fixed from reset.

5 Results
=========

The figures below come from the schematic, in the whole sign-off run of
commit c57cb69 (``signoff run signoff/lane.toml`` on a clean clone).
Each lane run carries 247 bits of PRBS7 through the channel and the lane in
ngspice, and compares 127 bits after 32 settling bits. A run this short
proves no low error rate, and ngspice's devices are silent in transient, so
the error counts say that these 127 bits were right and nothing more.

5.1 Lane
--------

The lane figures at each corner are listed below. The eye is the worse of the
two summer outputs, and the centre is the distance from the eye centre to the
slicer's sampling instant (negative when the eye centre is earlier).

=====================  ======  ========  ========  ===========  ============
Run                    Errors  Eye (mV)  Eye (UI)  Centre (ps)  Energy (pJ)
=====================  ======  ========  ========  ===========  ============
tt                     0       348.9     0.838     -5.6         0.331
ss_hot                 0       341.0     0.857     -5.5         0.295
ss_cold                0       303.5     0.707     -10.7        0.303
ff_cold                0       375.7     0.813     -0.3         0.356
ss_hot, 48 %, 1 ps     0       341.4     0.856     -6.0         0.295
tt, wire x2            0       348.9     0.836     -5.9         0.342
ss_hot, wire x2        0       340.7     0.839     -6.3         0.305
ss_cold, wire x2       0       303.3     0.691     -11.2        0.312
ff_cold, wire x2       0       371.6     0.816     0.0          0.367
=====================  ======  ========  ========  ===========  ============

Doubling every wire load moves the eye height by at most 4.1 mV (ff_cold),
the eye width by at most 0.018 UI (ss_hot) and the energy by up
to 3.3 %. The mean differential at the lane input over the compared bits is
2.5 to 3.0 mV, under the 10 mV at which the bench stops. The lane latency is
42 bits at every corner. A lane run takes 3.3 to 4.1 CPU seconds a simulated
bit.

5.2 Blocks
----------

The block rows are listed below with the worst corner, and with every wire
load doubled.

=====================  ==============  ===============  ==================
Row                    Limit           Worst            Wire loads x2
=====================  ==============  ===============  ==================
channel_loss           14.0 - 14.5 dB  14.25 dB         (bench material)
channel_pulse          5 %             0.19 %           (bench material)
ctle_peaking           6 dB min        8.21 dB ss_hot   8.18 dB ss_hot
gain_bandwidth         11.2 GHz min    13.87 GHz ss_hot 12.79 GHz ss_hot
gain_peaking           3 dB max        0 dB             0 dB
dfe_loop               71.4 ps max     23.4 ps ss_hot   28.9 ps ss_hot
=====================  ==============  ===============  ==================

The project's own rows are listed below, met at every corner.

=====================  ==============  ===============
Row                    Limit           Worst
=====================  ==============  ===============
dcoc_corner_floor      0.2 MHz min     0.241 MHz ss_hot
dcoc_cal_settle        4 us max        2.50 us ss_hot
deser_words            0               0
clock_skew             1 ps max        0.54 ps ss_hot
clock_duty             48 - 52 %       50.1 % ff_cold
=====================  ==============  ===============

.. image:: channel_loss.png

.. image:: lane_eye_tt.png

6 Bench Settings
================

Until the logic trains the lane on the model, the lane bench drives fixed
codes, listed below with the reason for each.

==============  =======  ===================================================
Setting         Value    Reason
==============  =======  ===================================================
BOOST           5        tallest behavioural eyes lay at boost 3 to 7 with
                         taps of 32 to 64 mV, and boost 5 sits in the middle
TAP             24       about 55 mV at the summer (2.31 mV a step at tt),
                         the behavioural lane's best first post-cursor
THR             32       near the summer's one level, not judged yet
TRIME, TRIMO,   0        no trim, because no mismatch is simulated in the
TRIMX                    lane run
CAL, DCOCEN     0, 1     data mode with the offset loop running
Clock phase     58 ps    CKP rise after the first transmitted bit edge,
                         modulo 142.9 ps. The first transistor run at tt
                         put the eye centre 12 ps before the sampling
                         instant at 70 ps, the behavioural eye centre.
==============  =======  ===================================================

The phase is held at every corner, so the distance from the eye centre to
the sampling instant, printed by the lane bench at each corner, shows how far
a fixed phase drifts over process, supply and temperature.

7 Open Items
============

Every row not yet met and every part not yet built is listed in
``signoff/pending``, which CI prints.
