================
Lane Run Cost
================

Simulation cost of the lane bench and of the deserializer bench

1 Cost of a Lane Run
====================

A lane run carries PRBS7 through the channel and the whole transistor lane
in ngspice. Its CPU time is the number of time points, times the Newton
iterations at each point, times one evaluation of every device. Device
evaluation takes about 90 % of it, 11 to 15 ms an iteration for the lane's
1194 BSIM-CMG devices. The deserializer holds 804 of them, 648 in its 27
flops.

With the former 1 ps maximum step the step sat at its maximum nearly
everywhere (1.13 time points a picosecond at tt) with 3.5 iterations a
point, and a run took 3.7 to 3.9 CPU seconds a simulated bit. The CPU figures
below were taken on a shared 8-core machine with five to eight simulations
running, and move by up to 20 % with its load. The same settings gave 2.56
CPU seconds a bit at ss_cold with eight simulations running and 2.12 with
doubled wire loads and five.

2 Settings
==========

The lane deck runs with the settings below.

=====================  ==============  ==========================================
Setting                Value           Reason
=====================  ==============  ==========================================
Maximum step           2 ps            2.5 ps stops at ff_cold (section 4)
trtol                  1               keeps the Newton iteration at ff_cold
Method                 trapezoidal     Gear stops at ff_cold (section 4)
Flight bits            36              the channel delay is 34 bits
Tail bits              28              the word with the last compared bit
                                       is sampled 12 bits before the end
Simulated bits         223             was 247
=====================  ==============  ==========================================

At the default trtol of 7 and a 2 ps step, the supply current at ff_cold
alternated by about 10 % between time points, the Newton iteration took 7.5
iterations a point, and the run stopped at 2.8 ns on a CK0 edge with a
singular matrix and a time step too small at IREF. With trtol=1 the run
completes and the iteration count returns to 3.8 a point. It costs few
points: 620 a nanosecond at ff_cold against 602 with trtol 7, and 601
against 606 at tt. About a third of the points of a 2 ps run are shorter
than 2 ps.

The stream of deserialized words must hold the 32 settling bits, the 42-bit
lane latency and the 127 compared bits, 201 bits in all. A 223-bit run gives
216 bits at every corner, and samples the word with the last compared bit at
15.31 to 15.37 ns, 0.86 ns before the 16.23 ns stop. The first edge reaches
the pads 34 bits after the transmitter starts, and the compared window ends
at 14.1 ns.

3 Results
=========

The lane figures before and after at each corner are listed below. Every row
is one run of ``signoff sim signoff/lane.toml lane --corner CORNER --at
wire_scale=1.0 --at clock_duty=0.5 --at clock_skew_ps=0.0`` on the schematic,
and names its run folder under build/cost/.

=======  =============  =========  =====  ======  ========  ========  ===========
Corner   Run            CPU s/bit  CPU s  Errors  Eye (mV)  Eye (UI)  Energy (pJ)
=======  =============  =========  =====  ======  ========  ========  ===========
tt       base_tt        3.74       924    0       348.91    0.838     0.3311
tt       f_tt           2.42       539    0       348.92    0.838     0.3312
ff_cold  base_ff_cold   3.95       975    0       375.66    0.813     0.3556
ff_cold  f_ff_cold      2.61       582    0       370.01    0.846     0.3559
ss_hot   base_ss_hot    3.80       938    0       341.01    0.857     0.2955
ss_hot   f_ss_hot       2.45       547    0       341.01    0.857     0.2956
ss_cold  base_ss_cold   3.90       963    0       303.51    0.707     0.3026
ss_cold  f_ss_cold      2.56       570    0       303.51    0.707     0.3027
=======  =============  =========  =====  ======  ========  ========  ===========

The base runs use the former settings (1 ps, trtol 7, 247 bits) and the f
runs the settings of section 2 (223 bits). A run now takes 40 to 42 % less
CPU time and 35 % less a simulated bit, but no corner reaches 2 CPU seconds a
simulated bit. At tt, ss_hot and ss_cold every figure is unchanged to
0.2 %. The channel output at the pads differs by at most 0.18 mV between the
1 ps and 2 ps runs (tt and ff_cold, attempt 1).

The other two lane variants of the sign-off were run once with the new
settings and are listed below, with the figures of the last whole sign-off
run in the datasheet for comparison.

