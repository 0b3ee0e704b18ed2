# Corner crossings

Each block's shortest bench was run once at each crossing by `make crossings` (scripts/crossings.py, on the schematics and extracted layouts that signoff/cactus_eye.toml names). The lines are what `signoff sim` printed, figures first and then its verdict on each row. The TIA's bandwidth and phase margin at these corners are also rows of signoff/crossings.toml, which CI runs. This file was made at commit cb203f7.

| Crossing | Corner |
|---|---|
| ss_hot | ss, 1.62 V, 85 C, res and cap high |
| ff_cold_low | ff, 1.62 V, -40 C, res and cap low |
| ss_cold_passives_low | ss, 1.62 V, -40 C, res and cap low |
| ff_hot_passives_high | ff, 1.98 V, 85 C, res and cap high |

## tia_core (tia_ac)

- tia_ac ss_hot: zt_1mhz_dbohm=80.488, bw_hz=1.0093e+08, peak_dbohm=80.496, bw_mhz=100.93, peaking_db=0.00766
- tia_ac ff_cold_low: zt_1mhz_dbohm=77.652, bw_hz=1.1296e+08, peak_dbohm=77.658, bw_mhz=112.96, peaking_db=0.00597
- tia_ac ss_cold_passives_low: zt_1mhz_dbohm=77.53, bw_hz=1.3026e+08, peak_dbohm=77.538, bw_mhz=130.26, peaking_db=0.00739
- tia_ac ff_hot_passives_high: zt_1mhz_dbohm=80.607, bw_hz=8.7818e+07, peak_dbohm=80.614, bw_mhz=87.818, peaking_db=0.00706
- row transimpedance, met on the schematic: 77.53028 dBOhm (at least 74) at ss_cold_passives_low; 4 values from 77.53 to 80.607
- row bandwidth, met on the schematic: 87.8179 MHz (at least 80) at ff_hot_passives_high; 4 values from 87.818 to 130.26

## tia_core loop (tia_loop)

