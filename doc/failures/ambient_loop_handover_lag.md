# ambient_loop: hand-over step from the lag of hold behind the integrator

## Seen

With the fast drive on the 20 pF plate, the source still rose by 5.9 uA (11.8% of the mean photocurrent) within 100 ns after the fast path stopped, at tt, 100 uA, +3 sigma.

## Cause

The gate follows the integrating plate through R1 (26 kOhm) with C2 (2.5 pF) on the gate side, a lag of about 70 ns. While the drive ramps the plate, the gate trails it by the ramp rate times 70 ns, and catches up after the drive stops.

## Fix

C2 is gone; the gate of the clamp's replica (MX, about 0.6 pF) and the wiring are the only capacitance on `hold`, which cuts the lag and raises the slow loop's margin (87 degrees at 60 uA). The hand-over step is measured over the 40 ns before and after the end, and reads 0.1 to 7.6% over the corners, except ff_hot at 30 uA with +3 sigma and the light 50 us after `done`, 15.5%: there the fast path ends 0.73 us after the first light, with the slow transconductor still saturated, and its own current through R1 continues the ramp. That case is open.

With the two-section fast mean, a least drive of 1.5 units and the taper ending at about 3.5 units of source current (doc/failures/ambient_loop_level_spread.md, attempt 10), the case reads 4.6% and every hand-over of the bench at most 4.6% (ff_hot), 3.9% (tt) and 3.8% (ss_cold).