======================  ===============  =========  ======  ========  ========  ===========
Variant                 Run              CPU s/bit  Errors  Eye (mV)  Eye (UI)  Energy (pJ)
======================  ===============  =========  ======  ========  ========  ===========
ss_hot, 48 %, 1 ps      datasheet        -          0       341.4     0.856     0.295
ss_hot, 48 %, 1 ps      f_ss_hot_clock   2.47       0       341.32    0.857     0.2956
ss_cold, wire x2        datasheet        -          0       303.3     0.691     0.312
ss_cold, wire x2        f_ss_cold_wire2  2.12       0       303.32    0.691     0.3120
======================  ===============  =========  ======  ========  ========  ===========

At ff_cold the eye height reads 1.5 % lower. The reported width moves from
0.813 to 0.846 UI only because the lane reports the eye of the summer with
the lower height, and the two summers lie within 0.6 mV of each other. Each
summer keeps its own width (even 0.8127 and 0.8122 UI, odd 0.8454 and
0.8456 UI). Both summers' mean levels at the eye centre read 1 to 2 mV
lower with the 2 ps step, with either integration method (section 5), so the
difference comes from the step. Whether the 1 ps run itself has converged
was not checked, because a 0.5 ps run costs more than 30 CPU minutes.

4 Attempts
==========

Every attempt on full lane runs is listed below.

====  =========================  =======  ====  =========  ======  ========  ========  ===========  ============
No.   Settings                   Corner   Bits  CPU s/bit  Errors  Eye (mV)  Eye (UI)  Energy (pJ)  Run
====  =========================  =======  ====  =========  ======  ========  ========  ===========  ============
1     2 ps, trtol 1              tt       247   2.67       0       348.92    0.838     0.3312       a_tt
1     2 ps, trtol 1              ff_cold  247   2.78       0       370.01    0.846     0.3559       a_ff_cold
2     2.5 ps, trtol 1            tt       247   2.29       0       348.96    0.838     0.3314       b_tt
2     2.5 ps, trtol 1            ff_cold  247   stops      -       -         -         -            b_ff_cold
3     2 ps, trtol 1, 223 bits    all      223   2.42-2.61  0       -         -         -            f_CORNER
4     2 ps, trtol 1, Gear        ff_cold  223   stops      -       -         -         -            gear_ff_cold
====  =========================  =======  ====  =========  ======  ========  ========  ===========  ============

Attempt 3, the one kept, is listed corner by corner in section 3. Attempt 2
stopped at ff_cold at 7.09 ns with a singular matrix at xlane.xafe.xctle.b0b
and then a time step too small at IREF. Attempt 4 ran the deck of
f_ff_cold by hand with method=gear and stopped at 13.8 ns with a time step
too small at IREF. A 2 ps step at the default trtol, which stops at ff_cold at 2.8 ns, is
recorded in the Design Notes, 7.5 Time step of the lane run, and was
repeated here.

Shorter runs to 3.3 ns at ff_cold, which cover the 2.8 ns stop, sorted the
settings first. They are listed below with the time points and Newton
iterations of the transient.

=========  =====  ===================================  ==================  ========  ==============
Max step   trtol  Other                                Outcome             Points    Iterations
                                                                           a ns      a point
=========  =====  ===================================  ==================  ========  ==============
1 ps       7      run to 4.5 ns                        completes           1115      3.5
2 ps       7                                           stops at 2.81 ns    602       7.5
2 ps       7      Sparse 1.3 in place of KLU           stops at 2.80 ns    602       9.1
2 ps       3                                           stops at 2.81 ns    602       7.5
2 ps       1                                           completes           620       3.8
2 ps       1      Gear                                 completes           722       3.8
2.5 ps     1                                           completes           538       3.9
3 ps       1                                           stops at 0.45 ns    461       5.7
4 ps       1                                           stops at 0.39 ns    392       6.0
4 ps       1      tt                                   stops at 2.74 ns    417       8.1
10 ps      7      tt                                   stops at 0.38 ns    205       42
2 ps       1      tt, vntol=1e-5, abstol=1e-10         completes           601       3.6
2 ps       1      tt, tstep 2 ps in place of 0.5 ps    completes           601       3.7
3 ps       1      xmu=0.3                              stops at 0.45 ns    472       5.7
=========  =====  ===================================  ==================  ========  ==============

