# ambient_loop: the dark source current moved the TIA bandwidth

## Seen

With the off-side clamp in the loop, tia_ac (extracted core) read 91.0, 86.0 and 92.7 MHz at tt, ss_cold and ff_hot, against 95.2, 85.5 and 100.7 MHz with the first loop, and tia_noise rose by about 0.1 to 0.2 nA. In the dark operating point the clamp held the source at 13.7 nA (tt).

## Cause

Cutting each new tap of the loop off `tia_out` and `pd` in turn on a netlist copy moved tia_ac at tt by under 0.3 MHz. A current source at the same gate voltage did not: with the source's gate held at 1.8 V the bandwidth read 94.9 MHz, at 1.18 V (the clamp) 91.0 MHz, and with 14 nA drawn out of `pd` by the bench's photodiode source it read 94.9 MHz again, while the first loop with 14 nA pushed into `pd` read 91.3 MHz. The source's nanoamperes put `tia_out` about 0.14 mV below `pd`, and the TIA's clamp, which rests at zero bias, changes its capacitance with that sign (the kit's step at a drain-source swap). Any dark source current above about 10 pA does it.

## Fix

The clamp's replica MX is a pfet_01v8_lvt (8 um, L 1 um). At the same gate it carries about 1e4 times the current of the plain source, so the clamp holds the source at picoamperes while it still sets a gate voltage that does not drift with the dark time. Being an lvt device, MX at L 0.5 um and 128 um could not turn off at ff_hot, so it is short and narrow. tia_ac then reads 94.7, 85.7 and 100.0 MHz (netlist copy), within 1% of the first loop.

The dark timer read `clx`, which the lvt replica now leaves high at tt and ff_hot, and which stayed low in light at ss_cold, because the cascode MXC had its gate at `tail_bias` and stayed off at -40 C. There the one-shot stayed armed after its end and re-fired (ss_cold, 100 uA, light 50 us after `done`). The timer now reads a plain replica of the source (MXD, 8 um) against a long sink, which rises once the source carries about 0.2 uA, and MXC's gate is at `vss`.

The pd filter's switch MPDS moved from `pd` to `fm`, so `pd` carries no switch, and its resistor is two sections of 120 um. With the schematic as committed (`signoff sim signoff/cactus_eye.toml tia_ac tia_noise --corner C`, extracted core) tia_ac reads 94.69, 85.75 and 100.05 MHz at tt, ss_cold and ff_hot, within 1% of 95.2, 85.5 and 100.7 MHz, and tia_noise 44.75, 44.39 and 46.68 nA against 44.7, 44.3 and 46.6 nA, still 0.05 to 0.09 nA over. A netlist copy with the first fast-mean section at 28 kOhm read 44.60, 44.11 and 46.55 nA but cost 1.3% of bandwidth, so the 97 kOhm section and its noise stand.
