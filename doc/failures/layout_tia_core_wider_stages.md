# tia_core: DRC and LVS failures after the stages grew

## Seen

The first `signoff run signoff/tia_core.toml` after the stage gained its trough load (stage pitch 10.5 to 19 um) failed DRC with one metal2 width error (met2.1, 0.14 um) at the body route's turn below the clamp, near (24.6, -5.8). After the diode load's share changed in xschem/tia_stage.sch, LVS then reported the old widths of M3 and M4 in the schematic (4 um against 3.5 and 4.5 um drawn).

## Cause

The body route runs on metal3 from the tap of Rf and turns down to the clamp's ring on metal2. With the wider stages the turn point moved to the right of the ring's tie, and the horizontal metal2 piece then stopped at the vertical one's edge, leaving a notch narrower than the rule.

build/xschem/tia_core.spice carries the stage's subcircuit, but make rebuilt it only when tia_core.sch or a symbol changed, so an edit of tia_stage.sch left the core's netlist stale.

## Fix

The turn is now placed 1 um past the tie and the metal2 piece spans the tie's full width. The Makefile makes the core's netlist depend on tia_stage.sch. DRC, LVS, the block row and the clamp's fault then passed (SIGNOFF PASS tia_core).
