# offset: output not at rest before the first test pulse

## Seen

In the first CI run with the ambient loop and the drawn core (`signoff run signoff/cactus_eye.toml`, extracted tia_core, mean_detector and post_amp), 2 of the 30 mismatch samples at ff_hot (samples 3 and 9) gave no calibrated offset. The post script stopped with "the output is not at rest before the first pulse". In sample 3, `chips` rested low from `done` (2.65 us) and rose by itself at 2.99 us, just before the first pulse at 3.0 us.

## Cause

While `cal` is high the ambient loop's source is held off and its integrator is preset. When `cal` falls the source still carries 0.1 to 0.35 uA and drains it over a few microseconds in the dark. The current moves `tia_out`, and `thr` follows it through the 0.5 us of Rm Cm, so the post-amplifier sees the lag as an offset of up to about 0.1 uA until the drain is over. The test pulses began 0.35 us after `done`, inside that transient.

## Fix

The test pulses of both power-ups now start 6 us after each power-up, 3.35 us after `done`. The same ten samples at ff_hot (`signoff sim signoff/cactus_eye.toml offset --corner ff_hot --samples 10`, extracted core) then all read between 0.01 and 0.09 uA, with codes 30 to 35. An offset run at ff_hot takes about 28 s of CPU time instead of 16 s.
