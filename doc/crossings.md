# Corner crossings

Each block's shortest bench was run once at each crossing by `make crossings` (scripts/crossings.py, on the schematics and extracted layouts that signoff/cactus_eye.toml names). The lines are what `signoff sim` printed, figures first and then its verdict on each row. The TIA's bandwidth and phase margin at these corners are also rows of signoff/crossings.toml, which CI runs. The ambient loop section was run on the ambient loop of this branch, which is being redesigned in parallel, so its lines describe that earlier design.

| Crossing | Corner |
|---|---|
| ss_hot | ss, 1.62 V, 85 C, res and cap high |
| ff_cold_low | ff, 1.62 V, -40 C, res and cap low |
| ss_cold_passives_low | ss, 1.62 V, -40 C, res and cap low |
| ff_hot_passives_high | ff, 1.98 V, 85 C, res and cap high |

## tia_core (tia_ac)

- tia_ac ss_hot: zt_1mhz_dbohm=80.493, bw_hz=1.0142e+08, peak_dbohm=80.496, bw_mhz=101.42, peaking_db=0.00297
- tia_ac ff_cold_low: zt_1mhz_dbohm=77.654, bw_hz=1.1371e+08, peak_dbohm=77.658, bw_mhz=113.71, peaking_db=0.00354
- tia_ac ss_cold_passives_low: zt_1mhz_dbohm=77.533, bw_hz=1.3117e+08, peak_dbohm=77.538, bw_mhz=131.17, peaking_db=0.00461
- tia_ac ff_hot_passives_high: zt_1mhz_dbohm=80.612, bw_hz=8.8153e+07, peak_dbohm=80.614, bw_mhz=88.153, peaking_db=0.00222
- row transimpedance, met on the schematic: 77.53304 dBOhm (at least 74) at ss_cold_passives_low; 4 values from 77.533 to 80.612
- row bandwidth, met on the schematic: 88.1527 MHz (at least 80) at ff_hot_passives_high; 4 values from 88.153 to 131.17

## tia_core loop (tia_loop)

