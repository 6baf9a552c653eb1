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
the test command) of commit 9ef6292 on a clean clone, which ended SIGNOFF
OPEN with the four planted faults caught (CI time in the closing section of
`doc/attempts/lane_cost.rst`).
Each lane run carries 199 bits of PRBS7 through the channel and the lane,
and compares 127 bits after 16 settling bits, with the CTLE code, tap,
threshold and trims that the logic found when it was brought up on the
model of the same corner, and the clock phase from the model.

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| channel_loss | 14.0 to 14.5 dB | 14.25 dB | every corner | channel model |
| channel_pulse | at most 5 % | 0.19 % | ss_hot | channel model |
| prbs_typical, prbs_every_corner | 0 errors | 0 of 127 | every corner | schematic |
| prbs_clock_error | 0 errors | 0 of 127 | ss_hot, 48 % duty, 1 ps skew | schematic |
| prbs_bits | at least 127 | 127 | every corner | schematic |
| eye_height | at least 60 mV | 288.0 mV | ss_cold | schematic |
| eye_width | at least 0.35 UI | 0.725 UI | ss_hot | schematic |
| energy | at most 1.5 pJ/bit | 0.350 pJ/bit | tt | schematic |
| ctle_peaking | at least 6 dB | 8.17 dB | ss_hot | schematic |
| gain_bandwidth | at least 11.2 GHz | 16.28 GHz | ss_hot | schematic |
| gain_peaking | at most 3 dB | 2.44 dB | ff_cold | schematic |
| dfe_loop | at most 71.4 ps | 29.6 ps | ss_hot | schematic |
| dcoc_residual | at most 10 mV | 3.60 mV | ff_cold, worst of 20 seeds | schematic |
| dcoc_corner | at most 1.0 MHz | 0.773 MHz | ff_cold, worst of 20 seeds | schematic |
| dcoc_seeds, slicer_seeds | at least 20 | 20 | every corner | schematic |
| slicer_offset | at most 8 mV | 2.54 mV | ff_cold, 20 seeds, three slicers, tap codes 0 to 63 | schematic |
| model_eye | at least 60 mV | 286.5 mV | ss_cold | model |
| model_agreement | at most 20 % | 4.4 % | tt | model and schematic |
| timing_margin (stretch) | at least 0.2 UI | 0.72 UI | ss_hot | model estimate |
| logic_bench, logic_cases | 0 failures, at least 3 cases | 0 of 19 cases | tt, on four corners' models | logic bench, model |
| logic_reset | 0 unknown outputs | 0 | after reset | Icarus |
| flow_violations | 0 | 0 | routed layout, slow and fast | flow |
| flow_setup, flow_hold | at least 0 ns | 0.039 ns, 0.020 ns | slow and fast corner, 5 % derate | flow |
| doubled-wire lane rows (stretch) | as above | 0 errors, 291.0 mV, 0.763 UI, model 4.7 % | ss_cold (every corner in doc/wire2x.rst, of f483e20) | schematic |
| doubled-wire block rows (stretch) | as above | 8.15 dB, 15.16 GHz, 1.74 dB, 37.3 ps | ss_hot, ff_cold | schematic |
| err_ratio (project) | 0.2 to 0.8 | 0.00 | tt, ss_cold, ff_cold (met at ss_hot only) | schematic, open |
| eye_centre (project) | at most 0.1 UI | 0.032 UI | ss_hot | schematic |
| slicer_offset_at_trim (project) | at most 8 mV | 1.84 mV | tt, at tap 0 | schematic |
| offset_tap_shift, offset_cal_shift (project) | at most 1 mV sigma | 0.32 mV, 0.72 mV | ss_hot, ff_cold | schematic |
| trim_limit_data (project) | 0 | 0 | every corner | schematic |
| trim_range, trim_monotonic (project) | at least 75 mV, 1 | 75.9 mV, 1 | ss_cold | schematic |
| trim_step (project) | at most 2 mV | 2.171 mV | ff_cold (met at the other corners) | schematic, open |
| cal_leak (project) | at most 1.0 mVpp | 0.039 mVpp | ff_cold | schematic |
| model_eye_typical (project) | at least 60 mV | 346.6 mV | tt | model |
| thr_span, thr_zero, thr_monotonic, thr_step (project) | 1.3, +/-5 mV, 1, at most 2 mV | 1.53, -0.15 mV, 1, 1.58 mV | ff_cold, worst of 20 seeds | schematic |
| dcoc_corner_floor, dcoc_cal_settle (project) | at least 0.2 MHz, at most 4 us | 0.257 MHz, 2.46 us | ss_hot | schematic |

