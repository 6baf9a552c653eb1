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

RESULTS

6 Bench Settings
================

Until the logic trains the lane on the model, the lane bench drives fixed
codes, listed below with the reason for each.

SETTINGS

7 Open Items
============

Every row not yet met and every part not yet built is listed in
``signoff/pending``, which CI prints.