- tia_loop ss_hot idc=0.0: ambient_reached=1, hold_v=1.62, pd_sag_peak_mv=3.0451e-05, headroom_peak_mv=376.86, forward_peak_mv=0.00031351, loop_gain_peak=36.717, pm_peak_deg=94.073, fc_peak_mhz=124.76, pd_sag_trough_mv=3.0451e-05, headroom_trough_mv=376.86, forward_trough_mv=0.00031351, held_ua=-5.7551e-05, loop_gain_trough=36.717, pm_trough_deg=94.073, fc_trough_mhz=124.76, pd_sag_dark_cal_mv=3.0451e-05, headroom_dark_cal_mv=376.86, forward_dark_cal_mv=0.00031351, loop_gain_dark_cal=36.806, pm_dark_cal_deg=94.795, fc_dark_cal_mhz=109.53, pm_deg=94.073
- tia_loop ss_hot idc=2.5e-05: ambient_reached=1, hold_v=0.75104, pd_sag_peak_mv=4.2743, headroom_peak_mv=209.86, forward_peak_mv=68.073, loop_gain_peak=29.124, pm_peak_deg=97.774, fc_peak_mhz=101.05, pd_sag_trough_mv=-3.2554, headroom_trough_mv=534.65, forward_trough_mv=68.016, held_ua=12.485, loop_gain_trough=55.256, pm_trough_deg=86.646, fc_trough_mhz=191.42, pd_sag_dark_cal_mv=3.0451e-05, headroom_dark_cal_mv=376.86, forward_dark_cal_mv=0.00031351, loop_gain_dark_cal=36.806, pm_dark_cal_deg=94.795, fc_dark_cal_mhz=109.53, pm_deg=86.646
- tia_loop ss_hot idc=5e-05: ambient_reached=1, hold_v=0.70306, pd_sag_peak_mv=9.2685, headroom_peak_mv=33.219, forward_peak_mv=135.29, loop_gain_peak=24.125, pm_peak_deg=97.779, fc_peak_mhz=91.306, pd_sag_trough_mv=-5.3906, headroom_trough_mv=682.62, forward_trough_mv=135.13, held_ua=24.805, loop_gain_trough=73.473, pm_trough_deg=77.389, fc_trough_mhz=242.09, pd_sag_dark_cal_mv=3.0451e-05, headroom_dark_cal_mv=376.86, forward_dark_cal_mv=0.00031351, loop_gain_dark_cal=36.806, pm_dark_cal_deg=94.795, fc_dark_cal_mhz=109.53, pm_deg=77.389
- tia_loop ss_hot idc=0.0001: ambient_reached=1, hold_v=0.66578, pd_sag_peak_mv=18.589, headroom_peak_mv=-251.83, forward_peak_mv=221.63, loop_gain_peak=11.006, pm_peak_deg=72.847, fc_peak_mhz=162.93, pd_sag_trough_mv=-8.3324, headroom_trough_mv=873.84, forward_trough_mv=221.56, held_ua=40.672, loop_gain_trough=51.71, pm_trough_deg=88.576, fc_trough_mhz=182.81, pd_sag_dark_cal_mv=3.0451e-05, headroom_dark_cal_mv=376.86, forward_dark_cal_mv=0.00031351, loop_gain_dark_cal=36.806, pm_dark_cal_deg=94.795, fc_dark_cal_mhz=109.53, pm_deg=72.847
- tia_loop ff_cold_low idc=0.0: ambient_reached=1, hold_v=1.62, pd_sag_peak_mv=-0.00012687, headroom_peak_mv=430.29, forward_peak_mv=3.6491e-07, loop_gain_peak=27.159, pm_peak_deg=94.02, fc_peak_mhz=122.67, pd_sag_trough_mv=-0.00012687, headroom_trough_mv=430.29, forward_trough_mv=3.6491e-07, held_ua=-9.1906e-08, loop_gain_trough=27.159, pm_trough_deg=94.02, fc_trough_mhz=122.67, pd_sag_dark_cal_mv=-0.00012687, headroom_dark_cal_mv=430.29, forward_dark_cal_mv=3.6491e-07, loop_gain_dark_cal=27.184, pm_dark_cal_deg=94.134, fc_dark_cal_mhz=109.05, pm_deg=94.02
- tia_loop ff_cold_low idc=2.5e-05: ambient_reached=1, hold_v=0.54098, pd_sag_peak_mv=4.0833, headroom_peak_mv=310.17, forward_peak_mv=49.602, loop_gain_peak=22.194, pm_peak_deg=95.162, fc_peak_mhz=101.72, pd_sag_trough_mv=-3.264, headroom_trough_mv=545.14, forward_trough_mv=49.525, held_ua=12.484, loop_gain_trough=36.954, pm_trough_deg=91.468, fc_trough_mhz=168.95, pd_sag_dark_cal_mv=-0.00012687, headroom_dark_cal_mv=430.29, forward_dark_cal_mv=3.6491e-07, loop_gain_dark_cal=27.184, pm_dark_cal_deg=94.134, fc_dark_cal_mhz=109.05, pm_deg=91.468
- tia_loop ff_cold_low idc=5e-05: ambient_reached=1, hold_v=0.50673, pd_sag_peak_mv=8.7499, headroom_peak_mv=184.39, forward_peak_mv=99.169, loop_gain_peak=19.465, pm_peak_deg=95.837, fc_peak_mhz=90.544, pd_sag_trough_mv=-5.5177, headroom_trough_mv=654.69, forward_trough_mv=98.996, held_ua=24.954, loop_gain_trough=60.425, pm_trough_deg=81.171, fc_trough_mhz=267.1, pd_sag_dark_cal_mv=-0.00012687, headroom_dark_cal_mv=430.29, forward_dark_cal_mv=3.6491e-07, loop_gain_dark_cal=27.184, pm_dark_cal_deg=94.134, fc_dark_cal_mhz=109.05, pm_deg=81.171
- tia_loop ff_cold_low idc=0.0001: ambient_reached=1, hold_v=0.4691, pd_sag_peak_mv=18.775, headroom_peak_mv=-95.193, forward_peak_mv=195.53, loop_gain_peak=16.038, pm_peak_deg=91.594, fc_peak_mhz=102.14, pd_sag_trough_mv=-8.8846, headroom_trough_mv=862.64, forward_trough_mv=195.21, held_ua=49.206, loop_gain_trough=47.632, pm_trough_deg=87.759, fc_trough_mhz=219.47, pd_sag_dark_cal_mv=-0.00012687, headroom_dark_cal_mv=430.29, forward_dark_cal_mv=3.6491e-07, loop_gain_dark_cal=27.184, pm_dark_cal_deg=94.134, fc_dark_cal_mhz=109.05, pm_deg=87.759
- tia_loop ss_cold_passives_low idc=0.0: ambient_reached=1, hold_v=1.62, pd_sag_peak_mv=0.00020214, headroom_peak_mv=597.08, forward_peak_mv=7.3317e-08, loop_gain_peak=29.246, pm_peak_deg=87.076, fc_peak_mhz=127.62, pd_sag_trough_mv=0.00020214, headroom_trough_mv=597.08, forward_trough_mv=7.3317e-08, held_ua=-1.8825e-08, loop_gain_trough=29.246, pm_trough_deg=87.076, fc_trough_mhz=127.62, pd_sag_dark_cal_mv=0.00020214, headroom_dark_cal_mv=597.08, forward_dark_cal_mv=7.3317e-08, loop_gain_dark_cal=29.279, pm_dark_cal_deg=88.005, fc_dark_cal_mhz=117.64, pm_deg=87.076
- tia_loop ss_cold_passives_low idc=2.5e-05: ambient_reached=1, hold_v=0.5093, pd_sag_peak_mv=4.066, headroom_peak_mv=473.36, forward_peak_mv=48.845, loop_gain_peak=21.913, pm_peak_deg=89.74, fc_peak_mhz=98.396, pd_sag_trough_mv=-2.8416, headroom_trough_mv=710.36, forward_trough_mv=48.784, held_ua=12.487, loop_gain_trough=51.107, pm_trough_deg=74.919, fc_trough_mhz=207.43, pd_sag_dark_cal_mv=0.00020214, headroom_dark_cal_mv=597.08, forward_dark_cal_mv=7.3317e-08, loop_gain_dark_cal=29.279, pm_dark_cal_deg=88.005, fc_dark_cal_mhz=117.64, pm_deg=74.919
- tia_loop ss_cold_passives_low idc=5e-05: ambient_reached=1, hold_v=0.47482, pd_sag_peak_mv=8.5717, headroom_peak_mv=336.87, forward_peak_mv=97.608, loop_gain_peak=22.605, pm_peak_deg=86.921, fc_peak_mhz=103.02, pd_sag_trough_mv=-4.4119, headroom_trough_mv=816.07, forward_trough_mv=97.584, held_ua=24.977, loop_gain_trough=118.08, pm_trough_deg=49.291, fc_trough_mhz=302.96, pd_sag_dark_cal_mv=0.00020214, headroom_dark_cal_mv=597.08, forward_dark_cal_mv=7.3317e-08, loop_gain_dark_cal=29.279, pm_dark_cal_deg=88.005, fc_dark_cal_mhz=117.64, pm_deg=49.291
- tia_loop ss_cold_passives_low idc=0.0001: ambient_reached=1, hold_v=0.43615, pd_sag_peak_mv=14.389, headroom_peak_mv=31.841, forward_peak_mv=194.81, loop_gain_peak=26.557, pm_peak_deg=80.046, fc_peak_mhz=127.34, pd_sag_trough_mv=-7.3111, headroom_trough_mv=1024.1, forward_trough_mv=194.55, held_ua=49.797, loop_gain_trough=43.78, pm_trough_deg=80.771, fc_trough_mhz=187.87, pd_sag_dark_cal_mv=0.00020214, headroom_dark_cal_mv=597.08, forward_dark_cal_mv=7.3317e-08, loop_gain_dark_cal=29.279, pm_dark_cal_deg=88.005, fc_dark_cal_mhz=117.64, pm_deg=80.046
- tia_loop ff_hot_passives_high idc=0.0: ambient_reached=1, hold_v=1.98, pd_sag_peak_mv=-0.0029813, headroom_peak_mv=299.08, forward_peak_mv=0.0003179, loop_gain_peak=33.953, pm_peak_deg=103.06, fc_peak_mhz=118.77, pd_sag_trough_mv=-0.0029813, headroom_trough_mv=299.08, forward_trough_mv=0.0003179, held_ua=-5.7483e-05, loop_gain_trough=33.953, pm_trough_deg=103.06, fc_trough_mhz=118.77, pd_sag_dark_cal_mv=-0.0029813, headroom_dark_cal_mv=299.08, forward_dark_cal_mv=0.0003179, loop_gain_dark_cal=34.011, pm_dark_cal_deg=101.41, fc_dark_cal_mhz=96.425, pm_deg=101.41
- tia_loop ff_hot_passives_high idc=2.5e-05: ambient_reached=1, hold_v=1.1474, pd_sag_peak_mv=4.3464, headroom_peak_mv=139.28, forward_peak_mv=69.061, loop_gain_peak=29.161, pm_peak_deg=105.91, fc_peak_mhz=105.01, pd_sag_trough_mv=-3.8462, headroom_trough_mv=455.98, forward_trough_mv=68.97, held_ua=12.469, loop_gain_trough=37.992, pm_trough_deg=103.02, fc_trough_mhz=136.23, pd_sag_dark_cal_mv=-0.0029813, headroom_dark_cal_mv=299.08, forward_dark_cal_mv=0.0003179, loop_gain_dark_cal=34.011, pm_dark_cal_deg=101.41, fc_dark_cal_mhz=96.425, pm_deg=101.41
- tia_loop ff_hot_passives_high idc=5e-05: ambient_reached=1, hold_v=1.1007, pd_sag_peak_mv=9.1946, headroom_peak_mv=-17.604, forward_peak_mv=135.24, loop_gain_peak=23.995, pm_peak_deg=104.48, fc_peak_mhz=109.02, pd_sag_trough_mv=-7.4462, headroom_trough_mv=605.93, forward_trough_mv=135.15, held_ua=24.433, loop_gain_trough=34.343, pm_trough_deg=102.9, fc_trough_mhz=123.22, pd_sag_dark_cal_mv=-0.0029813, headroom_dark_cal_mv=299.08, forward_dark_cal_mv=0.0003179, loop_gain_dark_cal=34.011, pm_dark_cal_deg=101.41, fc_dark_cal_mhz=96.425, pm_deg=101.41
- tia_loop ff_hot_passives_high idc=0.0001: ambient_reached=1, hold_v=1.07, pd_sag_peak_mv=15.988, headroom_peak_mv=-191.13, forward_peak_mv=204.73, loop_gain_peak=16.829, pm_peak_deg=76.925, fc_peak_mhz=335.17, pd_sag_trough_mv=-11.249, headroom_trough_mv=763.48, forward_trough_mv=204.73, held_ua=37.014, loop_gain_trough=38.274, pm_trough_deg=102.62, fc_trough_mhz=141.92, pd_sag_dark_cal_mv=-0.0029813, headroom_dark_cal_mv=299.08, forward_dark_cal_mv=0.0003179, loop_gain_dark_cal=34.011, pm_dark_cal_deg=101.41, fc_dark_cal_mhz=96.425, pm_deg=76.925
- row phase_margin, met on the schematic: 49.2912 deg (at least 45) at ss_cold_passives_low idc=5e-05; 16 values from 49.291 to 101.41

