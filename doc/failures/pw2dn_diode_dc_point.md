# Kit junction diode upsets the DC point of the clamp's p-well

## Seen

With the p-well to deep n-well junction of the clamp in tia_core as the kit's diode (sky130_fd_pr__model__parasitic__diode_pw2dn, anode at `body`, cathode at `vdd`), the dark operating point of the TIA broke Kirchhoff's current law at `body`. In tia_loop at ss_cold (schematic, a trial core with a 40 um clamp at tap 5 and 100 um2 of junction), 7.9 uA flowed from `body` into the upper segments of Rf while the lower segments, the clamp and the diode itself carried under 1 pA, and `tia_out` sat 33 mV below `pd` in the dark. With the chosen core (45 um clamp at tap 4, junction of 65 um2 and 32 um), tia_ac moved with it:

| Junction at `body` | tia_ac tt | tia_ac ss_cold |
|---|---|---|
| kit pw2dn diode | 84.8 MHz | 114.0 MHz |
| the same model with its series resistance set to 0 (scratch copy) | 93.9 MHz | |
| 30 fF capacitor | 94.3 MHz | 85.0 MHz |

The same happens with every level 3 diode of the kit (pw2dn, pw2dn_defet, ps2dn, pw2nd_05v5) in a deck of a diode alone, reverse-biased from 1.62 V and fed through 5 kOhm from 0.8 V: the node settles at 0.8066 V with 1.32 uA flowing into it through the resistor and no current leaving through the diode's cathode. reltol 1e-6, vntol 1e-9, abstol 1e-15, rshunt and either matrix solver leave it unchanged, and the error appears without the start-up file's ngbehavior setting too.

## Cause

Every kit diode gives rs = 900e-12 in a level 3 model. Under the kit's `.option scale=1e-6`, ngspice 45 turns it into a series resistance near 1e-11 Ohm, whose conductance near 1e11 S fills the node's row of the matrix. The conductances of Rf (about 1e-4 S) are then lost in rounding, so Newton's method stops with the node where it began and reports convergence, since only the voltage steps are tested. A scratch copy of the model with rs = 0 behaves. Where the node is held by a low impedance the error stays small: the bench photodiode's pw2nd_05v5 diode at `pd` moves no figure (tia_ac at tt 93.9 MHz with and without its series resistance).

## Fix

The junction stands in tia_core as its capacitance, Cwell between `body` and `vdd`, sized from the kit's own pw2dn parameters (cj, mj, pb, cjsw, mjsw, php) at the drawn area and perimeter and about 0.9 V of reverse bias: 27 fF at tt. The compression map computes it the same way at each corner (34 fF at ss_cold, 21 fF at ff_hot). Its leakage, under 1 pA, is left out. The kit's diode can return once the simulator scales the level 3 series resistance correctly.
