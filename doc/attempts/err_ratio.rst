=====================
Error Ratio Attempts
=====================

Share of error samples on data ones at the model's threshold code

1 Row
=====

The error latch of the even slice is read at every CK0 edge of the 127
compared bits, about 31 data ones a run, and the row ``err_ratio`` holds the
share of ones with ERR = 1 between 0.2 and 0.8 at every corner. The
threshold code is the equilibrium of the model's sign-sign LMS, and the
transistor lane runs with it.

2 Why the Row Is Hard to Meet
=============================

The gain stage and the summer limit, so at the sampling instant every data
one of a lane run lies within 5 to 9 mV of the others (185 to 191 mV at
ss_cold, 197 to 201 mV at ff_cold). A threshold step is 5 to 9 mV at the
summer output. At a fixed code the share is therefore 0 or 1 unless a trip
point falls inside the band of ones, and a model that places the threshold
within one step of the one level still gives 0 or 1 at most corners. The
logic's LMS dithers between two codes, which the fixed code of a lane run
cannot show. A finer step near the one level, or a dithered threshold in
the lane run, would meet the row. Neither is built.

3 Attempts
==========

Each attempt below is one lane run at each of two corners, on the schematic,
with the model's codes and phase (``signoff sim signoff/lane.toml lane
--corner CORNER --at wire_scale=1.0 --at clock_duty=0.5 --at
clock_skew_ps=0.0``). The margin is the transistors' median one level at the
sampling instant less the trip point at the model's code.

====  ==================================================  =======  ====  =========  ===========  ==============
No.   Model                                               Corner   THR   err_ratio  Margin (mV)  Eye centre (UI)
====  ==================================================  =======  ====  =========  ===========  ==============
1     small-signal fits, trip points of the error         ss_cold  39    0          -11.1        0.089
      slicer alone                                        ff_cold  33    0          -41.3        0.115
2     latency and summer pole fitted to the swing run     ss_cold  39    0          -13.5        0.036
                                                          ff_cold  32    0          -37.7        0.027
3     trip points with the even data slicer firing        ss_cold  35    1.0        -13.5        0.036
      beside the error slicer                             ff_cold  27    0.43       -37.1        0.027
====  ==================================================  =======  ====  =========  ===========  ==============

Attempt 2 moved the eye centre to within 0.04 UI of the sampling instant,
which attempt 1 missed at ff_cold. Attempt 3 took the data slicer's kickback
on the shared summer output into the trip points. It moved the threshold
code by four and five codes, from a share of 0 to 1 at ss_cold and to 0.43
at ff_cold. The margin in the table is read from the undisturbed summer
waveform, so it does not show the kickback that attempt 3 takes into the
trip points.

4 Attempts with the 8-Bit Threshold DAC
=======================================

Attempts 4 and 5 ran the same lane bench at all four corners with the 8-bit
threshold DAC of 1.0 to 1.6 mV steps and the logic that ends EQUALIZE on
the rounded mean of its threshold codes. The lane bench now also measures
the error slicer's trip point at the lane's threshold and trim codes, with
the even summer of the lane's DFE driven at DC and the data slicer firing
on the same edge (``trip_mv``), and the margin is the median one level at
the sampling instant less that trip point. ``model_trip_mv`` is the model's
table at the same code. Attempt 4 took the model's trip points through
414 ohm from an ideal source (runs build/lead/l8_CORNER of commit a78b323's
design), attempt 5 moved the table onto trip points probed through a summer
at codes 96, 128 and 152 (runs build/lead/l10_CORNER, commit 23ac066 with
the DAC of a78b323).

====  =======  ====  =========  =============  ============  ===========
No.   Corner   THR   err_ratio  trip_mv (mV)   model (mV)    Margin (mV)
====  =======  ====  =========  =============  ============  ===========
4     tt       157   0          181.5          181.6         -2.4
      ss_hot   161   0          193.5          188.0         -7.4
      ss_cold  154   0          154.6          148.0         -8.5
      ff_cold  154   0.29       207.9          215.7         -0.5
5     tt       151   0          180.4          182.2         -1.2
      ss_hot   149   0.61       185.7          187.1         +0.3
      ss_cold  146   0          151.7          147.9         -4.2
      ff_cold  151   0          214.2          215.1         -6.7