## ambient_loop (ambient_loop, ipp=1e-4 vos=0)

- ambient_loop ss_hot ipp=0.0001 vos=0.0: balance_mv=51.24, isrc_max_ua=95.183, ugf_hz=2.5301e+05, ugf_deg=-97.962, pm_deg=82.038, ugf_khz=253.01, isrc_dark=9.5765e-07, iloop_dark=-1.279e-05, dark_ua=0.95766, supply_ua=12.79, pd_end=0.84338, out_top=1.2775, out_bottom=0.43642, t_settle=6.9715e-06, settle_us=3.8215, error_end_pct=1.1387, isrc_peak_ua=83.513
- ambient_loop ff_cold_low ipp=0.0001 vos=0.0: balance_mv=39.935, isrc_max_ua=94.748, ugf_hz=5.554e+05, ugf_deg=-98.831, pm_deg=81.169, ugf_khz=555.4, isrc_dark=8.2239e-08, iloop_dark=-1.4186e-05, dark_ua=0.082239, supply_ua=14.186, pd_end=0.85084, out_top=1.249, out_bottom=0.51145, t_settle=4.6708e-06, settle_us=1.5208, error_end_pct=1.1115, isrc_peak_ua=113.56
- ambient_loop ss_cold_passives_low ipp=0.0001 vos=0.0: balance_mv=39.492, isrc_max_ua=94.779, ugf_hz=3.6197e+05, ugf_deg=-96.902, pm_deg=83.098, ugf_khz=361.97, isrc_dark=9.7683e-08, iloop_dark=-9.7185e-06, dark_ua=0.097683, supply_ua=9.7185, pd_end=0.81511, out_top=1.2265, out_bottom=0.46344, t_settle=4.9716e-06, settle_us=1.8216, error_end_pct=1.0041, isrc_peak_ua=104.27
- ambient_loop ff_hot_passives_high ipp=0.0001 vos=0.0: balance_mv=47.974, isrc_max_ua=95.609, ugf_hz=4.7302e+05, ugf_deg=-116.28, pm_deg=63.718, ugf_khz=473.02, isrc_dark=1.5669e-07, iloop_dark=-1.7943e-05, dark_ua=0.1567, supply_ua=17.943, pd_end=1.0195, out_top=1.417, out_bottom=0.63666, t_settle=5.9711e-06, settle_us=2.8211, error_end_pct=0.88562, isrc_peak_ua=106.45
- row ambient_margin, met on the schematic: 63.7176 deg (at least 60) at ff_hot_passives_high ipp=0.0001 vos=0.0; 4 values from 63.718 to 83.098
- row ambient_settling_ss_cold, met on the schematic: 3.82148 us (at most 5) at ss_hot ipp=0.0001 vos=0.0; 4 values from 1.5208 to 3.8215
- row ambient_settling_tt, met on the schematic: 3.82148 us (at most 5) at ss_hot ipp=0.0001 vos=0.0; 4 values from 1.5208 to 3.8215
- row ambient_settling_ff_hot, met on the schematic: 3.82148 us (at most 5) at ss_hot ipp=0.0001 vos=0.0; 4 values from 1.5208 to 3.8215
- row ambient_dark_current_ss_cold, met on the schematic: 0.957655 uA (at most 1) at ss_hot ipp=0.0001 vos=0.0; 4 values from 0.082239 to 0.95766
- row ambient_dark_current_tt, met on the schematic: 0.957655 uA (at most 1) at ss_hot ipp=0.0001 vos=0.0; 4 values from 0.082239 to 0.95766
- row ambient_dark_current_ff_hot, met on the schematic: 0.957655 uA (at most 1) at ss_hot ipp=0.0001 vos=0.0; 4 values from 0.082239 to 0.95766
- row ambient_range, met on the schematic: 94.7476 uA (at least 60) at ff_cold_low ipp=0.0001 vos=0.0; 4 values from 94.748 to 95.609
- row ambient_supply, met on the schematic: 17.9433 uA (at most 20) at ff_hot_passives_high ipp=0.0001 vos=0.0; 4 values from 9.7185 to 17.943

