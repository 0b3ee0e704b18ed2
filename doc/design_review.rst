Design review
=============

The plan of the channel was read by reviewers who had no part in it, with only the requirements and the plan in hand. Each finding below comes with the case that fails, worked by hand from the kit's model cards. The plan was fixed before the first schematic, and every fix is in the first cut. A second reading of the plan added findings 10 to 12, which were checked by simulation where a bench exists.

Status is ``covered`` where the named bench runs in CI and its row is met, on the extracted netlists where the block is drawn, ``open`` where the covering run or part is not built yet or the row is still missed. Open items are also on the pending list that CI prints.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 14 6

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - At 100 uA the clamp, with its body at ``vss``, needs 0.55 to 0.73 V before it conducts. The last stage cannot swing that far above V*, so the output rails, the loop opens, ``pd`` sags by 0.1 to 0.3 V and the falling edge waits 6 to 13 ns for Rf to recharge it.
     - breaks chip_errors and dcd at 100 uA
     - Clamp in an isolated p-well over deep n-well with its body at the input node, sized for under 50 mV of overdrive at 50 uA. The nomograph carries the contour of last-stage excursion against clamp voltage plus 0.1 V at ss_cold.
     - tia_loop at idc = 100 uA with ``pd_sag_mv`` and ``headroom_mv``; channel at 100 uA
     - covered by findings 13 and 14: the ambient loop takes the mean away, the clamp's body sits at a tap of Rf, and the channel decodes 100 uA at every corner
   * - 2
     - Once the clamp conducts, the feedback impedance falls toward 1 kOhm and the loop crossover rises by Rf/Zf, to 0.4 to 0.8 GHz at ff_hot against stage poles near 1.2 GHz.
     - threatens phase_margin at 100 uA and ringing in dcd
     - Feedback impedance at 100 uA kept at 2.5 kOhm or more, and a phase margin target of its own at 100 uA. The clamp size is chosen for stability as well as range.
     - tia_loop at idc = 100 uA, every corner
     - covered: the 2.5 kOhm line was dropped with the first cut's clamp, and tia_loop at 100 uA reads 56.7, 48.3 and 82.9 degrees at tt, ss_cold and ff_hot on the extracted core
   * - 3
     - A pfet_01v8 mirror in the post-amplifier leaves its node at 0.30 V at ss_cold, so the lvt pair and tail stay saturated only from 0.86 to 0.91 V of common mode. Dark V* starves the tail and strong light drives the pair into triode.
     - breaks chip_errors and dcd at ss_cold
     - pfet_01v8_lvt mirror and a tail with about 80 mV of saturation voltage.
     - post_amp_cm block bench (common mode from dark V* to V* plus the clamp voltage); channel at ss_cold
     - covered
   * - 4
     - With a pfet_01v8 mirror the balanced post-amplifier output sits 0.23 to 0.37 V away from the trip point of a ratioed inverter, which is 11 to 18 mV at the input.
     - uses most of the trim range at the corners
     - lvt mirror, and a first buffer inverter of lvt devices ratioed to the balanced level. Post-amplifier gain at least 20 and trip gap at most 0.1 V at every corner.
     - post_amp_cm (``sys_offset_mv``, ``gain_min``); trim code of the 30 offset samples kept 8 steps from either end
     - covered
   * - 5
     - With two synchroniser flops and one bit every 2 cycles, each decision reads the comparison of the previous trial code. A balance point between codes 24 and 25 ends at code 15.
     - breaks offset_cal in most samples
     - One bit every 3 cycles, 23 cycles in all. The logic bench's comparator model carries the same latency.
     - offset bench with cal_sar in d_cosim (offset_cal); logic bench
     - covered: the logic bench's comparator model carries the synchroniser's latency and finds no failed check in 1280 offsets, and a planted decision read one cycle early gives 735
   * - 6
     - Without hysteresis only one polarity of test pulse moves ``chips`` off its rest state. Taking the midpoint of the smallest flipping pulses either way reads half the true offset.
     - a measurement that passes a failing circuit
     - The offset is the smallest pulse that moves ``chips`` off its rest state, signed by that pulse, positive when ``chips`` rests low.
     - pytest cases of the offset measurement with a known offset of each sign
     - covered
   * - 7
     - The noise budget had no flicker line. The kit's nfet flicker on 4.3 pF adds 54 nA, and the total reaches 67 nA at tt.
     - breaks noise at tt
     - Stage devices about 2.5 times wider at the same current, with the stage pole re-derived for the larger gate capacitance.
     - tia_noise at every corner with flicker models on, and its check that Rf makes thermal noise
     - covered
   * - 8
     - Stepping 10 nA pulses up to the largest raw offset makes one offset run 12 to 21 us long, and 30 runs take CI to 44 to 74 minutes.
     - breaks the 30-minute aim of CI
     - 50 nA steps up to 1.5 uA before trim and 10 nA steps up to 0.2 uA after it.
     - CPU time of one channel run and one offset run, and the CI wall time, recorded with each landing
     - covered
   * - 9
     - A trim range of 20 mV with a step of 0.7 mV leaves the unit current over gm a window of 5% either way, while gm moves by 21 to 29% over the corners.
     - no row breaks
     - Range at least 15 mV at ss_cold and step at most 0.85 mV at ff_hot, with Iu/gm about 0.33 mV at tt.
     - trim_sweep block bench at every corner
     - covered
   * - 10
     - While ``cal`` is high the transmission gate hangs Cm on ``tia_out``. With a 200 Ohm gate and a last-stage output resistance of about 680 Ohm, this adds a pole near 18 MHz inside the TIA loop and leaves about 35 degrees of margin at ss_cold.
     - breaks phase_margin in a state met at every power-up
     - Gate resistance of a few kOhm, since settling in tens of ns is enough. tia_loop runs with ``cal`` low and high and reports the worse margin, and the startup bench includes the mean detector with ``cal`` high.
     - tia_loop (``pm_cal_high_deg``), startup
     - covered
   * - 11
     - The binding rows are set after extraction, but only schematics are simulated so far. Layout capacitance 15% above the estimate at ss_cold takes the phase margin from 50 to about 43 degrees while the row still passes on the schematic.
     - binding rows judged on the wrong netlist
     - The TIA, channel and offset benches are to run on the extracted netlists of tia_core, mean_detector and post_amp. The binding rows stay on the pending list until they pass that way.
     - every bench, through the layout keys of the drawn blocks
     - covered: tia_core, mean_detector and post_amp are drawn, and every bench simulates their extracted netlists
   * - 12
     - The calibrated offset carries a sign, but its row has only an upper limit. A sample that rests high and needs a 0.19 uA pulse reads -0.19 uA and passes.
     - a measurement that passes a failing circuit
     - ``offset_cal_ua`` is printed as a magnitude, and only ``offset_raw_ua`` keeps its sign.
     - pytest case with a negative offset beyond the limit
     - covered

