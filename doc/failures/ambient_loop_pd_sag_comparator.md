# ambient_loop: the level comparator fired on the sag of pd

## Seen

At ss_cold, 100 uA, +3 sigma, the fast path fired and ended at the first light and never drove the source, while tt and ff_hot acquired (`signoff sim ... ambient_loop --schematic --corner ss_cold --at ipp=100e-6 --at vos=0.0199 --at tdark=0`).

## Cause

The comparator compared the fast mean of `tia_out` with `pd` itself. At ss_cold the TIA input sags by tens of millivolts on every light chip at 100 uA, so the difference jumped with each chip before the mean had moved: the comparator rose on a sag and fell at the next chip, which set and ended the one-shot within a chip.

## Fix

`pd` reaches the comparator through the same low-pass as `tia_out` (a 106 um res_high_po and a 30 um MIM square, about 180 ns), so both sides see means. The resistor's far end puts about 14 fF on `pd` at 10 MHz.

The two low-passes then cost the start-up: CPD charged from `pd` after the supply ramp, which the TIA saw as input current, and the startup bench read 468 ns at tt against 300 ns. A switch across each resistor while `cal` is high (MPDS, MFMS) charges both capacitors during the ramp, and startup reads 43 ns (tt), 120 ns (ss_cold) and 27 ns (ff_hot).
