# ambient_loop: an operating point with the one-shot half set

## Seen

With the one-shot in the loop, the operating points of the ambient_loop bench read 298 uA of range, 327 uA of supply in the dark and no loop margin at tt. The dark operating point had `fired` and its complement both at 0.73 V, `fast` at 1.4 V, the fast drive on, the integrator at 40 mV and the source at 200 uA, with `pd` at 1.76 V.

## Cause

A latch has a third operating point between its stable states, and Newton's method with gmin stepping can land there. With `fast` taken from the latches alone, that point turned the drive on, and the drive pulled the source fully on, which held the fast mean low and so kept the state consistent. The same point could reach every bench whose operating point includes the ambient loop (tia_ac, tia_noise, startup), and move the dark TIA.

## Fix

`fast` is a three-input NOR: fired, not ended, and the comparator high. Where the fast mean is below the level, as in every operating point, the drive is off whatever state the latches take. A `.nodeset` in the ambient_loop bench starts the latches disarmed as well. The operating points then read 97.5 uA of range and 7.5 uA of supply at tt.
