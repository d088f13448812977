* parse check: every leaf and the top level, expanded, one time step
.include circuits/rungyro.sp

xtop vdd 0 ref clk_out pd fast en hold b0 b1 b2 b3 q0 q1 q2 q3 q4 m0 m1 m2 m3 i0 i1 i2 i3 rungyro
vsup vdd 0 {vdd}

.control
listing expand
tran 1p 2p uic
let parse_timepoints = length(time)
print parse_timepoints
.endc
.end
