# Offset bench: cal_sar silent in a second transient

## Seen

The offset bench was first written as two transient runs in one deck (`tran`, then `alterparam` of cal_en, `reset` and `tran` again), so that each power-up would start from 0 V on every node. On a small test deck with cal_sar in d_cosim, the first run calibrated as expected. The second run printed "This VVP simulation has already run and can not be reused" and d_cosim reported 4/0 inputs and 8/0 outputs, so cal_sar drove nothing. A second `tran` without `reset` failed the same way. This was seen with ngspice 45 and Icarus 13, before the channel was simulated.

## Cause

d_cosim starts the Icarus image through libvvp, which runs one simulation per process and can't be restarted after its first one ends.

## Fix

Both power-ups share one transient. After the pulses of the first power-up (cal_en low), the supply ramps down to 0 V, `rst_n` falls, and cal_en rises while the supply is off. The supply stays at 0 V for 1 us and then ramps up again. The second power-up (cal_en high) starts from a powered-down channel whose nodes have discharged, rather than from exactly 0 V. The post script checks that `done` is low out of each reset and rises once before the first pulse of each power-up.