The slicers are trimmed under CAL at tap 0 and hold the trim in operation at
every tap code: the summer draws its unused tap current from the midpoint of
two resistors, so its offset moves by 0.14 to 0.32 mV sigma between tap 0
and tap 63, and the offset loop's second preamplifier stage holds the shift
between CAL and operation to 0.26 to 0.72 mV sigma. The 7-bit trim reaches
75.9 to 120.1 mV a side in steps of at most 1.28 to 2.17 mV, read with the
slicer inputs at the summer's own common mode, and no data trim ends at a
limit. The step at ff_cold misses row trim_step, because the trim's weight
follows the slicers' overdrive, and the one attempt of four that met both
trim rows starved the latch at ss_hot (doc/attempts/trim_step.rst). The model's eye
on the lane's own pad waveform lies within 1.1 to 4.4 % of the transistor
eye at the four corners (4.1 % on the distorted clock). With its
compression removed, which is what a linear CTLE template predicts, it
overstates the eye by 3.6 to 19 times. The logic brought itself
up on the model at every corner, trimmed the slicers to within one code of
the model's 50 % vote, settled the tap and threshold within two codes of the
model's own LMS equilibrium and counted no error in 100144 bits; with
+60 mV on the error slicer it still reached CHECK, and with 20 mV added to
it after the trim at ss_cold the threshold took up the offset inside its
range. The 8-bit threshold DAC, two R-2R ladders of the kit's resistors,
steps by 1.0 to 1.6 mV at the trip point over 20 mismatch seeds and reaches
1.53 to 1.55 times the largest one level. Row err_ratio stays open: on the
transistors the ones after a zero sit 4 to 10 mV above those after a one,
a gap that the model does not show, and the threshold that the logic finds
on the model lands up to 7 mV from it (doc/attempts/err_ratio.rst). The model package loads in
pyibis-ami's checker from any folder at every corner setting (section
"Model for a board team"). Every margin at every corner with doubled wire
loads is in `doc/wire2x.rst`, from commit f483e20, before the 8-bit
threshold DAC (`make wire2x` and `make crossed` were not run again on it),
and the datasheet gives every figure by corner.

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
bench at every corner with doubled wire loads, the slicer bench over all 128
trim codes, and writes doc/wire2x.rst,
`make crossed` runs each block bench at the crossings of process, supply,
temperature and passives (doc/crossed_corners.rst), and `make tap_trade`
runs the lane and the model at tap codes 0 and 24 at tt. `make flow` takes
the logic through the OpenROAD flow into build/flow, and `make flow_plot`
and `make schematic_plots` draw the datasheet's layout and schematic
pictures, and `make offset_plot` the histogram of residual offsets from the
offset bench of a sign-off run. `make model-bench CORNER=tt` runs the model
alone, `make logic` builds the logic bench, and `make logic_cases` writes the
logic bench's model parameters for the four corners from the model bench.
The receiver model is described in `model/README.rst`, and the logic is in
`rtl/`.

## Model for a board team

The receiver model goes to a board team as one folder, which `make
model_package` assembles in `build/model_package/rx14`: rx14.ibs, rx14.ami,
rx14_hot.ami, the library librx14_ami.so (Linux x86-64), one parameter file
for each corner and the check-ami vectors under `check/`. The files must stay
together, because the library reads its parameter file from its own folder,
not from the simulator's working folder.

In the board team's IBIS-AMI tool the pins of component RX14 name the model
selector `rx14_sel`, which offers two models. Both are tt at the typical
setting and ff_cold at the fast one. At the slow setting `rx14_rx` is ss_cold
and `rx14_rx_hot` is ss_hot. The simulator's corner setting reaches the
library through the Format Corner parameter `param_file`, so nothing else has
to be set for the corner. The user parameters are boost, tap, thr, the three
slicer trims, phase_ps and compression (model/README.rst). AMI_Init names the
corner and the parameter file it read in its message, and fails with that
file's path when it is missing or unreadable.

Before use the folder can be checked in place, from any working folder:

```
check-ami build/model_package/rx14/rx14.ibs -m rx14_rx
check-ami build/model_package/rx14/rx14.ibs -m rx14_rx_hot
```

Each must report PASS for its three configurations (typical, slow, fast).
The parameter files are written from the model bench of a sign-off run by
`make model_params SIGNOFF_RUN=build/signoff/lane`, and the check vectors
after them by `make model_golden`.

The datasheet is in `doc/datasheet.rst`, the design-review table in
`doc/design_review.rst`, the design failures met so far in
`doc/design_notes.rst` and the attempts on unmet targets in `doc/attempts/`.
