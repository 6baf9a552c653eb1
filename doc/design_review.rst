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
       compared. Logic bench, case ``reset_trim`` and ``reset_equalize``:
       both clocks stop, RST is asserted and released with the clocks
       stopped, and the logic must restart from RESET and run into SETTLE
       once the clocks run again.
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
       corner and with doubled wire loads. The model bench fits the block's
       complex AC response and prints ``gain_fit_db`` and
       ``gain_fit_gd_ps``.
   * - R4
     - The bench clock was placed at the model's eye centre with no clock
       buffer or slicer aperture, about 20 ps late at ss_hot.
     - high
     - The clock path delay is measured by a block bench and taken out of the
       bench phase.
     - The model bench measures the clock-path delay at the corner of the
       run and sets the phase. Row ``eye_centre`` of the lane bench holds the
       transistor eye centre within 0.1 UI of the sampling instant at every
       corner.
   * - R5
     - CAL at the summer outputs hid the summer mismatch and the offset-loop
       residual, about 39 mV of decision offset with every row passing.
     - high
     - CAL shorts the gain-stage input with the offset loop running and the
       tap at code 0. The trim is plus or minus 64 mV in 2 mV steps.
     - The ``offset`` bench seeds every device of the front end and the DFE
       together, runs the trim search on the transistors under CAL and
       reports the residual at the slicer in operation (row
       ``slicer_offset``, open: 8.6 to 12.2 mV over the corners, see P5) and
       each block's share. The ``dcoc`` bench holds the loop's output offset
       (``dcoc_residual``) and corner over 20 seeds.
   * - R6
     - SETTLE lasted 4.7 us against a 71 us input common-mode time constant.
     - high
     - SETTLE ends on a count of 2^19 words, five time constants of the
       common-mode settling through the termination reference.
     - Logic bench: an assertion on the outputs in every case requires at
       least 2^19 words with DCOCEN high from the end of RESET to the first
       rise of CAL (row ``logic_bench``).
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
     - The run lasts the flight time, 16 settling bits (the pulse at the
       pads is under 1 % of its peak 15 bits after it), 127 compared bits and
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
       logic bench asserts in every case that no trim, tap or threshold code
       changes within 3500 words of a change of CAL, and the fault
       ``lms_cal_wait`` (the LMS started without the wait) must fail it.

2 Review of the First Lane
==========================

