# ambient_loop: preset current still decaying at a weak first light

## Seen

With the replica sink at W 0.42 um L 3 um, the source starts at 0.13 to 0.26 uA when `cal` falls. At 2 uA peak-to-peak with the transconductor offset at +20 mV, the ambient_loop bench (`signoff sim`, schematic) read 6.99 us at tt and 7.00 us at ff_hot, with the mean still 8.2% and 6.0% of the swing off its settled value at the end, and found no settling at all at ss_cold.

## Cause

In the dark the transconductor sees `thr` below its balance point and drives the source off, but at +20 mV of offset it does so with a small part of its tail. The preset current then takes several microseconds to fall. A 2 uA signal gives only 20 mV of swing at `tia_out`, so the band is 1 mV, which 0.1 uA through Rf already fills.

## Fix

The sink into the replica was lengthened to L 20 um (about 45 nA) and the replica doubled to W 96 um, so the source started near 20 nA. The same runs then read 1.72 us (tt), 1.98 us (ss_cold) and 1.42 us (ff_hot). That preset cost about 0.6 us at 30 uA, so the final circuit uses a replica equal to the wider source (W 64 um) on the same 45 nA sink (two devices of L 10 um, doc/failures/ambient_loop_cold_start.md), and the source starts at 20 to 35 nA.

That bench started from an operating point with the preset already set. From a cold power-up the replica could not charge the integrator in time, and the preset was rebuilt (doc/failures/ambient_loop_preset_power_up.md), which brings the decay back at 2 uA with +3 sigma.
