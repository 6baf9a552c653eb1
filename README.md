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

RESULTS_SECTION

## Tools

The project needs these tools on the machine: ngspice 45 with the OSDI
BSIM-CMG model of the ASAP7 kit under `PDK_ROOT`, xschem, g++ for the model
library, Python 3 with the packages in `requirements.txt` (pyibis-ami among
them), and `signoff`, the project's sign-off command.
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

`.ci/run` installs what the run needs, calls `make test` and prints its own
wall and CPU time. Longer sweeps stay out of CI: `make crossed` runs each
block bench at the crossings of process, supply, temperature and passives
(doc/crossed_corners.rst), and `make tap_trade` runs the lane and the model
at tap codes 0 and 24 at tt. `make model-bench CORNER=tt` runs the model
alone. The receiver model is described in `model/README.rst`.

The datasheet is in `doc/datasheet.rst`, the design-review table in
`doc/design_review.rst`, the design failures met so far in
`doc/design_notes.rst` and the attempts on unmet targets in `doc/attempts/`.
