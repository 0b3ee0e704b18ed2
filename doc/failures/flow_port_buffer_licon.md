# flow: delay cells as port buffers, flagged by Magic

## Seen

The first routed cal_sar passed the detailed router (0 violations) and the flow's KLayout deck (0 items). Magic's full DRC deck on the same GDS, run outside CI, gave 20 errors, all licon.8a (poly overlap of a poly contact under 0.08 um in one direction), two in each of the 10 instances of sky130_fd_sc_hd__clkdlybuf4s15_1.

## Cause

The resizer buffers every port during global placement and, left to itself, picked clkdlybuf4s15_1, a clock delay cell, for the 3 inputs and 8 outputs. The rule is flagged inside that cell as the kit draws it, and the router and the KLayout deck do not check it.

## Fix

BUFFER_PORTS_ARGS names sky130_fd_sc_hd__buf_2 for the port buffers. The next `make flow` placed 11 buf_2 at the ports, and `make flow-drc` gave 0 Magic errors, with 0 route violations, 94.81 ns of setup slack and 0.148 ns of hold slack.
