`include "disciplines.vams"
`include "constants.vams"

module front_end(pd, tia_out, thr, chips, hold, difference, amp_noise);
    inout pd, tia_out, thr, chips, hold, difference, amp_noise;
    electrical pd, tia_out, thr, chips, hold, difference, amp_noise;
    electrical n1, n2, integ;

    // operating point
    parameter real vdd = 1.8 from (0:inf);                     // V
    parameter real vstar = 0.8 from (0:inf);                   // V, dark level of pd, n1, n2 and tia_out

    // input node: photodiode, stage 1 gate with its Miller share, wiring
    parameter real cin = 4.3e-12 from [0:inf);                 // F
    parameter real gin = 0.0 from [0:inf);                     // S

    // three stages: transconductance, own output conductance, node capacitance
    parameter real gm1 = 4e-3 from [0:inf);                    // S
    parameter real go1 = 1.3e-3 from (0:inf);                  // S
    parameter real c1 = 100e-15 from (0:inf);                  // F
    parameter real gm2 = 4e-3 from [0:inf);                    // S
    parameter real go2 = 1.3e-3 from (0:inf);                  // S
    parameter real c2 = 100e-15 from (0:inf);                  // F
    parameter real gm3 = 4e-3 from [0:inf);                    // S
    parameter real go3 = 1.3e-3 from (0:inf);                  // S
    parameter real c3 = 100e-15 from (0:inf);                  // F

    // open-circuit swing of the last stage above and below vstar
    parameter real swing_high = 0.6 from (0:inf);              // V
    parameter real swing_low = 0.6 from (0:inf);               // V

    // feedback network
    parameter real rf = 10e3 from (0:inf);                     // Ohm
    parameter real cf = 34e-15 from [0:inf);                   // F
    parameter real clamp_current = 1e-6 from [0:inf);          // A
    parameter real clamp_voltage = 0.4;                        // V
    parameter real clamp_slope = 0.05 from (0:inf);            // V

    // mean detector
    parameter real tau_mean = 0.5e-6 from (0:inf);             // s

    // ambient loop
    parameter real ambient = 1.0 from [0:1];                   // 1 closes the loop, 0 holds the source off
    parameter real ota_sink = 0.5e-6 from (0:inf);             // A, limit with thr well above pd
    parameter real ota_source = 1.5e-6 from (0:inf);           // A, limit with thr well below pd
    parameter real ota_voltage = 0.08 from (0:inf);            // V
    parameter real ota_offset = 0.0;                           // V, centre of the tanh
    parameter real hold_cap = 0.2e-12 from (0:inf);            // F
    parameter real integ_cap = 20e-12 from (0:inf);            // F
    parameter real integ_res = 26e3 from (0:inf);              // Ohm
    parameter real hold_leak = 1e-12 from [0:inf);             // S
    parameter real hold_reference = 1.1;                       // V, hold level of the transconductor's sweep
    parameter real off_clamp_current = 1e-8 from [0:inf);      // A
    parameter real off_clamp_voltage = 1.15;                   // V
    parameter real off_clamp_slope = 2e-3 from (0:inf);        // V
    parameter real off_clamp_level = 1.18;                     // V, where the replica switches the clamp in
    parameter real off_clamp_width = 1e-3 from (0:inf);        // V
    parameter real source_current = 1e-6 from [0:inf);         // A
    parameter real source_voltage = 1.0;                       // V
    parameter real source_slope = 0.05 from (0:inf);           // V

    // decision
    parameter real offset = 0.0;                               // V, at tia_out against thr
    parameter real decision_width = 1e-3 from (0:inf);         // V
    parameter real decision_tau = 2.7e-9 from (0:inf);         // s, the post-amplifier's pole
    parameter real unit_conductance = 1e-3 from (0:inf);       // S, scales the unloaded internal branches

    real excursion, limited, drop, clamp, delta, isource, ota, off_clamp;

    analog begin
        // input node
        I(pd) <+ cin * ddt(V(pd)) + gin * (V(pd) - vstar);

        // stages 1 and 2
        I(n1) <+ gm1 * (V(pd) - vstar) + go1 * (V(n1) - vstar) + c1 * ddt(V(n1));
        I(n2) <+ gm2 * (V(n1) - vstar) + go2 * (V(n2) - vstar) + c2 * ddt(V(n2));

        // stage 3, its open-circuit excursion limited smoothly on each side
        excursion = -gm3 / go3 * (V(n2) - vstar);
        if (excursion > 0)
            limited = swing_high * tanh(excursion / swing_high);
        else
            limited = swing_low * tanh(excursion / swing_low);
        I(tia_out) <+ go3 * (V(tia_out) - vstar - limited) + c3 * ddt(V(tia_out));

        // feedback: rf, cf and the clamp
        drop = V(tia_out, pd);
        clamp = clamp_current * pow(ln(1 + limexp((drop - clamp_voltage) / clamp_slope)), 2);
        I(tia_out, pd) <+ drop / rf + clamp + cf * ddt(drop);

        // mean detector, a first-order low-pass that does not load tia_out
        I(thr) <+ unit_conductance * (V(thr) - V(tia_out)) + unit_conductance * tau_mean * ddt(V(thr));

        // ambient loop: transconductor and off-side clamp on hold, integrator, source into pd
        delta = V(thr, pd);
        ota = ambient * 0.5 * (ota_sink - ota_source + (ota_sink + ota_source) * tanh((delta - ota_offset) / ota_voltage));
        off_clamp = off_clamp_current * pow(ln(1 + limexp((V(hold) - off_clamp_voltage) / off_clamp_slope)), 2)
                    * 0.5 * (1 + tanh((V(hold) - off_clamp_level) / off_clamp_width));
        I(hold) <+ ota + off_clamp + hold_cap * ddt(V(hold)) + hold_leak * (V(hold) - hold_reference);
        I(integ) <+ integ_cap * ddt(V(integ));
        I(hold, integ) <+ V(hold, integ) / integ_res;
        isource = ambient * source_current * pow(ln(1 + limexp((source_voltage - V(hold)) / source_slope)), 2);
        I(pd) <+ -isource;

        // decision: the difference and the post-amplifier's input noise through its pole, then a steep smooth step
        I(difference) <+ unit_conductance * (V(difference) - V(tia_out, thr) - V(amp_noise))
                         + unit_conductance * decision_tau * ddt(V(difference));
        V(chips) <+ 0.5 * vdd * (1 + tanh((V(difference) - offset) / decision_width));
    end
endmodule