Looser vntol and abstol saved 2.7 % of the iterations against the same run
without them, and were dropped. The .tran print step changed nothing, and
damping the trapezoidal rule (xmu=0.3) did not save the 3 ps step. Gear
takes 16 % more time points and 17 % more iterations than the trapezoidal
rule, with 196 rejected points in 3.3 ns.

A smaller deserializer flop was not built. The 27 flops hold 54 % of the
lane's 1194 devices, and device evaluation is about 90 % of the CPU time. A
true single-phase clock flop (11 devices against 24) would remove 29 % of
the devices, but its nodes are dynamic. At ff, 105 C and 0.665 V a one-fin
device leaks 3.1 nA (n) and 5.9 nA (p) when off (operating point of one
device), which moves a 0.5 fF node by 100 mV in 8 to 16 ps, while the
CK1G75 flops must hold for 286 ps. A static flop with unclocked keepers
(16 devices) would remove 18 % of the devices and leave about 2.0 to 2.2
CPU seconds a bit, with keepers that fight every write, worst at ss, -40 C
and 0.665 V. Neither flop was built or simulated.

5 Trapezoidal Ringing
=====================

The trapezoidal rule rings on the supply current. At ff_cold the
point-to-point alternation of the current in VDD reaches 0.68 mA (99th
percentile) with the 2 ps step against 0.23 mA with 1 ps, on a 6.7 mA mean.
To check that the ringing neither creates nor hides a figure, the f_ff_cold
deck was run again with Gear integration, which alternates by 0.27 mA. That
run stopped at 13.8 ns, so the three runs are compared below over the same
121 bits, from 5.0 to 13.6 ns.

==============  ===========  ===============  ===============  ===============  ===============
Run             Energy (pJ)  Even eye (mV)    Even eye (UI)    Odd eye (mV)     Odd eye (UI)
==============  ===========  ===============  ===============  ===============  ===============
1 ps, trap      0.3558       368.8            0.8325           376.3            0.8454
2 ps, trap      0.3561       357.6            0.8324           370.0            0.8456
2 ps, Gear      0.3561       352.6            0.8325           369.7            0.8456
==============  ===========  ===============  ===============  ===============  ===============

The energy agrees to 0.1 % and the widths to 0.0001 UI. Gear reads 0.3 to
5 mV lower than the trapezoidal rule at the same step, so the ringing does
not raise the eye. Both 2 ps runs read the even eye 3 % lower than the 1 ps
run over these bits, against 1.4 % over the compared bits of the lane run.
The eye height at ff_cold is therefore the figure most sensitive to the
step, and the ringing is not the cause.

6 Deserializer Bench
====================

The deserializer bench checks the word order (row deser_words), the setup
and hold margins of D[7:0] and ERR at the CK1G75 rise, and the
deserializer's supply current. Its structure is unchanged: the clock buffer,
the slicer clock loads, the SR latches and the word-capture flops of the
logic are all in transistors. The changes are listed below.

=================  ==============  ==============
Item               Before          Now
=================  ==============  ==============
RST falls after    15th CKP rise   6th CKP rise
Words compared     2 to 9          2 to 5
Bits compared      64 + 8 ERR      32 + 4 ERR
Run length         8.1 ns          4.6 ns
Matrix solver      Sparse 1.3      KLU
Maximum step       1 ps            2 ps, trtol 1
DE crossing for    20th            10th
the data delay
=================  ==============  ==============

The figures at each corner are listed below. Each comes from ``signoff sim
signoff/lane.toml deser --corner CORNER`` on the schematic, in the run
folder build/cost/deser_CORNER.

=======  =====  ======  =========  ========  ========  ==========  ===========
Corner   CPU s  Errors  Setup      Hold      IDD       Data delay  Latency
                        (ps)       (ps)      (mA)      (ps)        (UI)
=======  =====  ======  =========  ========  ========  ==========  ===========
tt       177    0       271.0      297.1     0.236     36.6        17.30
ff_cold  171    0       275.1      293.5     0.268     39.8        17.01
ss_hot   184    0       265.1      302.5     0.216     31.6        17.71
ss_cold  175    0       267.8      300.0     0.203     35.2        17.48
=======  =====  ======  =========  ========  ========  ==========  ===========