## bias and mean_detector (startup)

- startup ss_hot: tia_out_final_v=0.84867, t_supply=1.9e-07, t_last=2.067e-07, settle_ns=16.695, end_error_mv=0.0018321
- startup ff_cold_low: tia_out_final_v=0.85594, t_supply=1.9e-07, t_last=2.0521e-07, settle_ns=15.21, end_error_mv=0.00060261
- startup ss_cold_passives_low: tia_out_final_v=0.81941, t_supply=1.9e-07, t_last=2.0479e-07, settle_ns=14.79, end_error_mv=0.00070775
- startup ff_hot_passives_high: tia_out_final_v=1.0227, t_supply=1.9e-07, t_last=2.0768e-07, settle_ns=17.682, end_error_mv=0.0022945
- row startup, met on the schematic: 17.682 ns (at most 300) at ff_hot_passives_high; 4 values from 14.79 to 17.682

## post_amp (post_amp_cm)

- post_amp_cm ss_hot: coarse=0.0012553..0.0068426, trip=0.0011042..0.0068976, vbelow=1.0087..1.0119, vabove=1.0198..1.023, gain_min=28.59, cm_low_v=0.70278, cm_high_v=1.5, sys_offset_mv=2.536
- post_amp_cm ff_cold_low: coarse=-0.00041303..0.0025068, trip=-0.00030479..0.0025154, vbelow=0.9447..0.94837, vabove=0.95589..0.95947, gain_min=29.515, cm_low_v=0.66097, cm_high_v=1.5, sys_offset_mv=0.8948
- post_amp_cm ss_cold_passives_low: coarse=0.00081327..0.029122, trip=0.00089863..0.029121, vbelow=0.84871..0.85399, vabove=0.85814..0.86338, gain_min=27.862, cm_low_v=0.71893, cm_high_v=1.4464, sys_offset_mv=2.5334
- post_amp_cm ff_hot_passives_high: coarse=-0.0023192..-0.0012773, trip=-0.0023745..-0.001289, vbelow=1.3697..1.3708, vabove=1.3834..1.3845, gain_min=33.735, cm_low_v=0.6445, cm_high_v=1.5, sys_offset_mv=-1.4961
- row post_amp_gain, met on the schematic: 27.8618 V/V (at least 20) at ss_cold_passives_low; 4 values from 27.862 to 33.735
- row post_amp_cm_low, met on the schematic: 0.718929 V (at most 0.78) at ss_cold_passives_low; 4 values from 0.6445 to 0.71893
- row post_amp_cm_high, met on the schematic: 1.44635 V (at least 1.4) at ss_cold_passives_low; 4 values from 1.4464 to 1.5
- row systematic_offset, met on the schematic: 2.53596 mV (at least -5, at most 5) at ss_hot; 4 values from -1.4961 to 2.536