The first lane, with every block in transistors and no errors in 127 bits at
the four corners, was read as netlists and benches, and its waveforms were
sampled at the slicers' clock edges. The findings are listed below. L1 was
seen in the waveforms, and L2 and L3 began as hand estimates.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The threshold DAC reached 142 mV at 0.665 V, below the smallest one
       sample (152 to 186 mV), so every data one gave ERR = 1 at any code
       and the threshold LMS ran to its limit.
     - high
     - The threshold path was redesigned so that the error slicer's trip
       point at the summer output spans from near 0 to at least 1.3 times
       the largest one level, monotonic in code, at every corner.
     - Rows ``thr_span``, ``thr_zero`` and ``thr_monotonic`` of the ``thr``
       block bench at every corner. The lane bench samples the error latch at
       every CK0 edge and prints ``err_ratio`` and ``one_level_margin_mv``.
       Row ``err_ratio`` is open in the pending list, because the limiting
       summer holds the ones within one threshold step (error-ratio attempts
       document).
   * - L2
     - The summer's dump pair carries (63 - code) tap units into the loads,
       so its mismatch moves the offset with the tap code after the trim
       at tap 0, by up to about 13 mV at 3 sigma.
     - medium
     - The offset bench judges the residual at tap codes 0, 24, 48 and 63,
       and the dump pair is sized or moved off the loads if that misses
       8 mV.
     - The ``offset`` bench judges the residual at tap codes 0, 24, 48 and
       63. The shift was real (sigma 2.9 to 4.5 mV, largest 7.4 mV) and came
       from the complement pair joining the outputs at high codes. The
       summer now draws the unused current from the midpoint of two
       resistors (finding M1), and project row ``offset_tap_shift`` holds
       the shift under 1 mV sigma at every corner.
   * - L3
     - The headroom-worst crossing (ss, -40 C, 0.665 V, passives at 1.15)
       and fast-hot at low supply were never run, nor tap code 63.
     - medium
     - Each block's shortest bench is run at the crossings that the ranges
       allow, with tap code 63 where a block has a tap.
     - ``make crossed`` at four crossings, recorded in
       doc/crossed_corners.rst and the datasheet, with one lane run at the
       crossing of lowest gain.
   * - L4
     - The eye height was read at the widest opening, not where the slicer
       samples.
     - low
     - The lane prints the height at the sampling instant (the CK0 or CK180
       crossing plus the StrongARM aperture) beside the eye height.
     - Lane bench, ``eye_sample_mv``.
   * - L5
     - The slicer trim switched 31 and 32 fins at code -1 and none at code
       0, so the step across zero differed from the others.
     - low
     - The trim loads both integrating nodes equally at every code.
     - Rows ``trim_monotonic`` and ``trim_step`` of the ``slicer`` block
       bench, which sweeps the data and error slicers over all 64 trim codes
       at every corner.
   * - L6
     - The summer limits, so the tap only trades eye height for width and
       a sign-sign LMS drives it to 0. The bench tap of 24 came from a
       linear behavioural lane.
     - medium
     - The model carries the limiting. The gain plan is decided on the
       model and recorded in the datasheet.
     - ``make tap_trade`` runs the lane and the model at tap codes 0 and
       24 at tt. The limiting stays, and the lane runs the tap that the
       logic's LMS reaches on the model (gain plan in the datasheet). The
       logic bench accepts a tap that settles at 0 and fails one pinned at
       63.
   * - C1
     - A lane run cost 3.6 to 4.0 CPU seconds a bit, and the whole CI run
       would pass 250 CPU minutes once the model, logic, mismatch benches
       and faults were added.
     - high
     - The doubled-wire lane rows run at ss_cold only, and the lane's
       simulation cost was cut.
     - The CI script prints its own wall and CPU time: 22.0 minutes and
       149.2 CPU minutes for the sign-off run of 2a696bb with the model, the
       logic, the mismatch benches and three faults. The lane runs at 2.3 to
       2.7 CPU seconds a bit, short of the 2.0 target, with 16 settling bits,
       and the attempts are recorded in the lane-cost attempts document. The
       offset bench (4 to 7 CPU minutes a corner) stops after five seeds on
       a broken trim, and the model fault is judged at tt. With the logic's
       OpenROAD flow and its layout fault the sign-off run of a045eeb took
       178.1 CPU minutes and 34.6 minutes (205.2 and 44.4 for 179ea0c on a
       busier machine): each flow run costs 22 to 31 CPU minutes, 20 to 24
       of them in detailed routing (lane-cost attempts document, section 8).
       With the offset repairs, datapath flops without a reset and the flow
       on every core, the run of f483e20 took 25.7 minutes and 171.1 CPU
       minutes (lane-cost attempts document, section 9).

3 Review of the Changed Plan
============================

The plan with the model, the logic and the mismatch benches was read again
against the findings above, and cases were worked by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - TRIM leaves the tap at 0 and the threshold near 0, so EQUALIZE sees
       e = +1 on every one and hits a code limit within a few words.
     - high
     - EQUALIZE starts from the model's tap and threshold codes and adapts
       the threshold alone until its sign dithers. A limit counts only
       after convergence.
     - Logic bench at each corner's parameters: the bring-up must end
       EQUALIZE on its condition with the tap and threshold within two codes
       of the model's own LMS equilibrium and reach CHECK with no errors.
       The lane bench trains the logic the same way on its own corner.
   * - P2
     - With data on the line, a CAL that only shorts the gain-stage input
       leaks 15 to 25 % of the CTLE output, and the vote reads 50 % over
       the leak.
     - high
     - CAL turns the input pair off as well as shorting it. The leak must
       stay below one trim step.
     - The turned-off pair still leaked 161 mVpp through its gate-drain
       capacitance and by conducting at the signal peaks. A never-biased
       replica of the input pair with crossed drains cancels both (design
       notes). Row ``cal_leak`` of the ``cal_leak`` bench, at every corner,
       at most 1.0 mV peak-to-peak at the summer outputs.
   * - P3
     - ERR leaves the lane once a word, so 127 bits give about 8 error
       samples on ones.
     - medium
     - The lane bench samples the error latch at every CK0 edge.
     - Lane bench, ``err_ratio`` and ``one_level_margin_mv``.
   * - P4
     - The gain-stage form p0 (p^3 + 2 A^2 Af) holds only when w00 = w0.
     - medium
     - The model fits D = p0 p^3 + A^2 (Af1 p0 + Af0 p) to the block's
       complex response.
     - Model bench, ``gain_fit_db`` and ``gain_fit_gd_ps``, and a fit test
       that recovers known w0, w00, Af0 and Af1 with w00 different from w0.
   * - P5
     - The dump pair's shift between tap 0 and tap 63 leaves the worst of
       20 seeds under 8 mV in only about 15 % of seed sets.
     - high
     - The dump pair is sized or moved off the loads, and the offset bench
       judges taps 0 to 63.
     - The ``offset`` bench at every corner, with each block's share and the
       summer's gain. Neither a smaller, a four times larger nor an
       unloaded complement pair met 8 mV without breaking the summer's
       common mode. The pair was replaced by midpoint resistors and the
       offset loop's gain raised (findings M1 and Q5), and row
       ``slicer_offset`` is met. Row ``slicer_offset_at_trim`` holds the
       trim itself at tap 0 at tt, where the fault with the odd trim bits
       reversed must fail it.

