=========================
Slicer Offset Attempts
=========================

Residual decision offset after the trim, worst of 20 mismatch seeds

1 Row
=====

The offset bench seeds every device of the front end and the DFE (sigma
20 mV / sqrt(fins)), runs the logic's trim search on the transistors with
CAL asserted and the tap at code 0, and takes each slicer's residual
decision offset in operation at tap codes 0, 24, 48 and 63. Row
``slicer_offset`` holds the worst of 20 seeds, three slicers and four tap
codes at 8 mV at every corner.

2 Why the Row Is Missed
=======================

Three parts add up after the trim. The summer's complement pair, whose gates
sit at VDD on a shared source, carries the unused tap current into both
loads so that the output common mode does not depend on the tap code. At
high tap codes little current flows through it and it joins OUTP and OUTN,
compressing the summer's own offset, so the offset moves with the tap code
after the trim at tap 0 (sigma 2.9 to 4.5 mV, largest 7.4 mV at tt). The
offset loop settles to a different residual with the input pair turned off
under CAL than in operation, a shift of 1.7 to 3.1 mV sigma at the slicer
that no trim under CAL can see. At ff_cold the slicers' own offset (sigma
20.9 mV at code 0) reaches the end of the trim range, and two error-slicer
trims end at +31. The figures are from the offset bench of the design as
committed with these attempts.

3 Attempts
==========

The attempts are listed below. The first is a whole offset run at every
corner. The others were judged on the operating points that give the tap
shift, at tt, with the seeds and trims of the first, because a whole run
costs 4 to 7 CPU minutes a corner.

=====  ==========================================  ===============================================
No.    Change                                      Result
=====  ==========================================  ===============================================
1      As built: 16-fin complement pair, trim at   residual 10.06 mV (tt), 8.58 (ss_hot),
       tap 0 under CAL                             9.78 (ss_cold), 12.14 (ff_cold); at tap 0
                                                   7.16, 6.21, 6.68, 11.71 mV (sign-off run of
                                                   2a696bb)
2      Complement pair of 4 fins a side            tap shift sigma 1.32 mV, largest 4.26 mV;
                                                   worst residual 8.64 mV at tt (estimate),
                                                   still over 8 mV
3      Complement pair of 64 fins a side (four     tap shift sigma 2.27 mV, largest 7.38 mV, no
       times, as the review proposed)              better, because the pair's conduction, not
                                                   its mismatch, moves the offset; the tap at
                                                   code 63 falls from 147 to 119 mV
4      Complement pair drains to VDD, off the      tap shift sigma 0.17 mV, worst residual
       loads                                       7.24 mV at tt (estimate), but the summer
                                                   output common mode moves by about 75 mV
                                                   between tap 0 and tap 63, which the
                                                   threshold DAC's copy of the summer does not
                                                   follow; not taken
=====  ==========================================  ===============================================

4 The Change That Met It
========================

The three causes of section 2 were each removed at their cell, and the
offset bench was rebuilt to judge the result at the lane's own boost code
with every trip point bracketed by its probes. The figures below are from
the offset bench run at every corner on the schematic, with the summer of
commit 9972bf0, the offset loop of commit 489f702 and a working copy of the
slicer with the 63 devices of commit 9fc503a (runs under
build/offset/final_CORNER, before the sign-off run).

=====  ==========================================  ===============================================
No.    Change                                      Result
=====  ==========================================  ===============================================
5      Summer: unused tap current from the         worst residual 2.88 mV (tt), 3.22 (ss_hot),
       midpoint of two 1.1 kohm resistors.         2.13 (ss_cold), 3.25 (ff_cold); tap shift
       Offset loop: second preamplifier stage on   sigma 0.14 to 0.32 mV, CAL shift sigma 0.27
       a constant-gm bias, loop gain 50 to 101.    to 0.72 mV; no trim at a limit; met
       Slicer: 7-bit nmos capacitor trim of 82 to
       105 mV a side
=====  ==========================================  ===============================================

The sign-off figures are in the datasheet, section 9.3.

5 What Was Judged Before
========================

Moving the unused tap current off the loads (attempt 4) removed the tap
shift, but the summer then needed a common-mode loop or a threshold DAC that
followed the tap code, which the midpoint resistors of attempt 5 avoid. The
CAL shift needed the offset loop's gain raised, because a CAL that leaves
the input pair biased reopens the CAL leak. The trim range had to reach past
the slicers' own offset at ff_cold. Each is a change to a cell that every
lane row rests on, and all three were made in attempt 5.