- tia_loop ss_hot idc=0.0: ambient_reached=1, hold_v=1.62, pd_sag_peak_mv=3.1154e-05, headroom_peak_mv=376.86, forward_peak_mv=0.00032334, loop_gain_peak=36.703, pm_peak_deg=94.05, fc_peak_mhz=123.85, pd_sag_trough_mv=3.1154e-05, headroom_trough_mv=376.86, forward_trough_mv=0.00032334, held_ua=-5.9356e-05, loop_gain_trough=36.703, pm_trough_deg=94.05, fc_trough_mhz=123.85, pd_sag_dark_cal_mv=3.0388e-05, headroom_dark_cal_mv=376.86, forward_dark_cal_mv=0.00030885, loop_gain_dark_cal=17.227, pm_dark_cal_deg=94.661, fc_dark_cal_mhz=107.36, pm_deg=94.05
- tia_loop ss_hot idc=2.5e-05: ambient_reached=1, hold_v=0.75104, pd_sag_peak_mv=4.2743, headroom_peak_mv=209.86, forward_peak_mv=68.073, loop_gain_peak=29.12, pm_peak_deg=97.788, fc_peak_mhz=100.43, pd_sag_trough_mv=-3.2554, headroom_trough_mv=534.65, forward_trough_mv=68.016, held_ua=12.485, loop_gain_trough=55.238, pm_trough_deg=86.501, fc_trough_mhz=189.16, pd_sag_dark_cal_mv=3.0388e-05, headroom_dark_cal_mv=376.86, forward_dark_cal_mv=0.00030885, loop_gain_dark_cal=17.227, pm_dark_cal_deg=94.661, fc_dark_cal_mhz=107.36, pm_deg=86.501
- tia_loop ss_hot idc=5e-05: ambient_reached=1, hold_v=0.70306, pd_sag_peak_mv=9.2685, headroom_peak_mv=33.219, forward_peak_mv=135.29, loop_gain_peak=24.121, pm_peak_deg=97.832, fc_peak_mhz=90.87, pd_sag_trough_mv=-5.3906, headroom_trough_mv=682.62, forward_trough_mv=135.13, held_ua=24.805, loop_gain_trough=73.453, pm_trough_deg=77.273, fc_trough_mhz=237.92, pd_sag_dark_cal_mv=3.0388e-05, headroom_dark_cal_mv=376.86, forward_dark_cal_mv=0.00030885, loop_gain_dark_cal=17.227, pm_dark_cal_deg=94.661, fc_dark_cal_mhz=107.36, pm_deg=77.273
- tia_loop ss_hot idc=0.0001: ambient_reached=1, hold_v=0.66578, pd_sag_peak_mv=18.589, headroom_peak_mv=-251.83, forward_peak_mv=221.63, loop_gain_peak=11.006, pm_peak_deg=72.861, fc_peak_mhz=162.66, pd_sag_trough_mv=-8.3324, headroom_trough_mv=873.84, forward_trough_mv=221.56, held_ua=40.672, loop_gain_trough=51.696, pm_trough_deg=88.357, fc_trough_mhz=180.33, pd_sag_dark_cal_mv=3.0388e-05, headroom_dark_cal_mv=376.86, forward_dark_cal_mv=0.00030885, loop_gain_dark_cal=17.227, pm_dark_cal_deg=94.661, fc_dark_cal_mhz=107.36, pm_deg=72.861
- tia_loop ff_cold_low idc=0.0: ambient_reached=1, hold_v=1.62, pd_sag_peak_mv=-0.00012657, headroom_peak_mv=430.29, forward_peak_mv=3.7608e-06, loop_gain_peak=27.155, pm_peak_deg=94.115, fc_peak_mhz=121.91, pd_sag_trough_mv=-0.00012657, headroom_trough_mv=430.29, forward_trough_mv=3.7608e-06, held_ua=-9.4784e-07, loop_gain_trough=27.155, pm_trough_deg=94.115, fc_trough_mhz=121.91, pd_sag_dark_cal_mv=-0.0001266, headroom_dark_cal_mv=430.29, forward_dark_cal_mv=3.3693e-06, loop_gain_dark_cal=17.598, pm_dark_cal_deg=94.193, fc_dark_cal_mhz=108.14, pm_deg=94.115
- tia_loop ff_cold_low idc=2.5e-05: ambient_reached=1, hold_v=0.54098, pd_sag_peak_mv=4.0833, headroom_peak_mv=310.17, forward_peak_mv=49.602, loop_gain_peak=22.193, pm_peak_deg=95.293, fc_peak_mhz=101.21, pd_sag_trough_mv=-3.264, headroom_trough_mv=545.14, forward_trough_mv=49.525, held_ua=12.484, loop_gain_trough=36.949, pm_trough_deg=91.541, fc_trough_mhz=167.51, pd_sag_dark_cal_mv=-0.0001266, headroom_dark_cal_mv=430.29, forward_dark_cal_mv=3.3693e-06, loop_gain_dark_cal=17.598, pm_dark_cal_deg=94.193, fc_dark_cal_mhz=108.14, pm_deg=91.541
- tia_loop ff_cold_low idc=5e-05: ambient_reached=1, hold_v=0.50673, pd_sag_peak_mv=8.7499, headroom_peak_mv=184.39, forward_peak_mv=99.169, loop_gain_peak=19.464, pm_peak_deg=96.01, fc_peak_mhz=90.135, pd_sag_trough_mv=-5.5177, headroom_trough_mv=654.69, forward_trough_mv=98.996, held_ua=24.954, loop_gain_trough=60.42, pm_trough_deg=81.294, fc_trough_mhz=264.08, pd_sag_dark_cal_mv=-0.0001266, headroom_dark_cal_mv=430.29, forward_dark_cal_mv=3.3693e-06, loop_gain_dark_cal=17.598, pm_dark_cal_deg=94.193, fc_dark_cal_mhz=108.14, pm_deg=81.294
- tia_loop ff_cold_low idc=0.0001: ambient_reached=1, hold_v=0.4691, pd_sag_peak_mv=18.775, headroom_peak_mv=-95.193, forward_peak_mv=195.53, loop_gain_peak=16.037, pm_peak_deg=91.802, fc_peak_mhz=101.86, pd_sag_trough_mv=-8.8846, headroom_trough_mv=862.64, forward_trough_mv=195.21, held_ua=49.206, loop_gain_trough=47.627, pm_trough_deg=87.685, fc_trough_mhz=217.03, pd_sag_dark_cal_mv=-0.0001266, headroom_dark_cal_mv=430.29, forward_dark_cal_mv=3.3693e-06, loop_gain_dark_cal=17.598, pm_dark_cal_deg=94.193, fc_dark_cal_mhz=108.14, pm_deg=87.685
- tia_loop ss_cold_passives_low idc=0.0: ambient_reached=1, hold_v=1.62, pd_sag_peak_mv=0.00020243, headroom_peak_mv=597.08, forward_peak_mv=3.2748e-06, loop_gain_peak=29.242, pm_peak_deg=87.135, fc_peak_mhz=126.59, pd_sag_trough_mv=0.00020243, headroom_trough_mv=597.08, forward_trough_mv=3.2748e-06, held_ua=-8.3821e-07, loop_gain_trough=29.242, pm_trough_deg=87.135, fc_trough_mhz=126.59, pd_sag_dark_cal_mv=0.00020241, headroom_dark_cal_mv=597.08, forward_dark_cal_mv=2.9442e-06, loop_gain_dark_cal=18.218, pm_dark_cal_deg=88.075, fc_dark_cal_mhz=116.02, pm_deg=87.135
- tia_loop ss_cold_passives_low idc=2.5e-05: ambient_reached=1, hold_v=0.5093, pd_sag_peak_mv=4.066, headroom_peak_mv=473.36, forward_peak_mv=48.845, loop_gain_peak=21.912, pm_peak_deg=89.882, fc_peak_mhz=97.822, pd_sag_trough_mv=-2.8416, headroom_trough_mv=710.36, forward_trough_mv=48.784, held_ua=12.487, loop_gain_trough=51.099, pm_trough_deg=74.923, fc_trough_mhz=204.36, pd_sag_dark_cal_mv=0.00020241, headroom_dark_cal_mv=597.08, forward_dark_cal_mv=2.9442e-06, loop_gain_dark_cal=18.218, pm_dark_cal_deg=88.075, fc_dark_cal_mhz=116.02, pm_deg=74.923
- tia_loop ss_cold_passives_low idc=5e-05: ambient_reached=1, hold_v=0.47482, pd_sag_peak_mv=8.5717, headroom_peak_mv=336.87, forward_peak_mv=97.608, loop_gain_peak=22.604, pm_peak_deg=87.076, fc_peak_mhz=102.56, pd_sag_trough_mv=-4.4119, headroom_trough_mv=816.07, forward_trough_mv=97.584, held_ua=24.977, loop_gain_trough=118.06, pm_trough_deg=49.834, fc_trough_mhz=296.46, pd_sag_dark_cal_mv=0.00020241, headroom_dark_cal_mv=597.08, forward_dark_cal_mv=2.9442e-06, loop_gain_dark_cal=18.218, pm_dark_cal_deg=88.075, fc_dark_cal_mhz=116.02, pm_deg=49.834
- tia_loop ss_cold_passives_low idc=0.0001: ambient_reached=1, hold_v=0.43615, pd_sag_peak_mv=14.389, headroom_peak_mv=31.841, forward_peak_mv=194.81, loop_gain_peak=26.556, pm_peak_deg=80.181, fc_peak_mhz=127.07, pd_sag_trough_mv=-7.3111, headroom_trough_mv=1024.1, forward_trough_mv=194.55, held_ua=49.797, loop_gain_trough=43.775, pm_trough_deg=80.711, fc_trough_mhz=185.32, pd_sag_dark_cal_mv=0.00020241, headroom_dark_cal_mv=597.08, forward_dark_cal_mv=2.9442e-06, loop_gain_dark_cal=18.218, pm_dark_cal_deg=88.075, fc_dark_cal_mhz=116.02, pm_deg=80.181
- tia_loop ff_hot_passives_high idc=0.0: ambient_reached=1, hold_v=1.98, pd_sag_peak_mv=-0.0029805, headroom_peak_mv=299.08, forward_peak_mv=0.00032884, loop_gain_peak=33.943, pm_peak_deg=103.06, fc_peak_mhz=118.08, pd_sag_trough_mv=-0.0029805, headroom_trough_mv=299.08, forward_trough_mv=0.00032884, held_ua=-5.9462e-05, loop_gain_trough=33.943, pm_trough_deg=103.06, fc_trough_mhz=118.08, pd_sag_dark_cal_mv=-0.0029818, headroom_dark_cal_mv=299.08, forward_dark_cal_mv=0.00030746, loop_gain_dark_cal=14.953, pm_dark_cal_deg=100.08, fc_dark_cal_mhz=93.054, pm_deg=100.08
- tia_loop ff_hot_passives_high idc=2.5e-05: ambient_reached=1, hold_v=1.1474, pd_sag_peak_mv=4.3464, headroom_peak_mv=139.28, forward_peak_mv=69.061, loop_gain_peak=29.153, pm_peak_deg=105.9, fc_peak_mhz=104.49, pd_sag_trough_mv=-3.8462, headroom_trough_mv=455.98, forward_trough_mv=68.97, held_ua=12.469, loop_gain_trough=37.984, pm_trough_deg=102.98, fc_trough_mhz=135.3, pd_sag_dark_cal_mv=-0.0029818, headroom_dark_cal_mv=299.08, forward_dark_cal_mv=0.00030746, loop_gain_dark_cal=14.953, pm_dark_cal_deg=100.08, fc_dark_cal_mhz=93.054, pm_deg=100.08
- tia_loop ff_hot_passives_high idc=5e-05: ambient_reached=1, hold_v=1.1007, pd_sag_peak_mv=9.1946, headroom_peak_mv=-17.604, forward_peak_mv=135.24, loop_gain_peak=23.993, pm_peak_deg=104.49, fc_peak_mhz=108.61, pd_sag_trough_mv=-7.4462, headroom_trough_mv=605.93, forward_trough_mv=135.15, held_ua=24.433, loop_gain_trough=34.336, pm_trough_deg=102.9, fc_trough_mhz=122.32, pd_sag_dark_cal_mv=-0.0029818, headroom_dark_cal_mv=299.08, forward_dark_cal_mv=0.00030746, loop_gain_dark_cal=14.953, pm_dark_cal_deg=100.08, fc_dark_cal_mhz=93.054, pm_deg=100.08
- tia_loop ff_hot_passives_high idc=0.0001: ambient_reached=1, hold_v=1.07, pd_sag_peak_mv=15.988, headroom_peak_mv=-191.13, forward_peak_mv=204.73, loop_gain_peak=16.828, pm_peak_deg=76.865, fc_peak_mhz=334.51, pd_sag_trough_mv=-11.249, headroom_trough_mv=763.48, forward_trough_mv=204.73, held_ua=37.014, loop_gain_trough=38.264, pm_trough_deg=102.74, fc_trough_mhz=140.24, pd_sag_dark_cal_mv=-0.0029818, headroom_dark_cal_mv=299.08, forward_dark_cal_mv=0.00030746, loop_gain_dark_cal=14.953, pm_dark_cal_deg=100.08, fc_dark_cal_mhz=93.054, pm_deg=76.865
- row phase_margin, met on the schematic: 49.8343 deg (at least 45) at ss_cold_passives_low idc=5e-05; 16 values from 49.834 to 100.08

