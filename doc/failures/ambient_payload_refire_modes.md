# Ambient loop: one more firing at ff_hot after the modes

## Seen

In the CI run at 15c25a0 the row payload_fast_off_ff_hot read 1 firing (ambient_loop, ff_hot, 30 uA, first light 50 us after `done`, transconductor offset +29.9 mV), where the CI run at 8500dd7 read 0 in every case. `signoff sim signoff/cactus_eye.toml ambient_loop --corner ff_hot --at ipp=3e-5 --at tdark=5e-5 --at vos=0.0299` on the same commit gave the same firing. The other 11 cases at ff_hot and every case at tt and ss_cold read 0.

## Cause

Not traced. Between the two runs the loads of `tia_out` and `thr` in the bench gained the detector, the bias block gained its shutdown switches, and each TIA stage its footer. The case was already close: the design review's fourth round records two more firings at ss_cold with a 4.5 sigma offset.

## Status

Open, on the pending list with its figure. No attempt at a fix has been made yet.
