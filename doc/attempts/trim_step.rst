===================
Trim Step Attempts
===================

Largest step between adjacent slicer trim codes, data and error slicers

1 Row
=====

The slicer bench probes the trip point of the data and the error slicer at
the ends and carries of the 7-bit trim, and row ``trim_step`` holds the
largest step between adjacent codes at 2 mV at every corner, beside
``trim_range`` (reach about code 0, the shorter side, at least 75 mV) and
``trim_monotonic``. The bench drives the slicer inputs at the summer's own
output common mode, read from a summer at tap 0, and keeps THZ, THP and THN
on the threshold DAC, as in the lane.

2 Why the Row Is Missed
=======================

The capacitive trim moves nmos capacitors from one integrating node to the
other, and its weight follows the slicer's overdrive, so it is largest at
ff_cold and smallest at ss_cold. It also follows the common mode of both
the input pair and the threshold pair, and the steps grow by about 18 %
from code 0 to the ends. The largest step at ff_cold and the reach at
ss_cold therefore pull against each other, and more fixed capacitance lowers
both alike. With the design kept, the bench gives the figures below (runs
build/lead/v_slicer_CORNER, schematic).

=======  ==========  ===========  ==========  ================
Corner   Step (mV)   Reach (mV)   Monotonic   Input CM (mV)
=======  ==========  ===========  ==========  ================
tt       1.767       102.2        1           492.6
ss_hot   1.527       89.8         1           441.2
ss_cold  1.278       75.9         1           491.4
ff_cold  2.171       120.1        1           495.8
=======  ==========  ===========  ==========  ================

The former bench set both pairs to THZ and read 2.078 mV at ff_cold, where
the DAC lies 14 mV above the summer output.

3 Attempts
==========

Each attempt changed the slicer schematic and ran the slicer bench at the
corners listed (schematic). Attempts 3 and 4 were also characterized at
ss_hot through the model bench, whose clock deck finds the slicer's
aperture with a 10 mV input that reverses at a time sliding against the
clock.

====  ====================================  =======  =========  ==========  ============================
No.   Change                                Corner   Step (mV)  Reach (mV)  Outcome
====  ====================================  =======  =========  ==========  ============================
1     tail switch 160 fins with 60 ohm      ff_cold  1.890      106.2       clock skew 1.74 ps at
      under it, 50 fixed fins               ss_cold  1.303      78.7        ss_hot against 1.0
2     switch 64 fins, 60 ohm, pairs 14      ff_cold  1.922      109.3       not run further
      fins, 58 fixed fins                   ss_cold  1.328      79.1
3     switch 72 fins, 60 ohm, pairs 14      tt       1.703      100.6       rows met, clock skew 0.81 to
      fins, 62 fixed fins                   ss_hot   1.484      87.6        0.90 ps; at ss_hot a reversal
                                            ss_cold  1.308      78.8        37.7 ps after the CK0
                                            ff_cold  1.860      107.8       crossing still turned the
                                                                            decision, so the latch did
                                                                            not hold
4     as 3 with 30 ohm                      ff_cold  2.060      118.9       missed, and the decision at
                                            ss_cold  1.375      83.1        ss_hot still turned 15.6 ps
                                                                            after the CK0 crossing
====  ====================================  =======  =========  ==========  ============================

Attempts 1 to 3 ran in build/trim/aN_CORNER, attempt 4 in a copy of the
project (slicer bench and model bench at ss_hot). The former design's
aperture at ss_hot is 11.3 ps. A resistor under the tail switch narrows the
spread of the trim's weight between the corners, because it lowers the
pair current where the weight is largest, but it also starves the latch at
ss_hot, 105 C and 0.665 V, where the ss_hot runs show a decision that still
follows the input long after the clock edge.
A stronger switch alone, pmos trim capacitors (50 mV of reach) and a
common-mode network of the DAC that follows the summer (THZ follows
res_scale by 64 mV a unit, the summer by 207 mV) were tried in scratch decks
and dropped. The design kept is the former one, and the row stays open at
ff_cold. A trim whose weight does not follow the overdrive, for example a
current injected at the integrating nodes from a reference that tracks the
pair current, was not built.