## ambient_loop (ambient_loop, ipp=1e-4 vos=0)

- ambient_loop ss_hot ipp=0.0001 vos=0.0: balance_mv=52.922, isrc_max_ua=95.037, supply_ua=7.4939, ugf_hz=5.1032e+05, ugf_deg=-92.091, pm_deg=87.909, ugf_khz=510.32
- ambient_loop ff_cold_low ipp=0.0001 vos=0.0: balance_mv=40.673, isrc_max_ua=94.677, supply_ua=8.5085, ugf_hz=8.248e+05, ugf_deg=-91.228, pm_deg=88.772, ugf_khz=824.8
- ambient_loop ss_cold_passives_low ipp=0.0001 vos=0.0: balance_mv=40.692, isrc_max_ua=94.642, supply_ua=5.9754, ugf_hz=6.3307e+05, ugf_deg=-92.501, pm_deg=87.499, ugf_khz=633.07
- ambient_loop ff_hot_passives_high ipp=0.0001 vos=0.0: balance_mv=53.553, isrc_max_ua=95.073, supply_ua=10.182, ugf_hz=6.9689e+05, ugf_deg=-91.294, pm_deg=88.706, ugf_khz=696.89
- ambient_loop ss_hot ipp=0.0001 tdark=0 vos=0.0: balance_mv=52.922, pd_end=0.84263, out_top=1.2831, out_bottom=0.46989, t_settle=5.393e-06, settle_us=2.743, error_end_pct=0.8552, isrc_peak_ua=36.355, out_dark=0.84864, mk=0.89489..1.1049, first_step_mv=256.26, acquisition_undershoot_pct=0.26001, fast_rises=1, payload_refires=0, isrc_before=3.2951e-05, isrc_after=3.3778e-05, fast_us=2.3722, handover_pct=1.6541
- ambient_loop ss_hot ipp=0.0001 tdark=5e-05 vos=0.0: balance_mv=52.922, isrc_dark=2.1398e-10, dark_ua=0.00021398, pd_end=0.84264, out_top=1.2837, out_bottom=0.46992, t_settle=5.5593e-05, settle_us=2.9428, error_end_pct=0.90772, isrc_peak_ua=36.353, out_dark=0.84866, mk=0.89526..1.1055, first_step_mv=256.87, acquisition_undershoot_pct=0.1152, fast_rises=1, payload_refires=0, isrc_before=3.3121e-05, isrc_after=3.3955e-05, fast_us=2.6108, handover_pct=1.668
- ambient_loop ff_cold_low ipp=0.0001 tdark=0 vos=0.0: balance_mv=40.673, pd_end=0.8502, out_top=1.25, out_bottom=0.51963, t_settle=4.7127e-06, settle_us=2.0627, error_end_pct=1.3471, isrc_peak_ua=46.371, out_dark=0.85578, mk=0.88577..1.1065, first_step_mv=250.7, acquisition_undershoot_pct=2.036, fast_rises=1, payload_refires=0, isrc_before=4.1095e-05, isrc_after=4.3683e-05, fast_us=1.7709, handover_pct=5.1755
- ambient_loop ff_cold_low ipp=0.0001 tdark=5e-05 vos=0.0: balance_mv=40.673, isrc_dark=4.4388e-16, dark_ua=4.4388e-10, pd_end=0.85021, out_top=1.25, out_bottom=0.51961, t_settle=5.4673e-05, settle_us=2.0229, error_end_pct=1.3436, isrc_peak_ua=46.549, out_dark=0.85595, mk=0.8846..1.1099, first_step_mv=253.9, acquisition_undershoot_pct=2.4762, fast_rises=1, payload_refires=0, isrc_before=4.1737e-05, isrc_after=4.4213e-05, fast_us=1.7703, handover_pct=4.9511
- ambient_loop ss_cold_passives_low ipp=0.0001 tdark=0 vos=0.0: balance_mv=40.692, pd_end=0.81486, out_top=1.2252, out_bottom=0.45615, t_settle=4.9581e-06, settle_us=2.3081, error_end_pct=1.3061, isrc_peak_ua=51.944, out_dark=0.81928, mk=0.81095..1.0901, first_step_mv=270.84, acquisition_undershoot_pct=16.47, fast_rises=1, payload_refires=0, isrc_before=4.8452e-05, isrc_after=5.0478e-05, fast_us=2.3315, handover_pct=4.0508
- ambient_loop ss_cold_passives_low ipp=0.0001 tdark=5e-05 vos=0.0: balance_mv=40.692, isrc_dark=4.0681e-13, dark_ua=4.0681e-07, pd_end=0.81486, out_top=1.2252, out_bottom=0.45612, t_settle=5.5116e-05, settle_us=2.4657, error_end_pct=1.3192, isrc_peak_ua=50.108, out_dark=0.8194, mk=0.82925..1.0926, first_step_mv=273.16, acquisition_undershoot_pct=9.6293, fast_rises=1, payload_refires=0, isrc_before=4.8616e-05, isrc_after=4.8642e-05, fast_us=2.4894, handover_pct=0.0519
- ambient_loop ff_hot_passives_high ipp=0.0001 tdark=0 vos=0.0: balance_mv=53.553, pd_end=1.019, out_top=1.4228, out_bottom=0.68119, t_settle=5.7514e-06, settle_us=3.1014, error_end_pct=1.0631, isrc_peak_ua=32.941, out_dark=1.0228, mk=1.0721..1.2579, first_step_mv=235.09, acquisition_undershoot_pct=0.1901, fast_rises=1, payload_refires=0, isrc_before=1.828e-05, isrc_after=1.9437e-05, fast_us=1.4486, handover_pct=2.315
- ambient_loop ff_hot_passives_high ipp=0.0001 tdark=5e-05 vos=0.0: balance_mv=53.553, isrc_dark=4.2476e-12, dark_ua=4.2476e-06, pd_end=1.019, out_top=1.4228, out_bottom=0.68127, t_settle=5.5832e-05, settle_us=3.1821, error_end_pct=1.0955, isrc_peak_ua=32.94, out_dark=1.0229, mk=1.0722..1.2597, first_step_mv=236.86, acquisition_undershoot_pct=0.14984, fast_rises=1, payload_refires=0, isrc_before=1.8609e-05, isrc_after=1.9753e-05, fast_us=1.5684, handover_pct=2.2895
- row ambient_margin, met on the schematic: 87.499 deg (at least 60) at ss_cold_passives_low ipp=0.0001 vos=0.0; 4 values from 87.499 to 88.772
- row ambient_settling_ss_cold, met on the schematic: 3.18212 us (at most 5) at ff_hot_passives_high ipp=0.0001 tdark=5e-05 vos=0.0; 8 values from 2.0229 to 3.1821
- row ambient_settling_tt, met on the schematic: 3.18212 us (at most 5) at ff_hot_passives_high ipp=0.0001 tdark=5e-05 vos=0.0; 8 values from 2.0229 to 3.1821
- row ambient_settling_ff_hot, met on the schematic: 3.18212 us (at most 5) at ff_hot_passives_high ipp=0.0001 tdark=5e-05 vos=0.0; 8 values from 2.0229 to 3.1821
- row ambient_dark_current_ss_cold, met on the schematic: 0.000213984 uA (at most 1) at ss_hot ipp=0.0001 tdark=5e-05 vos=0.0; 4 values from 4.4388e-10 to 0.00021398
- row ambient_dark_current_tt, met on the schematic: 0.000213984 uA (at most 1) at ss_hot ipp=0.0001 tdark=5e-05 vos=0.0; 4 values from 4.4388e-10 to 0.00021398
- row ambient_dark_current_ff_hot, met on the schematic: 0.000213984 uA (at most 1) at ss_hot ipp=0.0001 tdark=5e-05 vos=0.0; 4 values from 4.4388e-10 to 0.00021398
- row acquisition_undershoot_ss_cold, met on the schematic: 16.4704 % (at most 20) at ss_cold_passives_low ipp=0.0001 tdark=0 vos=0.0; 8 values from 0.1152 to 16.47
- row handover_step_ss_cold, met on the schematic: 5.1755 % (at most 10) at ff_cold_low ipp=0.0001 tdark=0 vos=0.0; 8 values from 0.0519 to 5.1755
- row payload_fast_off_ss_cold, met on the schematic: 0 firings (at most 0) at ss_hot ipp=0.0001 tdark=0 vos=0.0; 8 values from 0 to 0
- row acquisition_undershoot_tt, met on the schematic: 16.4704 % (at most 20) at ss_cold_passives_low ipp=0.0001 tdark=0 vos=0.0; 8 values from 0.1152 to 16.47
- row handover_step_tt, met on the schematic: 5.1755 % (at most 10) at ff_cold_low ipp=0.0001 tdark=0 vos=0.0; 8 values from 0.0519 to 5.1755
- row payload_fast_off_tt, met on the schematic: 0 firings (at most 0) at ss_hot ipp=0.0001 tdark=0 vos=0.0; 8 values from 0 to 0
- row acquisition_undershoot_ff_hot, met on the schematic: 16.4704 % (at most 20) at ss_cold_passives_low ipp=0.0001 tdark=0 vos=0.0; 8 values from 0.1152 to 16.47
- row handover_step_ff_hot, met on the schematic: 5.1755 % (at most 10) at ff_cold_low ipp=0.0001 tdark=0 vos=0.0; 8 values from 0.0519 to 5.1755
- row payload_fast_off_ff_hot, met on the schematic: 0 firings (at most 0) at ss_hot ipp=0.0001 tdark=0 vos=0.0; 8 values from 0 to 0
- row ambient_range, met on the schematic: 94.6416 uA (at least 60) at ss_cold_passives_low ipp=0.0001 vos=0.0; 4 values from 94.642 to 95.073
- row ambient_supply, met on the schematic: 10.1822 uA (at most 20) at ff_hot_passives_high ipp=0.0001 vos=0.0; 4 values from 5.9754 to 10.182

