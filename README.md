# RX14 receive lane

RX14 is a 14 GBd NRZ receive lane for the host-side electrical interface of an
optical module, built on ASAP7 low-threshold FinFETs at 0.70 V. The line is
terminated in 100 ohm and equalized by one source-degenerated CTLE stage with a
3-bit boost code and a gain stage built on third-order interleaving active
feedback, with an analog offset loop around it. A half-rate one-tap DFE with
StrongARM slicers decides the bits, and a 1:8 deserializer in transistors
delivers 8 bits at 1.75 GHz. The design is pre-layout, on the kit's predictive
models.

```
 TX 800mVppd --[trace 14dB @7GHz]--||--[rx_term]--[ctle]--[gain_afb]--+--[dfe_sum e]--[sa e/x]--[sr]--+
 (bench)        150fF pads    100nF        100ohm    boost  3rd-order  |   tap <- odd                   |
                                                            AFB  ^     +--[dfe_sum o]--[sa o]----[sr]--+
                                                      [dcoc] ----+                                     v
 CKP/CKN 7GHz --[clk_buf]-- CK0/CK180 --> slicers, deserializer          [rx_deser 1:8] --> D[7:0], ERR @1.75GHz
 IREF 50uA --[bias_gen]-- VBN --> every tail       RST --> [rst_sync] --> [div2 x3] --> CK1G75, CK875
```

## Results

The table below gives every row of the specification and the project's own
rows with the worst figure over the corners. Lane and block figures come
from the schematic, model figures from the model, logic figures from the
logic bench on the model and flow figures from the routed layout of the
logic, in the whole sign-off run (`signoff run signoff/lane.toml`, within
the test command) of commit a045eeb on a clean clone, which ended SIGNOFF
OPEN with the four planted faults caught (34.6 minutes, 178.1 CPU
minutes). Each lane run carries 199 bits of PRBS7 through the
channel and the lane, and compares 127 bits after 16 settling bits, with
the CTLE code, tap, threshold and trims that the logic found when it was
brought up on the model of the same corner, and the clock phase from the
model.

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| channel_loss | 14.0 to 14.5 dB | 14.25 dB | every corner | channel model |
| channel_pulse | at most 5 % | 0.19 % | ss_hot | channel model |
| prbs_typical, prbs_every_corner | 0 errors | 0 of 127 | every corner | schematic |
| prbs_clock_error | 0 errors | 0 of 127 | ss_hot, 48 % duty, 1 ps skew | schematic |
| prbs_bits | at least 127 | 127 | every corner | schematic |
| eye_height | at least 60 mV | 367.8 mV | ss_cold | schematic |
| eye_width | at least 0.35 UI | 0.766 UI | ss_cold | schematic |
| energy | at most 1.5 pJ/bit | 0.335 pJ/bit | tt | schematic |
| ctle_peaking | at least 6 dB | 8.17 dB | ss_hot | schematic |
| gain_bandwidth | at least 11.2 GHz | 15.94 GHz | ss_hot | schematic |
| gain_peaking | at most 3 dB | 2.15 dB | ff_cold | schematic |
| dfe_loop | at most 71.4 ps | 25.5 ps | ss_hot | schematic |
| dcoc_residual | at most 10 mV | 4.91 mV | ss_hot, worst of 20 seeds | schematic |
| dcoc_corner | at most 1.0 MHz | 0.896 MHz | ff_cold, worst of 20 seeds | schematic |
| dcoc_seeds, slicer_seeds | at least 20 | 20 | every corner | schematic |
| slicer_offset | at most 8 mV | 12.14 mV | ff_cold (8.58 to 12.14 over the corners) | schematic, open |
| model_eye | at least 60 mV | 357.3 mV | ss_cold | model |
| model_agreement | at most 20 % | 3.2 % | tt | model and schematic |
| timing_margin (stretch) | at least 0.2 UI | 0.72 UI | ss_hot | model estimate |
| logic_bench, logic_cases | 0 failures, at least 3 cases | 0 of 9 cases | tt, on four corners' models | logic bench, model |
| logic_reset | 0 unknown outputs | 0 | after reset | Icarus |
| flow_violations | 0 | 0 | routed layout, slow and fast | flow |
| flow_setup, flow_hold | at least 0 ns | 0.037 ns, 0.026 ns | slow corner, 5 % derate | flow |
| doubled-wire rows (stretch) | as above | 0 errors, 358.4 mV, 0.770 UI, model 1.6 % | ss_cold (every corner in doc/wire2x.rst) | schematic |
| err_ratio (project) | 0.2 to 0.8 | 0.00 | ff_cold (met at ss_hot only) | schematic, open |
| eye_centre (project) | at most 0.1 UI | 0.025 UI | ff_cold | schematic |
| slicer_offset_at_trim (project) | at most 8 mV | 7.16 mV | tt, at tap 0 | schematic |
| cal_leak (project) | at most 1.0 mVpp | 0.053 mVpp | ff_cold | schematic |
| model_eye_typical (project) | at least 60 mV | 405.7 mV | tt | model |
| thr_span, thr_zero, thr_monotonic (project) | 1.3, +/-5 mV, 1 | 1.60, -0.38 mV, 1 | ss_cold | schematic |
| trim_monotonic, trim_step (project) | 1, at most 3 mV | 1, 2.01 mV | tt | schematic |