One reported fault was rejected. A reviewer read the offset rows, which name no corners, as running at every corner. The sign-off command runs a row with samples at the typical corner alone when it names no corners, so the offset rows cost 30 runs.

The reviewers found sound the TIA start-up from 0 V, the bias mirror, the threshold precharge and its charge injection, the mean detector's ripple and settling, signal polarity, the reverse bias of the photodiode junction, the gain at 2 uA, Rf over corners, the dark loop, Rf thermal noise, the Pelgrom offset of the pair, trim DAC monotonicity, reset during calibration, the loop-gain probe, the chip error and duty-cycle definitions, and power.

Second round: the front end after the first cut
-----------------------------------------------

The first cut left the TIA loop open at ss_cold and 100 uA, and every clamp that closed it there cost the margin at tt. The rewritten front end (the ambient loop at the input, and a clamp chosen from a compression map) was given to one reviewer with the specification, the plan and the first cut's figures. The reviewer simulated nothing; the single-stage sweeps quoted in the plan were run beforehand.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 14 6

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 13
     - ss_cold, 100 uA. The top of the last stage's swing was taken from an unloaded stage. Sourcing the photocurrent it reaches about 0.48 V above V*, not 0.51 V, so a 45 um clamp with its body at the gate, which needs about 0.50 V, leaves the loop open.
     - breaks chip_errors and dcd at ss_cold
     - The plan quotes the loaded top, and the compression map judges each point with the tia_loop deck instead of single-stage sweeps.
     - compression map; tia_loop at every corner
     - covered: the map runs the tia_loop deck at every point, and tia_loop is met at every corner
   * - 14
     - tt against ss_cold, 100 uA. An 80 um clamp 0.1 V past the stage's compression point gave 20 degrees at tt, because stage 2 keeps high gain at the bottom of its swing. Every clamp that works at ss_cold conducts at tt.
     - no single clamp meets phase_margin at tt and chip_errors at ss_cold
     - The ambient loop takes the mean photocurrent away, so the clamp only trims the peak of a swing of about plus and minus 50 uA. The map adds 75 uA.
     - compression map; tia_loop at 0, 25, 50 and 100 uA, peak and trough, every corner; channel at 100 uA, every corner
     - covered: the ambient loop holds the mean, and the channel decodes 100 uA at every corner
   * - 15
     - CI. At the old per-run limits 9 channel runs and 90 offset runs alone take 297 CPU minutes, 37 minutes on 8 cores, and the loop runs were undercounted.
     - misses the 30-minute aim of CI
     - At most 2.5 CPU minutes for a channel run and 1 for an offset run on the extracted netlists at ss_cold. Offset runs at ss_cold and ff_hot power up once, with calibration.
     - CPU time of one channel and one offset run at ss_cold on the extracted netlists, and the CI wall time
     - covered: see the CPU times in the datasheet
   * - 16
     - ss_cold, dark. A stage pole ratio of 3.7 leaves 44.6 degrees, and A of 20 gives a crossover of 63 MHz against the budget's own 65 MHz floor.
     - a budget that passes a failing circuit
     - Stage pole at least 4.3 times the crossover, and A at least 21, at ss_cold.
     - nomograph or compression map at ss_cold
     - covered: A of 33.1 and a stage pole 8.6 times the crossover at ss_cold in the map
   * - 17
     - ss_cold, after extraction. The clamp's isolated p-well adds 15 to 25 fF of well junction to its body node, which the schematic lacked.
     - moves the margin after extraction
     - The p-well to deep n-well junction is in the schematic as the kit's diode at the drawn area.
     - tia_loop and tia_ac on the extracted tia_core
     - open: the kit diode can be neither simulated at this node nor matched in LVS, so it is listed; tia_loop and tia_ac are met on the extracted core

