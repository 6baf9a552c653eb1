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
