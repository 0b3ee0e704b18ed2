# detector: stretcher release spread and a false lit after calibration

## Seen

Runs by hand with ngspice of the detector draft with its trim DAC at code 100000, PRBS7 Manchester at plus and minus 10 mV about `thr`.

| Try | Stretcher | lit release after the last light (ns, ss_cold / tt / ff_hot) |
|---|---|---|
| 1 | pfet switch charges 0.8 pF, sink nfet_01v8 of 0.42 um by 0.35 um on tail_bias | 1026 at tt |
| 2 | the same with 0.4 pF | 1186 / 519 / 280 |
| 3 | nfet switch discharges 0.8 pF, recharge from an eighth of the level reference's lvt diode | 428 / 366 / 302 |

In try 3 `lit` rose at ff_hot 5 ns after `cal` fell, before any light.

## Cause

A minimum nfet on tail_bias sits near its threshold, so its current changes fourfold over the corners. The false `lit` came from the untrimmed offset at code 100000 (-2.4 mV at ff_hot): `detect` was high while the level was off, and the switch was armed with the level in the same nanosecond, before `detect` had fallen. In the channel the search leaves `detect` within a step of its trip at the end of calibration, so the same race can happen there.

## Fix

The recharge current is a copy of the level reference, and the time to the Schmitt trigger's threshold goes as the supply over that current, which move together over the corners. The switch is armed from `quiet` through a slow inverter on 50 fF, tens of nanoseconds after the level current is on.
