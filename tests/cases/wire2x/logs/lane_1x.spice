* run at tt, 0.7 V, 25 C
.temp 25
.param vdd=0.7
.param res_scale=1.0
.param cap_scale=1.0
.param wire_scale=1.0
.param clock_duty=0.5
.param clock_skew_ps=0.0
.param signoff_spare0=0 signoff_spare1=0