====  =======  ====  =========  =============  ============  ===========

Each attempt met the row at one corner. The ones at the sampling instant
fall in two clusters, those after a one within 1 mV of each other and those
after a zero 3 to 10 mV higher, and the median sits at the top of the lower
cluster. A share between 0.2 and 0.8 therefore needs the trip point inside
the gap above the lower cluster. Attempt 5 brought the model's table to
within 0.9 to 3.8 mV of the lane's trip point, but the threshold that the
logic's LMS settles on the model still lands 1 to 7 mV from the transistors'
lower cluster, because the model's ones do not show the clusters: its ones
after a zero lie within 2 mV of the others. At tt the trip point of attempt
5 sits 1.8 mV under the upper cluster and still no one fired the error
slicer, so the lane's effective trip point is also some 2 mV above the DC
probe's there, which neither the probe nor the model's first-edge trip
points show. Closing the row needs the summer's tap response in limiting in
the model and a trip point taken in steady clocking, neither of which is
built. The model kept is that of attempt 5, and the row stays open.

5 Ones Split by the Bit Before
==============================

The lane bench now prints the median summer level at the sampling instant of
the ones after a one and of the ones after a zero (``one_after_one_mv`` and
``one_after_zero_mv``). The table below holds them for the design of attempt
5 (runs build/lead/base_CORNER of commit 374959e, schematic, one lane run a
corner; the tt and ss_cold figures were read from the runs' own waveforms by
the bench's measurement after the runs). The model's figures come from a
PRBS7 run of the model library on the same run's parameter file, at the
logic's codes and the model's sampling instant, read from the summer
waveform as the lane's are.

=======  ====  ===  =================  =================  ============  ===============  =========
Corner   THR   Tap  Lane after one     Lane after zero    Lane trip     Model after one  err_ratio
                    (mV)               (mV)               (mV)          / zero (mV)
=======  ====  ===  =================  =================  ============  ===============  =========
tt       151   1    178.8              182.9              180.4         179.5 / 176.7    0
ss_hot   149   2    185.9              195.4              185.7         192.5 / 191.4    0.61
ss_cold  146   1    147.4              150.9              151.7         145.7 / 145.4    0
ff_cold  151   2    207.1              215.4              214.2         207.6 / 208.1    0
=======  ====  ===  =================  =================  ============  ===============  =========

The ones after a one lie within 1 mV of each other at every corner. On the
transistors the ones after a zero sit 4.1, 9.5, 3.5 and 8.3 mV above them,
while the model puts them 2.8 mV below to 0.5 mV above. Twice the tap level
at the lane's tap code (1.8 mV a code) accounts for all but -0.1 to 2.3 mV
of the transistors' gap, so the transistors' limiting summer removes the
post-cursor at the one level and the gap is the tap's own, while the model
still shows a post-cursor there and its tap LMS settles on it. At tt and
ff_cold the DC trip point lies 2.5 and 1.2 mV under the ones after a zero
and none of them fired the error slicer, so the trip point in steady
clocking lies higher than the DC probe by at least that much. At ss_hot,
where the DC trip point lies 0.2 mV under the ones after a one, the share is
0.61.

In the sign-off run of commit 9ef6292, whose characterization prints the
DAC levels to more digits, the logic settled at tap 2 at ss_cold, where the
ones after a one sat at 145.9 mV and those after a zero at 152.4 mV, and
the share was 0.07 with the trip point at 151.7 mV. The other corners gave
the figures of the table.

For the row to be met at a fixed code, the model must place the trip point
inside that gap, whose lower edge it matches to within 0.5 to 6.6 mV and
whose upper edge it does not show. Had the model the transistors' limiting,
its tap LMS would settle near tap 0, the clusters would merge within about
1 mV, and the trip point would have to fall inside that band, about 0.5 %
of the one level, against the model's eye error of 1.1 to 4.4 %. The row
stays open. Closing it would need the error slicer's trip point measured in
steady clocking on a toggling summer and the summer's compression of the
post-cursor at the one level in the model. Neither was built, and this
analysis is not counted as an attempt.
