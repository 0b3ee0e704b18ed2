# Planted fault: the feedback capacitor's slip caught no more

## Seen

In the CI run at 3f8e6ce the fault feedback_cap_swapped_digits (Cf drawn 6.3 um wide in place of 3.6 um) was not caught: the model's own bandwidth read 80.6 MHz at ss_cold with it, against the row's 80 MHz.

## Cause

The shutdown footers and the detector's load raised the dark bandwidth at ss_cold from 88.7 to 90.5 MHz (tia_ac), and the same slip now leaves the model just above the row.

## Fix

The slip is now the length, 5.2 um in place of 2.5 um, which about doubles Cf. On a copy of 3f8e6ce with that patch the model gave 77.4 MHz at ss_cold and tia_core's own configuration 76.8 MHz, with DRC and LVS clean. The design was not changed to let the fault be caught.
