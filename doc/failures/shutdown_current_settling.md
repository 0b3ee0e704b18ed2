# Shutdown current at tt

## Seen

The modes bench reads the current into `vdd` 1 us after `done`, with `en` low since power-up. At tt (2 uA) it read 1.05 uA against 1 uA. Ammeters in each block's supply, in a copy of the run's deck, gave at tt: ambient loop 0.58 uA, TIA core 0.03 uA, chip buffer 0.04 uA, detector 4.5 nA, the rest under 4 nA each; at ss_cold the ambient loop drew 0.59 uA and the TIA core 0.62 uA. The modes bench gave 7.97 uA at ff_hot (limit 10 uA).

## Cause

The ambient loop's share is the same at tt and at -40 C, so it is not leakage but a current that the loop's preset or its clamp replica keeps in shutdown; it has not been traced to a device yet. The TIA core's share at ss_cold is the front end's floating nodes (`pd` with its 4 pF, the stage outputs) still charging toward `vdd` through the switched-off stages 1 us after `done`.

## Status

Open, on the pending list. With 100 uA of light present during the reading the pin drew 38.6 uA at ss_cold, since part of the photocurrent is then supplied from `vdd`; the bench now starts the light just before the wake, so the row is a dark figure.
