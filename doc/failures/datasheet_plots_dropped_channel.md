# Datasheet plots: a curve's function dropped, its call left

## Seen

`make plots` at b035eab stopped after the transimpedance curve with "NameError: name 'channel' is not defined" in scripts/datasheet_plots.py, so dcd.png, offset.png and the channel waveforms were not remade; doc/img/channel_tt.png still showed the circuit of an earlier landing.

## Cause

An earlier commit replaced the channel waveform plot with the duty-cycle sweep and moved the figure parser into cactus_eye.post, but left the call to channel() in the script's main block. `make plots` runs outside CI, so nothing caught it.

## Fix

The call now draws the acquisition at the first light (doc/img/acquisition.png: the 40 ns mean of `tia_out`, `thr` and `chips` at 2, 30 and 100 uA, tt and ss_cold) from the channel runs that the duty-cycle sweep already makes, and channel_tt.png is gone (cb203f7). The curves were remade by running the script's acquisition() and offset() after the sweep.