## trim_dac (trim_sweep)

- trim_sweep ss_hot: coarse=-0.020359..0.024614, trip=-0.020264..0.024668, range_low_mv=22.8, range_high_mv=22.132, step_max_mv=0.72904, nonmonotonic_steps=0
- trim_sweep ff_cold_low: coarse=-0.016923..0.018411, trip=-0.016974..0.018235, range_low_mv=17.869, range_high_mv=17.34, step_max_mv=0.5726, nonmonotonic_steps=0
- trim_sweep ss_cold_passives_low: coarse=-0.015508..0.020277, trip=-0.015588..0.020131, range_low_mv=18.121, range_high_mv=17.598, step_max_mv=0.58033, nonmonotonic_steps=0
- trim_sweep ff_hot_passives_high: coarse=-0.024514..0.021, trip=-0.024744..0.021, range_low_mv=23.248, range_high_mv=22.496, step_max_mv=0.74353, nonmonotonic_steps=0
- row trim_range_low, met on the schematic: 17.8688 mV (at least 15) at ff_cold_low; 4 values from 17.869 to 23.248
- row trim_range_high, met on the schematic: 17.3398 mV (at least 15) at ff_cold_low; 4 values from 17.34 to 22.496
- row trim_step, met on the schematic: 0.74353 mV (at most 0.85) at ff_hot_passives_high; 4 values from 0.5726 to 0.74353
- row trim_monotonic, met on the schematic: 0 steps (at most 0) at ss_hot; 4 values from 0 to 0

