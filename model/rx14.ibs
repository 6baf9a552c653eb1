| ---------------------------------------------------------------------------
| rx14.ibs  IBIS receiver of the RX14 lane with its AMI model
| ---------------------------------------------------------------------------
|
[IBIS Ver]        8.0
[File Name]       rx14.ibs
[File Rev]        1.1
[Source]          RX14 receive lane, pre-layout, ASAP7 predictive models
[Notes]           The pads are terminated in 2 x 50 ohm to a 0.45 V centre tap. The
                  clamp tables give that termination, not measured clamps. The two
                  models differ only in their slow corner: rx14_rx is slow at -40 C
                  (ss_cold), rx14_rx_hot at 105 C (ss_hot). Typical is tt at 25 C
                  and fast is ff_cold, 0.735 V at -40 C, in both.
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
1      RXP          rx14_sel
2      RXN          rx14_sel
3      VDD          POWER
4      VSS          GND
|
[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max
1           2        0.02V  0ns         NA          NA
|
[Model Selector]  rx14_sel
rx14_rx           Slow corner ss_cold, 0.665 V at -40 C
rx14_rx_hot       Slow corner ss_hot, 0.665 V at 105 C
|
| ---------------------------------------------------------------------------
| Slow corner cold
| ---------------------------------------------------------------------------
|
[Model]           rx14_rx
Model_type        Input
Vinl = 0.40V
Vinh = 0.50V
C_comp            150.0fF   NA        NA
|
[Voltage Range]     0.70V     0.665V    0.735V
[Temperature Range] 25        -40       -40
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
|
[AMI Test Configuration] typ_tt
Type                        Time_domain
Executable_index            1
AMI_input_parameters_file   check/rx14_rx_typ.txt
Input_IR_file               check/impulse.txt
Golden_IR_file              check/tt_impulse.txt
Input_waveform_file         check/wave.txt
Golden_waveform_file        check/tt_wave.txt
AMI_Output_Parameters_file  check/tt_out.txt
|
[AMI Test Configuration] slow_ss_cold
Type                        Time_domain
Executable_index            1
AMI_input_parameters_file   check/rx14_rx_slow.txt
Input_IR_file               check/impulse.txt
Golden_IR_file              check/ss_cold_impulse.txt
Input_waveform_file         check/wave.txt
Golden_waveform_file        check/ss_cold_wave.txt
AMI_Output_Parameters_file  check/ss_cold_out.txt
|
[AMI Test Configuration] fast_ff_cold
Type                        Time_domain
Executable_index            1
AMI_input_parameters_file   check/rx14_rx_fast.txt
Input_IR_file               check/impulse.txt
Golden_IR_file              check/ff_cold_impulse.txt
Input_waveform_file         check/wave.txt
Golden_waveform_file        check/ff_cold_wave.txt
AMI_Output_Parameters_file  check/ff_cold_out.txt
[End Algorithmic Model]
|
| ---------------------------------------------------------------------------
| Slow corner hot
| ---------------------------------------------------------------------------
|
[Model]           rx14_rx_hot
Model_type        Input
Vinl = 0.40V
Vinh = 0.50V
C_comp            150.0fF   NA        NA
|
[Voltage Range]     0.70V     0.665V    0.735V
[Temperature Range] 25        105       -40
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
Executable  Linux_gcc_64  librx14_ami.so  rx14_hot.ami
|
[AMI Test Configuration] typ_tt
Type                        Time_domain
Executable_index            1
AMI_input_parameters_file   check/rx14_rx_hot_typ.txt
Input_IR_file               check/impulse.txt
Golden_IR_file              check/tt_impulse.txt
Input_waveform_file         check/wave.txt
Golden_waveform_file        check/tt_wave.txt
AMI_Output_Parameters_file  check/tt_out.txt
|
[AMI Test Configuration] slow_ss_hot
Type                        Time_domain
Executable_index            1
AMI_input_parameters_file   check/rx14_rx_hot_slow.txt
Input_IR_file               check/impulse.txt
Golden_IR_file              check/ss_hot_impulse.txt
Input_waveform_file         check/wave.txt
Golden_waveform_file        check/ss_hot_wave.txt
AMI_Output_Parameters_file  check/ss_hot_out.txt
|
[AMI Test Configuration] fast_ff_cold
Type                        Time_domain
Executable_index            1
AMI_input_parameters_file   check/rx14_rx_hot_fast.txt
Input_IR_file               check/impulse.txt
Golden_IR_file              check/ff_cold_impulse.txt
Input_waveform_file         check/wave.txt
Golden_waveform_file        check/ff_cold_wave.txt
AMI_Output_Parameters_file  check/ff_cold_out.txt
[End Algorithmic Model]
|
[End]
