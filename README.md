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

The table below gives every row of the specification with the worst figure
over the corners. All figures come from the schematic, in the whole sign-off
run (`signoff run signoff/lane.toml`, within the test command) of commit
c57cb69 on a clean clone, and again of e34693b with the same figures. The
lane figures are transient runs of 247 bits through the channel, with 127
bits compared after 32 settling bits.
Rows of the model, the logic, the flow and the mismatch benches are not built
yet and stand in `signoff/pending`.

| Row | Limit | Worst | Where |
|---|---|---|---|
| channel_loss | 14.0 to 14.5 dB | 14.25 dB | every corner |
| channel_pulse | at most 5 % | 0.19 % | ss_hot |
| prbs_typical, prbs_every_corner | 0 errors | 0 of 127 | every corner |
| prbs_clock_error | 0 errors | 0 of 127 | ss_hot, 48 % duty, 1 ps skew |
| prbs_bits | at least 127 | 127 | every corner |
| eye_height | at least 60 mV | 303.5 mV | ss_cold |
| eye_width | at least 0.35 UI | 0.707 UI | ss_cold |
| energy | at most 1.5 pJ/bit | 0.331 pJ/bit | tt |
| ctle_peaking | at least 6 dB | 8.21 dB | ss_hot |
| gain_bandwidth | at least 11.2 GHz | 13.87 GHz | ss_hot |
| gain_peaking | at most 3 dB | 0 dB | every corner |
| dfe_loop | at most 71.4 ps | 23.4 ps | ss_hot |
| eye_height_2x_wire | at least 60 mV | 303.3 mV | ss_cold |
| eye_width_2x_wire | at least 0.35 UI | 0.691 UI | ss_cold |
| energy_2x_wire | at most 1.5 pJ/bit | 0.342 pJ/bit | tt |
| ctle_peaking_2x_wire | at least 6 dB | 8.18 dB | ss_hot |
| gain_bandwidth_2x_wire | at least 11.2 GHz | 12.79 GHz | ss_hot |
| dfe_loop_2x_wire | at most 71.4 ps | 28.9 ps | ss_hot |
| prbs_2x_wire | 0 errors | 0 of 127 | every corner |
| dcoc, offset, model, logic and flow rows | | not built | pending |

The project adds rows of its own, met at every corner on the schematic in the
same run: the offset-loop corner is 0.24 MHz or more, the gain-stage output
settles within 2.5 us of a CAL step, the deserializer words carry no wrong
bit, and the clock buffer holds 0.54 ps of skew and a duty cycle of 50.0 to
50.1 %.

## Tools

The project needs these tools on the machine: ngspice 45 with the OSDI
BSIM-CMG model of the ASAP7 kit under `PDK_ROOT`, xschem, Python 3 with the
packages in `requirements.txt`, and `signoff`, the project's sign-off command.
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

The test command runs the measurement tests and the whole sign-off:

```
make test
```

`.ci/run` installs what the run needs and calls `make test`. The datasheet is
in `doc/datasheet.rst`, the design-review table in `doc/design_review.rst` and
the design failures met so far in `doc/design_notes.rst`.