The model's eye on the lane's own pad waveform lies within 0.5 to 3.2 % of
the transistor eye at the four corners. With its compression removed, which
is what a linear CTLE template predicts, it overstates the eye by 3 to 23
times. The logic brought itself up on the model at every corner, trimmed
the slicers to within one code of the model's 50 % vote, settled the tap and
threshold within two codes of the model's own LMS equilibrium and counted no
error in 100144 bits. The slicer offset after trim is open: the summer's
complement pair moves the offset with the tap code, the offset loop settles
differently under CAL, and at ff_cold the trim runs out of range (attempts in
`doc/attempts/`). The other project rows (offset-loop corner floor, CAL
settling, deserializer words, clock skew and duty) are met at every corner.
The logic routes with no violation and meets setup and hold at the slow and
fast corners with a 5 % derate, and every margin at every corner with
doubled wire loads is in `doc/wire2x.rst`.
The datasheet gives every figure by corner, the block benches at the crossed
corners and the cost of a run.


## Tools

The project needs these tools on the machine: ngspice 45 with the OSDI
BSIM-CMG model of the ASAP7 kit under `PDK_ROOT`, xschem, g++ for the model
library, Verilator 5 for the logic bench and Icarus Verilog for the logic's
reset test, OpenROAD-flow-scripts under `FLOW_HOME` (with OpenROAD, Yosys
and KLayout on the path) for the logic's flow, Python 3 with the packages in
`requirements.txt` (pyibis-ami among them), and `signoff`, the project's
sign-off command. The datasheet plots also use the klayout module of
`PYTHON_EXE`, rsvg-convert and ImageMagick.
`signoff run signoff/lane.toml` judges every row of the specification at every
corner. Only a last line of `SIGNOFF PASS` is signed off. A last line of
`SIGNOFF OPEN` means that every failure stands in `signoff/pending`, which
lists each unmet row with its reason and each part not built yet.

## Use

On a fresh machine, install the packages and run the lane at the typical
corner:

```
python3 -m pip install -r requirements.txt
make lane CORNER=tt
```

The lane run prints every row that it reads. While row `err_ratio` is open
(signoff/pending) it is printed as missed at tt, and the command then ends
with make's error for that missed row.

The test command runs the measurement tests and the whole sign-off:

```
make test
```

`.ci/run` installs what the run needs, calls `make test` and prints its own
wall and CPU time. Longer sweeps stay out of CI: `make wire2x` runs every
bench at every corner with doubled wire loads and writes doc/wire2x.rst,
`make crossed` runs each block bench at the crossings of process, supply,
temperature and passives (doc/crossed_corners.rst), and `make tap_trade`
runs the lane and the model at tap codes 0 and 24 at tt. `make flow` takes
the logic through the OpenROAD flow into build/flow, and `make flow_plot`
and `make schematic_plots` draw the datasheet's layout and schematic
pictures. `make model-bench CORNER=tt` runs the model
alone, `make logic` builds the logic bench, and `make logic_cases` writes the
logic bench's model parameters for the four corners from the model bench.
The receiver model is described in `model/README.rst`, and the logic is in
`rtl/`.

The datasheet is in `doc/datasheet.rst`, the design-review table in
`doc/design_review.rst`, the design failures met so far in
`doc/design_notes.rst` and the attempts on unmet targets in `doc/attempts/`.