The former bench took 422 CPU seconds at tt on the same machine, and gave
no wrong bit, 271.1 ps of setup, 297.1 ps of hold, 0.235 mA, 36.7 ps of data
delay and 17.29 UI of latency (run build/cost/deser_tt_before, from the
former deck). The new bench takes 2.4 times less and moves no figure by more
than 0.13 ps or 0.7 %. At tt a run with a 1 ps step gave the same figures as
the 2 ps step to the digits printed. The latencies match those of the
deserializer level (17.0 UI at ff_cold, 17.3 UI at tt).

7 Run Length
============

The settling bits ahead of the compared window went from 32 to 16, because
the pulse at the pads falls under 1 % of its peak 15 bits after it and the
transmitter holds zero differential through the operating point. A run is
now 207 bits. This shortens every lane run by 7 % and does not change the
cost of a bit, so the target stays missed.

The tail after the compared window went from 28 to 20 bits, so a run is now
199 bits. Cutting the waveform of the doubled-wire tt run (make wire2x) at 8
and at 12 bits before its end gave the same errors, latency, eye and energy
to every digit, and at 14 bits the word with the last compared bit was lost.
The sign-off run of 179ea0c gave the same figures as the 207-bit runs
within 0.5 mV.

8 Whole Run with the Flow
=========================

With the logic's OpenROAD flow (the flow bench) and its layout fault in the
sign-off, the whole CI run of commit a045eeb took 178.1 CPU minutes and
34.6 minutes on 8 cores, and that of 179ea0c, on a busier machine, 205.2
CPU minutes and 44.4 minutes, against 147 to 179 CPU minutes before. Each
flow run costs 22 to 31 CPU minutes, 20 to 24 of them in detailed routing. The
attempts on that cost are listed below.

====  ======================================================  ==========================================
No.   Change                                                  Result
====  ======================================================  ==========================================
1     one site of padding beside each cell                    pin-access analysis 70 s to 17 s a stage,
                                                              routing passes unchanged
2     placement density 0.35 to 0.6, utilisation 30 to 40 %   first routing pass 8.5 to 10.5 CPU minutes
                                                              in every case
3     routing layers M2 to M5 only                            first pass 9.5 CPU minutes (8.6 on M2 to
                                                              M7)
4     tie repair left out (450 fewer cells)                   480 slew violations on the tied set pins,
                                                              not kept
5     layout fault that stops routing after two passes        25.0 CPU minutes against 29.9 for one that
      in place of one that leaves hold repair out             leaves hold repair out
6     lane tail of 20 bits                                    2 CPU minutes less in the six lane runs
====  ======================================================  ==========================================

A perf profile of the router shows its maze search dominating, for about
3600 to 4100 nets, and the flow's own small example design
(gcd) takes 4.3 CPU
minutes for the whole flow on this machine. The budget needs fewer routed
nets in the logic or cheaper lane runs, and neither was changed here.

9 Whole Run with the Offset Repairs
===================================

The offset repairs made the offset bench take its boost code from the
characterization and search seven trim bits, about 6 to 9 CPU minutes a
corner, and cut the slicer bench to the ends and carries of the trim (about
2.5 CPU minutes a corner). The logic's datapath flops without a reset cut
the flow from 4391 to 4278 cells. The two whole runs of .ci/run on a clean
clone are listed below.

========  ==========  =========  ==========  ============  ==========================
Commit    Wall (min)  CPU (min)  Spec (min)  Faults (min)  Flow threads
========  ==========  =========  ==========  ============  ==========================
0533c0d   37.2        154.3      25.4        11.0          1 (OMP_NUM_THREADS of the
                                                           sign-off)
f483e20   25.7        171.1      19.5        5.5           8
========  ==========  =========  ==========  ============  ==========================

On one thread the flow bench alone set the spec group's time, ending 9
minutes after every other bench, and the layout fault most of the faults'.
On eight threads each flow run takes about 6 minutes instead of 15, and
about 6 CPU minutes more. The run of f483e20 keeps 8.9 CPU minutes to the
budget of 180, so the next addition to CI must bring its own saving.

10 Whole Run with the Threshold Path
====================================