Third round: the ambient loop
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 14 6

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 18
     - ss_cold, first light at 100 uA just after ``done``. A small-signal integrator with a 100 kHz crossover must first slew its gate across a whole pfet threshold, so the source reaches 41 uA only 14 to 73 us after the first light.
     - breaks chip_errors at ss_cold
     - The integrator is preset while ``cal`` is high to the gate voltage of a diode-connected replica at about 0.1 uA, and extra slew current acts while ``thr`` and ``pd`` differ by more than about 50 mV.
     - ambient_loop bench, acquisition at 2, 30 and 100 uA with the offset at plus and minus 3 sigma, every corner; channel at 100 uA
     - open at 2 uA with the offset at +3 sigma, which is listed; every other case settles within 5 us
   * - 19
     - 100 uA, loop settled. The loop nulls the mean current through Rf alone, so with the clamp conducting only at the peak the cancelled current falls short of half the peak. A bench that holds the source at idc/2 sees half the real clamp current, and ``cal`` high with light never occurs.
     - threatens phase_margin and chip_errors at 100 uA
     - tia_loop and the map hold the source at the current that the circuit settles to, solved from a peak and a trough that share it. ``cal`` high is judged dark only. A matched clamp in the other direction is a map option.
     - tia_loop at every corner; compression map
     - covered
   * - 20
     - tt, 100 uA, every dark chip. With the clamp's body at ``pd`` the trough takes ``tia_out`` 0.50 to 0.57 V below the p-well, past the 0.3 V forward bias to which the kit's model is fitted.
     - every trough figure above 60 uA rests on a model outside its range
     - The body sits at a tap of Rf that keeps every junction within 0.3 V at the peak and at the trough, and tia_loop prints the largest forward bias.
     - tia_loop's printed forward bias at every corner
     - covered: at most 0.25 V at ss_cold and 100 uA
   * - 21
     - ss_cold, dark. The transconductor's ``pd``-side gate, sized for a 0.3 uA dark current, adds about 0.2 pF to ``pd``, and tia_ac and tia_noise left the loop out.
     - eats the noise margin unseen
     - That device is sized for capacitance, with a dark-current line of 1 uA, since a dark current moves ``tia_out`` and ``thr`` together. tia_ac and tia_noise carry the ambient loop.
     - tia_noise and tia_ac at every corner
     - covered: the loop adds 33 to 37 fF to pd; 73 to 78 fF with the fast path's filter of ``pd`` (ambient_pd_load, at most 100 fF, CI run at 8500dd7)
   * - 22
     - ss_cold, trough of a 100 uA signal. With an ideal source holding the ambient current, the last stage's diode load is off at the trough, the loop gain reaches 222 and the margin is 35 to 46 degrees with the clamps tried. This case came from a check of the plan's premise on the first-cut TIA, not from the reviewer.
     - breaks phase_margin at ss_cold once the ambient loop exists
     - The trough is the new limit, with the feedback capacitor and the ambient loop's set point as its levers.
     - tia_loop's trough at every corner; compression map
     - covered: a split stage load and 26 fF across Rf leave 48 degrees at the ss_cold trough on the extracted core

