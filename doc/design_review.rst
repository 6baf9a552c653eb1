=========================
RX14 Plan Design Review
=========================

1 Findings
==========

The plan was read by reviewers who had no part in it, who worked concrete
cases through it by hand and reported only faults that they could show. A
second reading of the plan added case S1. Each finding is listed below with
its failing case, its severity, the fix taken and the test or run that covers
it. A finding whose covering part is not built yet names the pending key that
will carry it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The sequencer held the dividers in reset for 16 CK875 cycles, but the
       dividers make CK875, so the count never ended.
     - high
     - The dividers are reset only by the lane input RST, which rst_sync
       releases in step with CK0. The logic never resets them.
     - Lane bench: every run starts the dividers from RST and the words are
       compared. The logic-bench case with stopped clocks is pending under
       ``logic``.
   * - R2
     - A transmitter sitting on its first bit through the operating point
       leaves about 350 mV on the 100 nF coupling capacitors for the whole run.
     - high
     - The bench transmitter holds zero differential through the operating
       point and starts its pattern after it.
     - Lane bench: prints ``input_mean_mv`` over the compared bits and fails
       the run above 10 mV.
   * - R3
     - Sizing the gain stage from the three-pole form leaves out the n0 pole
       and gives about 9.2 GHz for an 11.2 GHz target.
     - high
     - The stage is sized with H = -G A^3 / ((1 + s/w00)((1 + s/w0)^3 + 2 A^2
       Af)) at ss_hot, with 3 dB peaking or less at ff_cold.
     - Gain bench rows ``gain_bandwidth`` and ``gain_peaking`` at every
       corner and with doubled wire loads. The model's fit to the block AC
       response is pending under ``model``.
   * - R4
     - The bench clock was placed at the model's eye centre with no clock
       buffer or slicer aperture, about 20 ps late at ss_hot.
     - high
     - The clock path delay is measured by a block bench and taken out of the
       bench phase.
     - Lane bench: prints ``eye_centre_even_ps`` and ``eye_centre_odd_ps``,
       the distance from the transistor eye centre to the sampling instant.
       The model half is pending under ``model``.
   * - R5
     - CAL at the summer outputs hid the summer mismatch and the offset-loop
       residual, about 39 mV of decision offset with every row passing.
     - high
     - CAL shorts the gain-stage input with the offset loop running and the
       tap at code 0. The trim is plus or minus 64 mV in 2 mV steps.
     - The offset bench that seeds gain stage, offset loop, summer and slicer
       together is pending under ``offset_bench``.
   * - R6
     - SETTLE lasted 4.7 us against a 71 us input common-mode time constant.
     - high
     - SETTLE ends on a count of 2^19 words, five time constants of the
       common-mode settling through the termination reference.
     - Pending under ``logic``, whose bench checks the count.
   * - R7
     - A 66 ps tap loop passes on an exact 50 % clock and fails on a real one,
       whose short half period is 67.5 ps.
     - medium
     - The corners carry clock_duty and clock_skew_ps, and a binding row runs
       the lane at ss_hot with 48 % duty and 1 ps skew.
     - Row ``prbs_clock_error``. The dfe_loop bench measures the loop on the
       same distorted clock and prints ``margin_ps``.
   * - R8
     - A 180-bit run spends its settling bits in channel flight.
     - medium
     - The run lasts the flight time, 32 settling bits, 127 compared bits and
       the deserializer latency.
     - Row ``prbs_bits``.
   * - S1
     - TRIM starts voting while the offset loop still recovers from the CAL
       step. With a 100 kHz loop corner the correction decays over 1400
       words and a 256-word vote picks the wrong half of the trim range.
     - high
     - The offset-loop corner is held between 0.2 and 1.0 MHz at every
       corner, so five time constants are at most 4 us (3500 words). The
       sequencer must wait that long after every change of CAL before it
       votes or runs the LMS.
     - Rows ``dcoc_corner_floor`` (gain bench) and ``dcoc_cal_settle``
       (cal_step bench, the output settling after a CAL step with a 20 mV
       input offset) of the project's configuration, at every corner. The
       wait and its logic-bench case are pending under ``logic``.
