# Packet end after strong light

## Seen

Channel bench at tt, 100 uA, the second packet of 1 us at 2 uA starting 1 us after the judged packet (schematic except the drawn blocks): `lit` fell 0.38 us after the last light as designed, then rose again 0.3 us later, `chips` was high for 336 ns in the gap, and the second packet had 25 chip errors of 49 judged.

## Cause

After the last light the ambient source still carries the mean (about 32 uA 60 ns after the last light) and the slow loop turns it off over about 0.6 us, so `tia_out` undershoots to 0.62 V. `thr` follows it down through Rm Cm, and once the source is off `tia_out` recovers faster than `thr`, running 20 to 30 mV above it from 0.7 us to past 2 us after the last light. The detector reads that as light, and a 2 uA packet (10 mV of half swing) rides on the difference. This is the case of the design review's finding 29, which the two-packet runs behind the plan did not show.

## Status

Open and on the pending list. No trip at the packet's end is built, as the plan chose; a fix needs one (the source cut at the fall of `lit`, and `thr` pulled to `tia_out` for a short time after it) and goes back to review.
