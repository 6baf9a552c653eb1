| ---------------------------------------------------------------------------
| rx14.ibs  IBIS receiver of the RX14 lane with its AMI model
| ---------------------------------------------------------------------------
|
[IBIS Ver]        7.0
[File Name]       rx14.ibs
[File Rev]        1.0
[Source]          RX14 receive lane, pre-layout, ASAP7 predictive models
[Notes]           The pads are terminated in 2 x 50 ohm to a 0.45 V centre tap. The
                  clamp tables give that termination, not measured clamps.
[Disclaimer]      Pre-layout model from block simulations.
|
[Component]       RX14
[Manufacturer]    RX14 project
[Package]
| variable        typ       min       max
R_pkg             0.0       NA        NA
L_pkg             0.0nH     NA        NA
C_pkg             0.0pF     NA        NA
|
[Pin]  signal_name  model_name  R_pin  L_pin  C_pin
1      RXP          rx14_rx
2      RXN          rx14_rx
3      VDD          POWER
4      VSS          GND
|
[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max
1           2        0.02V  0ns         NA          NA
|
[Model]           rx14_rx
Model_type        Input
Vinl = 0.40V
Vinh = 0.50V
C_comp            150.0fF   NA        NA
|
[Voltage Range]   0.70V     0.665V    0.735V
|
[GND Clamp]
| Voltage   I(typ)      I(min)   I(max)
-0.70V      -23.0mA     NA       NA
 0.00V       -9.0mA     NA       NA
 0.45V        0.0mA     NA       NA
 0.70V        5.0mA     NA       NA
 1.40V       19.0mA     NA       NA
|
[POWER Clamp]
| Voltage   I(typ)      I(min)   I(max)
-0.70V       0.0mA      NA       NA
 0.00V       0.0mA      NA       NA
 0.70V       0.0mA      NA       NA
 1.40V       0.0mA      NA       NA
|
[Algorithmic Model]
Executable  Linux_gcc_64  librx14_ami.so  rx14.ami
[End Algorithmic Model]
|
[End]