Three choices made while building the front end departed from the plan and went to the next review: each stage's diode load split into an nfet_01v8 and an nfet_01v8_lvt, a feedback capacitor of 26 fF, and an ambient crossover up to 400 kHz at strong light. They were read there and accepted. The split load is still a diode-connected NMOS load with X1 and X2 taken on its total W/L, and 400 kHz still leaves 71 degrees and moves no chip. The model's own bandwidth row at the specification's bandwidth limit was kept as a project row, since the long records run on the model. The same review judged the sensitivity at the decision, behind the post-amplifier's pole, where the chips are decided, and with the calibrated offset in the decision (fourth round below).

.. list-table:: Departures of the third round
   :header-rows: 1
   :widths: 30 50 20

   * - Departure
     - Reason at review
     - Status
   * - Each stage's diode load split into an nfet_01v8 and an nfet_01v8_lvt (6 and 2 um then, 3.5 and 4.5 um after the crossings fix)
     - still a diode-connected NMOS load, with X1 and X2 taken on its total W/L
     - closed: accepted
   * - Feedback capacitor of 26 fF (18 fF of MIM and the clamp's own 8 fF after the crossings fix)
     - sets the trough margin, which the plan's phase-margin row judges
     - closed: accepted
   * - Ambient crossover up to 400 kHz at strong light
     - 400 kHz still leaves 71 degrees and moves no chip
     - closed: accepted

Found sound in these rounds: a feedback capacitor of 50 fF costs no bandwidth, the clamp's dark leakage, the noise budget terms, the extra flicker of an lvt diode load, ``cal`` high in the dark, the 23 calibration cycles, power, start-up to a single operating point, the post-amplifier's common-mode range at ss_cold, the ambient loop's sign, range and small-signal margin, baseline wander, the transimpedance at 1 MHz, the mode changes at calibration and under the offset pulses, and the Layout section's matching and wiring margin.

Fourth round: acquisition, the crossings and the decision-point sensitivity
---------------------------------------------------------------------------

The channel's waveforms at the third round's landing showed a 70 uA overshoot of the ambient source at 100 uA and a weak-light drift that never settled, and the corner crossings left two TIA misses. The plan's new rules for acquisition, the crossings and the decision-point sensitivity, with a CPU budget, were given to one reviewer with the specification and the measured figures. The reviewer worked the cases by hand and simulated nothing.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 14 6

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 23
     - 30 uA at ff_hot with +3 sigma. The settled mean sits 70 to 80 mV above ``pd``, so a fast path that acts above about 50 mV pins the mean 30 mV below it and never ends, and at 100 uA a short sense time leaves enough ripple to cross any level near 50 mV on every two-chip run.
     - breaks both acquisition rows, and each firing in the payload moves the source by tens of uA
     - The fast path is a one-shot, armed by ``cal`` and again only after a few microseconds of dark, latched off at its first end. Its levels sit above the highest settled mean and its sense time constant is 150 to 200 ns.
     - acquisition_undershoot and payload_fast_off (ambient_loop) at every corner with the offset at plus and minus 3 sigma; acquisition_time (channel)
     - covered: one firing at 30 and 100 uA and none at 2 uA in every case, undershoot at most 10.8% (ss_cold, 100 uA), acquisition_time 0.05 to 0.23 us (CI run at 8500dd7); a start filter on the comparator's path into the drive was needed against chatter at the start level (doc/failures/ambient_loop_level_spread.md)
   * - 24
     - 100 uA at ss_cold. Fast current into the gate side of the 26 kOhm zero resistor lifts the gate by the current times 26 kOhm, which falls away when the current stops, so the source drops by most of its value at the hand-over. The ``cal`` gate as the mean detector's fast mode gives 22 to 59 ns and leaves ``thr`` at a random value when it opens.
     - breaks the acquisition rows and chip_errors at 100 uA at ss_cold
     - The fast current goes onto the 20 pF plate. ``thr`` is pulled toward ``tia_out`` through a gate of its own and 21 kOhm while the fast path acts.
     - handover_step (ambient_loop) at every corner
     - covered: hand-over step at most 6.8% (ff_hot, 30 uA, +3 sigma), no chip error at 100 uA at any corner (CI run at 8500dd7)
   * - 25
     - Dark after calibration. ``thr`` equals ``pd`` while the transconductor balances 10 to 80 mV above it, so the loop integrates toward off and walks the gate to ``vdd``. A first light after a dark wait finds the gate far beyond the preset.
     - the first chips of a burst after a dark wait are lost
     - The preset is an off-side limit at all times, by a clamp referred to a replica of the source, inert otherwise.
     - ambient_loop rows with the first light 50 us after ``done``; ambient_dark_current
     - covered: with the light 50 us after ``done`` every acquisition row holds as at ``done``; dark current at most 3.7 pA (CI run at 8500dd7)
   * - 26
     - CI. Scaled from the slower machine of CI's kind, 9 channel runs and 90 offset runs alone take 110 to 116 CPU minutes, beyond the 100-minute budget that lets CI land on 2 cores.
     - breaks CI on a 2-core machine
     - Channel preamble of 2 us, the offset bench's first pulse at ``done``, and reltol 1e-3 in the offset bench once five samples at each corner give the same offsets at both tolerances. The 30 samples of the locked row stay.
     - analysis time of every channel and offset run, recorded from the CI run of each landing
     - open: within the caps on this machine of the faster kind (channel runs 80.5 to 99.1 s, offset runs 40.4 to 47.8 s at tt and 15.7 to 19.6 s at ss_cold and ff_hot, the spec at most about 93 CPU minutes, CI run at 8500dd7); scaled by the plan's 2.5 to the slower machine, the offset runs and the spec's sum miss (pending, cpu_budget)
   * - 27
     - Crossings. Raising the bandwidth at ff, 1.98 V, 85 C with high passives needs a lower Rf, which raises the loop transmission at ss, 1.62 V, -40 C with low passives (already 41.6 degrees) and the input-referred trim step at ff_hot.
     - breaks the crossing budget and puts offset_cal at ff_hot at risk
     - A trough load in each stage, a follower from ``vdd`` gated by an eighth-size copy of the stage, lowers the loop gain at the trough alone. Rf is 8% lower and Cf 18 fF. The trim step, the CI corners at +3 sigma and the ff_hot offset samples were run again.
     - signoff/crossings.toml in CI; trim_sweep and offset at every corner
     - covered: worst crossing 87.8 MHz and 49.8 degrees in CI; 88.7 MHz and 56.5 degrees at ss_cold; trim step 0.74 mV (0.09 uA at the input at ff_hot); ff_hot offset samples at most 0.11 uA (CI run at 8500dd7)

Two minor points were taken too. The sensitivity behind the post-amplifier's pole only just meets the stretch limit once the calibrated offset is in the decision, so the budget is the stretch limit itself. The decision-point definition was judged a fair reading of the chip error rate.

Three choices made while building this round depart from the plan and go to the next review. The 150 to 200 ns gate that pulls ``thr`` toward ``tia_out`` while the fast path acts sits in ambient_loop beside the one-shot that drives it (port ``thr_fg``), not in mean_detector, so the drawn mean detector is unchanged. The offset bench's first test pulse comes 250 ns after ``done``, not at ``done``, because the chain settles from the release of ``cal`` within about 100 ns and a pulse in that time was read as moving an output whose rest state was still changing (offset bench, tt, one sample of five). At the ff_cold_low crossing the output still changed state 240 ns after ``done``, where the calibration had left it within a few nanoamperes of its decision (doc/failures/offset_rest_at_the_decision.md). The Verilog-A model leaves the fast path out, since a one-shot with a latch and a dark timer can't be written for OpenVAF, so the model acquires with its slow loop alone and acquisition is judged on transistors only.

Fifth and sixth rounds: modes
-----------------------------

In the dark after calibration the decision rested on its own threshold, so ``chips`` would toggle on the front end's noise between packets, and nothing turned the channel off. The plan's Modes section (shutdown, light detect and squelch, and at first a trip at the packet's end) was given to one reviewer, and after two-packet runs of the landed design dropped the trip, its revision to another. Both worked the cases by hand and simulated nothing.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 14 6

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 28
     - Every offset run. The test pulses after ``done`` lie below any allowed detector level, so a squelched ``chips`` never moves, and the raw phase would read the detector.
     - breaks offset_cal on every sample and falsifies offset_raw
     - The decision ahead of the squelch is a port, ``dec``. cal_sar and the offset bench read it.
     - offset (every corner), logic
     - covered: worst calibrated offset 0.08, 0.07 and 0.13 uA over 30 samples at tt, ss_cold and ff_hot; logic bench 0 failures of 15650 checks (CI run at 890f912)
   * - 29
     - End of a packet at 30 or 100 uA. The source still carries the mean, only the slow loop unwinds it, and ``tia_out`` climbs back ahead of ``thr``, holding ``chips`` high and spoiling a second packet.
     - first judged not reproduced; reproduced here at 100 uA
     - No trip at the packet's end is built. The squelch holds ``chips`` low once ``lit`` falls.
     - packet_end_chips_low and second_packet (channel)
     - open: at tt and 100 uA the source falls from about 32 uA to 2 uA over 0.6 us after the last light, ``tia_out`` undershoots to 0.62 V, and once it recovers it runs 20 to 30 mV above ``thr`` for over a microsecond, so ``lit`` fires again 0.3 us after it fell and the 2 uA packet 1 us later has 25 chip errors, and 1 to 23 after 30 uA (CI run at 890f912, doc/failures/packet_end_strong_light.md)
   * - 30
     - ``en`` low, then high with 2 uA present, or a dark wake. ``thr`` drifts off V* while the stages are off and needs 2 to 3 us to return.
     - breaks the 1 us wake; a dark wake raises ``lit``
     - The mean detector's gate is closed while ``en`` is low and for about 0.2 us after it rises (``quiet`` from the detector), ``chips`` and ``lit`` are held low, and the ambient loop is preset and re-armed by the same signal.
     - wake and modes_outputs_low (modes)
     - covered: wake 0.18 to 0.52 us, no output high at the dark wake (CI run at 890f912); the first cut held ``quiet`` for 108 ns at ff_hot and ``lit`` rose at the dark wake (doc/failures/detector_quiet_wake.md)
   * - 31
     - Power-up with ``en`` low and light present when ``en`` first rises. A search that waits for ``en`` runs in light.
     - breaks offset_cal and the 2 uA chips until the next power cycle
     - ``on`` is ``cal`` or ``en``, so the search runs at power-up whatever ``en`` is and never again.
     - logic (``en`` low through reset, toggled during the search and after ``done``); modes (``en`` low from power-up)
     - covered: the modes runs calibrate with ``en`` low from power-up and wake into light with every chip correct 0.18 to 0.52 us after ``en`` rises (CI run at 890f912)
   * - 32
     - A level made of DAC steps. One step is 57 to 90 nA at the input over the corners, so no count meets both the 7 sigma and the 1.5 uA rows.
     - no step count meets both rows
     - The level is a current through res_high_po segments cut like Rf's, inside the comparator, so it tracks the transimpedance. The detector's DAC only nulls it.
     - detector_level (offset, 30 samples at each corner), detector_noise, detector_static_level
     - covered: static level 0.46 to 0.57 uA over the corners, burst level 0.92 to 1.47 uA peak-to-peak over 90 samples (CI run at 890f912)
   * - 33
     - A level current through a resistor in the ``thr`` leg returns through Rm and lifts ``thr`` by about 12 mV after a search that never saw it.
     - breaks offset_cal on every sample
     - The level current enters the source of the ``tia_out`` device and leaves through the tail, so ``thr`` meets only a gate.
     - detector_thr_current (detector)
     - covered: 0 nA, since ``thr`` meets only gates (CI run at 890f912)
   * - 34
     - ``dtrim`` moved by a fixed step count to the level, and the offset bench judged ``chips``.
     - breaks the level row and every offset figure
     - ``dtrim`` holds the detector's own null, frozen at ``done``. The offset bench reads ``dec``.
     - offset, logic
     - covered (CI run at 890f912)
   * - 35
     - The search's trials charge the stretcher, and a shutdown in light leaves it charged.
     - ``lit`` high at ``done`` and at a dark wake
     - The stretcher is held discharged while ``quiet`` is high.
     - idle_outputs_low (channel), modes_outputs_low (modes)
     - covered: 0 ns high at every corner and level (CI run at 890f912)
   * - 36
     - A modes bench of short packets cannot judge a second packet or a settled source, and the detector ramp in every offset run breaks the CPU budget.
     - rows unverified, CPU budget broken
     - The packet-end and second-packet rows are read in the channel bench, the modes bench keeps shutdown and wake within 6 us, one burst a calibrated offset run.
     - CPU time per bench in the closing run
     - open: the detector more than doubles the cost of every lit microsecond of a channel run (doc/failures/detector_simulation_cost.md), and the spec's runs took at most about 291 CPU minutes against 100 in the CI run at 890f912, eight runs at a time on 8 cores
   * - 37
     - A sample whose level is 0.5 uA peak-to-peak meets a 0.5 to 1.5 uA row and a 7 sigma row judged on the nominal path, yet fires thousands of times a second.
     - the squelch fails on samples that the rows accept
     - The level row is 0.85 to 1.5 uA peak-to-peak in every sample, and the detector path's noise is at most 60 nA rms.
     - detector_level, detector_noise
     - covered: lowest sample 0.92 uA peak-to-peak, noise 27.7 to 31.6 nA rms, so the lowest level is about 14 sigma above it (CI run at 890f912)

The offset bench's burst that gives the detector level is drawn and sourced about zero mean, not as light. A burst of light lifts its own mean, which ``thr`` follows a Rm Cm late, and a 1 us ramp would read the level about 0.4 uA low. The pulses before it are bipolar in the same way.

The fast gate across Rm that the fourth round's landing placed in ambient_loop (port ``thr_fg``) is accepted there, and the plan's block table now says so. The offset runs at tt take about twice as long as those at ss_cold and ff_hot because they alone simulate the raw power-up after the calibrated one (12.95 us against 6.0 us), at about the same cost a simulated microsecond (10 to 13 s at tt, 12 to 18 s at ss_cold and ff_hot in the CI run at 15c25a0), so no node of the bench was found to hold the time step there.
