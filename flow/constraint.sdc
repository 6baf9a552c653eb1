# ---------------------------------------------------------------------------
# constraint.sdc  Lane logic timing constraints (ps, fF)
# ---------------------------------------------------------------------------

current_design rx14_ctrl

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------
# CK875 is exactly twice the CK1G75 period. Both are written to 10 fs so
# that the timer sees a ratio of exactly 2, because a rounding mismatch
# makes it align far-apart edges a fraction of a picosecond apart.

set word_period 571.43

create_clock -name CK1G75 -period $word_period [get_ports ck1g75]
create_clock -name CK875  -period [expr {2 * $word_period}] [get_ports ck875]

# CK875 comes from a divider clocked by CK1G75 in the lane, so it arrives
# later by one divider delay, up to about 75 ps at ss_hot with doubled wire
# loads. One mid value is given, because an early and late pair on one
# clock is not removed as reconvergence pessimism and would count against
# every CK875 hold check.
set_clock_latency -source 45 [get_clocks CK875]

# Corner and variation derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Port electrical
# ---------------------------------------------------------------------------

set clock_ports [get_ports {ck1g75 ck875}]
set data_inputs [all_inputs -no_clocks]

set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y $clock_ports
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $data_inputs
set_load 4 [all_outputs]

# ---------------------------------------------------------------------------
# Deserializer word
# ---------------------------------------------------------------------------
# The deserializer's output flops are clocked on the CK1G75 fall, half a
# period before the capture edge.

set word_ports [get_ports {d[*] err}]

set_input_delay -clock CK1G75 -clock_fall -max 90 $word_ports
set_input_delay -clock CK1G75 -clock_fall -min 20 $word_ports

# The only CK1G75 to CK875 paths are the pair registers into the word
# registers. The pair is loaded on the CK1G75 edge between two CK875 edges
# and holds for a whole CK1G75 period after the CK875 edge that reads it,
# so hold is checked against the next CK1G75 edge.
set_multicycle_path -hold 1 -from [get_clocks CK1G75] -to [get_clocks CK875]

# ---------------------------------------------------------------------------
# Bus and codes
# ---------------------------------------------------------------------------

set bus_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set ck875_period [expr {2 * $word_period}]

set_input_delay  -clock CK875 -max [expr {0.35 * $ck875_period}] $bus_inputs
set_input_delay  -clock CK875 -min [expr {0.05 * $ck875_period}] $bus_inputs
set_output_delay -clock CK875 -max [expr {0.30 * $ck875_period}] [all_outputs]
set_output_delay -clock CK875 -min 0 [all_outputs]

# ---------------------------------------------------------------------------
# Reset
# ---------------------------------------------------------------------------
# rst is asserted asynchronously and released through two flops on each
# clock, so its release may fall anywhere in a period. A one-period bound
# without a hold check keeps the wire short. The input delay only gives the
# port a clock, and the bound replaces its check.

set_input_delay 0 -clock CK875 [get_ports rst]
set_max_delay $word_period -ignore_clock_latency -from [get_ports rst]
set_false_path -hold -from [get_ports rst]
