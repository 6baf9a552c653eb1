RC step written in three wrdata layouts
* ---------------------------------------------------------------------------
* rc_wrdata.sp  Source of the wrdata reader test files
* ---------------------------------------------------------------------------

V1 in 0 pwl(0 0 1n 0.7)
R1 in out 1k
C1 out 0 1p

.control
tran 0.5n 3n

* singlescale with names
set wr_singlescale
set wr_vecnames
wrdata rc_single.txt v(in) v(out) i(v1)

* paired scale columns with names
unset wr_singlescale
wrdata rc_pairs.txt v(in) v(out)

* no names line
unset wr_vecnames
wrdata rc_nonames.txt v(in) v(out)
.endc

.end