4 Review of the Trained Lane
============================

The lane as built after the model, logic and mismatch work was read as
netlists, benches, logic, model and recorded figures, and the model was
loaded from a build into a stock IBIS-AMI simulator as a board team would.
The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The trim is set at tap 0 under CAL, but in operation the summer's
       complement pair moved the offset with the tap code (2.9 to 4.5 mV
       sigma) and the offset loop settled on another input offset (1.7 to
       3.1 mV sigma), so the residual reached 8.6 to 12.1 mV.
     - high
     - The summer draws the unused tap current from the midpoint of two
       1.1 kohm resistors between its outputs. The offset loop has a second
       preamplifier stage on a constant-gm bias, which raises its DC gain
       4.8 to 6.8 times, with a 4.0 Mohm and 6 pF filter.
     - ``offset`` bench over 20 seeds at every corner, tap codes 0, 24, 48
       and 63, at the model's boost: rows ``slicer_offset``,
       ``offset_tap_shift`` and ``offset_cal_shift`` (each shift under
       1 mV sigma). ``dcoc`` bench: ``cal_shift_sigma_mv`` at the summer
       outputs. ``make wire2x`` runs the offset bench with doubled wire
       loads at every corner.
   * - M2
     - The trim reached only -53 to +52 mV at ff_cold, and an error-slicer
       trim at its limit stopped the sequencer, so about one lane in ten at
       ff_cold never reached EQUALIZE.
     - high
     - A 7-bit trim of nmos capacitors reaching 82 to 105 mV a side in
       steps of 1.3 to 1.8 mV. The error slicer's trim at a limit sets
       STATUS[10] and the sequence goes on, because the threshold LMS
       absorbs its offset. A data slicer at a limit still stops with
       status 2.
     - Rows ``trim_range``, ``trim_step`` and ``trim_monotonic`` of the
       ``slicer`` bench at every corner, row ``trim_limit_data`` of the
       ``offset`` bench. Logic bench cases ``error_offset`` (+60 mV on the
       error slicer reaches CHECK at every corner's parameters),
       ``error_limit`` (+150 mV, STATUS[10] set, CHECK reached) and
       ``calfail`` (+200 mV on the odd slicer, status 2).
   * - M3
     - The threshold DAC's 1-fin units run in weak inversion, so under
       mismatch its full scale spreads by more than 2 to 1 and its major
       carry is non-monotonic, while the thr bench runs without mismatch.
     - high
     - An 8-bit DAC of two mirrored R-2R ladders of the kit's resistors,
       driven rail to rail by inverters, so resistor ratios alone set the
       weights and the transistors only switch the legs. Its one bias
       device, a 16-fin sink on VBN in strong inversion, sets the common
       mode and never THP - THN. This replaces the plan's thermometer MSBs:
       a current-steering prototype needed 1700 to 7000-fin sources for the
       matching and did not converge at the cold corners (design notes).
     - ``thr`` bench over 20 seeds at every corner, mismatch on every DAC
       transistor, a DC solve of all 256 codes and trip points at codes 0
       and 255: rows ``thr_span`` (trip at 255 over the one level, at least
       1.3), ``thr_zero``, ``thr_monotonic`` and ``thr_step`` (at most
       2 mV), and ``seeds`` printed.
   * - M4
     - The one-level margin was read from the summer waveform with no
       slicer firing, and at 6 to 9 mV a threshold step the error ratio is
       0 or 1 by construction.
     - medium
     - Trip points measured with the data slicer firing, 1.0 to 1.6 mV
       threshold steps, the threshold set to the mean of its dither at the
       end of EQUALIZE, and the model's trip table moved onto trip points
       probed through a summer.
     - The lane bench prints ``trip_mv``, the error slicer's trip point at
       the lane's codes probed in the lane's DFE with the data slicer firing,
       and ``one_level_margin_mv`` against it. Row ``err_ratio`` at every
       corner stays pending, met at one corner in each of attempts 4 and 5.
       The bench also prints the one levels after a one and after a zero,
       which show the gap that the model lacks (doc/attempts/err_ratio.rst).
   * - M5
     - The offset bench tied BOOST to 0 while the lane runs at boost 4 or 5,
       and trip points up to 4 mV outside their probes were accepted.
     - medium
     - The offset bench takes its boost from the characterization and model
       choice of the corner and brackets every trip point with a bench
       current between the summer outputs.
     - ``offset`` bench: prints ``boost`` and fails on a trip point that six
       rounds of probes do not bracket (``trips_beyond_reach``).
   * - E1
     - A stock IBIS-AMI simulator that loaded the model from a build failed
       in AMI_Init on a parameter file looked up in its own working folder,
       and ran on showing the channel's eye.
     - high
     - One parameter file a corner ships beside the library, which finds it
       in its own folder, selected by a Format Corner parameter, with
       [AMI Test Configuration] blocks (plan section 8).
     - ``tests/test_model_package.py`` in CI: check-ami on a copy of the
       package from another working folder, both models, three corner
       settings each, failing on a failed or missing configuration, on no
       configuration, and on a message or output naming the wrong file.

5 Review of the Changed Plan for Offset, Threshold and Model Package
====================================================================

The plan changed for M1 to M5 and E1 was read again against the built
netlists and figures, and cases were worked by hand. Every finding below
changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - With the unused tap current sent to VDD, the threshold DAC following
       the summer's common mode could not rise to 1.3 times the one level
       (248 against 300 mV at tt).
     - high
     - The summer's common mode stays fixed (Q2), and the DAC is redesigned
       with the threshold path.
     - Midpoint resistors built; the summer's common mode moves 4 to 11 mV
       over the tap codes (design notes). Row ``thr_span`` at every corner
       over 20 seeds (trip at code 255 1.53 to 1.55 times the one level at
       tap 0), and the logic-bench case ``threshold_reach`` at ss_cold
       parameters with 20 mV added to the error slicer after its trim,
       which ends EQUALIZE on its own condition with the threshold inside
       its range.
   * - Q2
     - A capacitive trim's weight follows the slicers' common mode, which
       falls 66 to 90 mV from tap 0 to tap 63 with the unused current off
       the loads, shifting the trimmed offset by 1.3 to 2.0 mV sigma.
     - high
     - The unused current is drawn from the midpoint of two equal resistors
       between OUTP and OUTN.
     - The offset bench prints ``summer_cm_shift_mv``: 4.3 to 9.0 mV between
       CAL at tap 0 and operation at tap 63, against 66 to 90 mV in the
       failing case. Its trip points are taken at the common mode under
       CAL, so the trim-weight change left (about 2 %, under 1 mV) is an
       estimate, not a measurement (datasheet section 9.3). Row
       ``offset_tap_shift`` holds the summer's own shift at every corner.
   * - Q3
     - A List parameter keeps its default whatever the simulator's corner
       setting, so a slow run would pair the 0.665 V analog model with the
       tt parameter file.
     - medium
     - The corner parameter goes in Format Corner, a second [Model] has
       ss_hot as its slow corner, and AMI_Init names the file it loaded.
     - check-ami at the typical, slow and fast settings of both models in
       ``tests/test_model_package.py``, whose output parameters name the
       file read, and a test that each setting's value reaches that file.
   * - Q4
     - 20 seeds of a 256-code threshold sweep and a 128-code trim sweep
       would add about 90 CPU minutes to CI.
     - medium
     - The slicer bench measures the ends and every carry of bits 3 to 6 in
       CI, 34 codes, and ``make wire2x`` sweeps all 128. The thr bench
       solves each seed's 256 codes in one operating point and probes trip
       points at codes 0 and 255 only.
     - ``slicer`` bench (``trim_codes``), ``make wire2x``, and the CPU time
       that .ci/run prints. The thr bench solves the codes in groups of eight
       from its buffer and bias levels (115 to 121 CPU seconds a corner in
       the sign-off run of 9ef6292). That run took 262.1 CPU minutes and 39.3
       minutes on a machine that ran the same decks about 1.2 to 1.8 times
       slower than for the run of d2fa2bb (196.0), so the budget is still
       missed (lane-cost attempts document, section 11).
   * - Q5
     - Keeping the input pair biased under CAL would need an input short
       under 0.5 ohm to hold the leak below a trim step.
     - medium
     - CAL keeps the input pair off, and the CAL shift is removed by the
       offset loop's DC gain.
     - Row ``cal_leak`` at every corner, row ``offset_cal_shift`` and the
       ``dcoc`` bench's ``cal_shift_sigma_mv``.