The 8-bit threshold DAC brought the thr bench over 20 seeds with a solve of
all 256 codes a seed (118 to 493 CPU seconds a corner in the run of d2fa2bb,
against 37 to 60 for the former 64-code trip search), the lane bench a trip
probe in the lane's DFE (21 to 65 CPU seconds a run), the logic bench five
more bring-ups (164 CPU seconds in all), and the characterization three
trip points probed through a summer and a 256-copy DAC solve (100 to 207
CPU seconds a characterization). The flow grew from 4278 to 4585 cells with
the 8-bit threshold and its mean. The two whole runs of .ci/run on a clean
clone are listed below.

========  ==========  =========  ==========  ============
Commit    Wall (min)  CPU (min)  Spec (min)  Faults (min)
========  ==========  =========  ==========  ============
4f8d78d   30.0        206.3      23.7        5.4
d2fa2bb   29.5        196.0      22.1        6.3
5200ee7   31.3        214.2      24.2        6.0
========  ==========  =========  ==========  ============

Every run exceeds the budget of 180 CPU minutes, by 16 to 34. Commit
5200ee7 changed only parameter files, logic cases and documents, so the
spread between the last two runs, 18 CPU minutes and 2 minutes of wall
time, is the machine's own from run to run. In the run of d2fa2bb the thr bench took 16.4
CPU minutes, the flow 23.2, the offset bench 25 and the lane runs about 9 to
12 each. A cut of the thr bench's gmin stepping by node sets on the bit
buffers made it slower (design notes), and no other saving was made. The
budget stays unmet.


11 Cuts of the Threshold, Characterization and Flow Costs
=========================================================

The changes below cut work from the benches without moving a figure
(design notes 10.19 and 10.20). Each CPU figure before and after was taken
on this machine on the same day, at a load of 3 to 10 simulations.

=============================  ===================================  ==============================
Change                         Bench and corner                     CPU before and after
=============================  ===================================  ==============================
thr sweep in decks of eight    thr, tt / ss_hot / ss_cold /         198-216 / 205 / 385 / 715 s
codes from the buffer and      ff_cold                              to 110-133 / 122 / 130 / 128 s
bias levels, probes from the
clock-low state
trip search from nodesets,     characterization, tt / ss_cold /     260 / 304 / 348 s to 174 /
tap and DAC levels printed     ff_cold                              213 / 270 s
once, one model in the swing
fit
lane trip probe from nodesets  lane trip probe, tt / ff_cold        32.7 / 89.1 s to 20.7 / 55.4 s
idle flow threads sleep        flow, global placement               414 s to 50 s, detailed
                                                                    routing unchanged
layout fault stops routing     flow_route_passes                    two passes of 9.5 and 10.0
after one pass                                                      CPU minutes to one
=============================  ===================================  ==============================

The thr figures come from runs build/thrcpu/base_CORNER and final_CORNER,
the characterization from build/charcpu/before_CORNER and after1_CORNER
(ss_cold against the lane run build/lead/base_ss_cold), the trip probe from
build/lead/tripset, and the flow from two runs of the flow bench in copies
of the project with and without the setting. The whole .ci/run of commit
9ef6292 on a clean clone is listed below beside that of d2fa2bb.

========  ==========  =========  ==========  ============  =========================
Commit    Wall (min)  CPU (min)  Spec (min)  Faults (min)  thr bench, CPU s a corner
========  ==========  =========  ==========  ============  =========================
d2fa2bb   29.5        196.0      22.1        6.3           118 / 118 / 255 / 493
9ef6292   39.3        262.1      30.7        7.3           121 / 117 / 115 / 116
========  ==========  =========  ==========  ============  =========================

The run of 9ef6292 took more CPU time and wall time than that of d2fa2bb,
although every bench did less work, because this machine ran the same
decks about 1.2 to 1.8 times slower that day: the former thr bench took 198 to
216 CPU seconds at tt against 118 in the run of d2fa2bb, and a lane run
2.5 to 3.2 CPU seconds a bit against 1.7 to 2.1. In the run of 9ef6292 the
six lane runs took 2.5 to 3.2 CPU seconds a bit and 184 to 273 CPU seconds
of characterization each, the four offset runs 536 to 878 CPU seconds, the
flow 32.3 CPU minutes and its layout fault 17.1, and the spec group ended
on the flow, which started 15 minutes in, and the lane run with doubled
wire loads. The budget stays missed on this machine. Neither a cheaper lane
transient nor an earlier start of the flow was built.
