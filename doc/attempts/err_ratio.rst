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
trip points. The model kept is that of attempt 3, and the row stays open.