## chip_buffer (decision_tran)

- decision_tran ss_hot amp=0.02: trip=0.0025515, r3=4.5939e-08, r4=6.5939e-08, r5=8.5939e-08, f3=5.561e-08, f4=7.561e-08, f5=9.561e-08, ibuf=-1.4031e-05, rise_delay_ns=4.439, fall_delay_ns=4.1101, decision_dcd_pct=3.2891, buffer_current_ma=0.014031
- decision_tran ss_hot amp=0.45: trip=0.0028589, r3=4.3574e-08, r4=6.3574e-08, r5=8.3574e-08, f3=5.3137e-08, f4=7.3138e-08, f5=9.3137e-08, ibuf=-1.2279e-05, rise_delay_ns=2.0742, fall_delay_ns=1.6375, decision_dcd_pct=4.3671, buffer_current_ma=0.012279
- decision_tran ff_cold_low amp=0.02: trip=0.000904, r3=4.4803e-08, r4=6.4803e-08, r5=8.4803e-08, f3=5.4656e-08, f4=7.4656e-08, f5=9.4656e-08, ibuf=-1.3546e-05, rise_delay_ns=3.3033, fall_delay_ns=3.1561, decision_dcd_pct=1.4715, buffer_current_ma=0.013546
- decision_tran ff_cold_low amp=0.45: trip=0.0010869, r3=4.291e-08, r4=6.291e-08, r5=8.291e-08, f3=5.2793e-08, f4=7.2793e-08, f5=9.2793e-08, ibuf=-1.1886e-05, rise_delay_ns=1.4099, fall_delay_ns=1.2935, decision_dcd_pct=1.1643, buffer_current_ma=0.011886
- decision_tran ss_cold_passives_low amp=0.02: trip=0.0025489, r3=4.5574e-08, r4=6.5574e-08, r5=8.5573e-08, f3=5.5157e-08, f4=7.5157e-08, f5=9.5157e-08, ibuf=-1.129e-05, rise_delay_ns=4.0735, fall_delay_ns=3.6566, decision_dcd_pct=4.1688, buffer_current_ma=0.01129
- decision_tran ss_cold_passives_low amp=0.45: trip=0.0028552, r3=4.3149e-08, r4=6.3149e-08, r5=8.3149e-08, f3=5.2959e-08, f4=7.2959e-08, f5=9.2959e-08, ibuf=-1.1065e-05, rise_delay_ns=1.6488, fall_delay_ns=1.4586, decision_dcd_pct=1.9027, buffer_current_ma=0.011065
- decision_tran ff_hot_passives_high amp=0.02: trip=-0.0014764, r3=4.5151e-08, r4=6.5151e-08, r5=8.5151e-08, f3=5.4844e-08, f4=7.4844e-08, f5=9.4844e-08, ibuf=-3.0392e-05, rise_delay_ns=3.6506, fall_delay_ns=3.3438, decision_dcd_pct=3.0678, buffer_current_ma=0.030392
- decision_tran ff_hot_passives_high amp=0.45: trip=-0.0013468, r3=4.3201e-08, r4=6.3201e-08, r5=8.3201e-08, f3=5.2894e-08, f4=7.2894e-08, f5=9.2894e-08, ibuf=-2.0025e-05, rise_delay_ns=1.7007, fall_delay_ns=1.3939, decision_dcd_pct=3.0687, buffer_current_ma=0.020025
- row decision_dcd, met on the schematic: 4.3671 % (at most 15) at ss_hot amp=0.45; 8 values from 1.1643 to 4.3671

## cal_sar with the channel (offset)

- offset ss_hot: offset_cal_ua=0.11, trim_code=28, cal_time_us=2.4622
- offset ff_cold_low: offset_cal_ua=0.03, trim_code=30, cal_time_us=2.4622
- offset ss_cold_passives_low: offset_cal_ua=0.04, trim_code=27, cal_time_us=2.4622
- offset ff_hot_passives_high: offset_cal_ua=0.02, trim_code=34, cal_time_us=2.4622