## bias and mean_detector (startup)

- startup ss_hot: tia_out_final_v=0.84867, t_supply=1.9e-07, t_last=2.1556e-07, settle_ns=25.558, end_error_mv=0.0014925
- startup ff_cold_low: tia_out_final_v=0.85594, t_supply=1.9e-07, t_last=2.089e-07, settle_ns=18.904, end_error_mv=0.00042218
- startup ss_cold_passives_low: tia_out_final_v=0.81941, t_supply=1.9e-07, t_last=2.0949e-07, settle_ns=19.494, end_error_mv=0.00053859
- startup ff_hot_passives_high: tia_out_final_v=1.0227, t_supply=1.9e-07, t_last=2.0914e-07, settle_ns=19.141, end_error_mv=0.0026028
- row startup, met on the schematic: 25.5577 ns (at most 300) at ss_hot; 4 values from 18.904 to 25.558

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

- offset ss_hot: offset_cal_ua=0.02, trim_code=28, cal_time_us=2.4622
- offset ff_cold_low: the post of bench offset exited with 1: offset_post: the output is not at rest before the first pulse; see build/signoff/crossings.sim.offset/spec/offset/ff_cold_low/post.log
- offset ss_cold_passives_low: offset_cal_ua=0.03, trim_code=27, cal_time_us=2.4622
- offset ff_hot_passives_high: offset_cal_ua=0.02, trim_code=34, cal_time_us=2.4622
- signoff sim exited with 1: 
