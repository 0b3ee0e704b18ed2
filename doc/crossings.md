# Corner crossings

Each block's shortest bench was run once at each crossing by `make crossings` (scripts/crossings.py, on the schematics and extracted layouts that signoff/cactus_eye.toml names). The lines are what `signoff sim` printed, figures first and then its verdict on each row.

| Crossing | Corner |
|---|---|
| ss_hot | ss, 1.62 V, 85 C, res and cap high |
| ff_cold_low | ff, 1.62 V, -40 C, res and cap low |
| ss_cold_passives_low | ss, 1.62 V, -40 C, res and cap low |
| ff_hot_passives_high | ff, 1.98 V, 85 C, res and cap high |

## tia_core (tia_ac)

- tia_ac ss_hot: zt_1mhz_dbohm=81.005, bw_hz=8.3243e+07, peak_dbohm=81.009, bw_mhz=83.243, peaking_db=0.00401
- tia_ac ff_cold_low: zt_1mhz_dbohm=78.182, bw_hz=1.0346e+08, peak_dbohm=78.186, bw_mhz=103.46, peaking_db=0.00431
- tia_ac ss_cold_passives_low: zt_1mhz_dbohm=78.081, bw_hz=1.2782e+08, peak_dbohm=78.087, bw_mhz=127.82, peaking_db=0.00572
- tia_ac ff_hot_passives_high: zt_1mhz_dbohm=81.108, bw_hz=7.0681e+07, peak_dbohm=81.111, bw_mhz=70.681, peaking_db=0.00301
- row transimpedance, met on the schematic: 78.08099 dBOhm (at least 74) at ss_cold_passives_low; 4 values from 78.081 to 81.108
- row bandwidth, missed on the schematic: 70.681 MHz (at least 80) at ff_hot_passives_high; 4 values from 70.681 to 127.82, 1 outside
- signoff sim exited with 1: 

## tia_core loop (tia_loop)

- tia_loop ss_hot idc=0.0: ambient_reached=1, hold_v=1.62, pd_sag_peak_mv=4.4726e-05, headroom_peak_mv=389.63, forward_peak_mv=0.00033281, loop_gain_peak=34.705, pm_peak_deg=98.805, fc_peak_mhz=113.08, pd_sag_trough_mv=4.4726e-05, headroom_trough_mv=389.63, forward_trough_mv=0.00033281, held_ua=-5.7464e-05, loop_gain_trough=34.705, pm_trough_deg=98.805, fc_trough_mhz=113.08, pd_sag_dark_cal_mv=4.4726e-05, headroom_dark_cal_mv=389.63, forward_dark_cal_mv=0.00033281, loop_gain_dark_cal=34.811, pm_dark_cal_deg=99.118, fc_dark_cal_mhz=93.093, pm_deg=98.805
- tia_loop ss_hot idc=2.5e-05: ambient_reached=1, hold_v=0.75136, pd_sag_peak_mv=5.1819, headroom_peak_mv=207.36, forward_peak_mv=72.37, loop_gain_peak=24.915, pm_peak_deg=101.27, fc_peak_mhz=81.842, pd_sag_trough_mv=-3.2804, headroom_trough_mv=554.39, forward_trough_mv=72.296, held_ua=12.482, loop_gain_trough=75.04, pm_trough_deg=80.727, fc_trough_mhz=240.99, pd_sag_dark_cal_mv=4.4726e-05, headroom_dark_cal_mv=389.63, forward_dark_cal_mv=0.00033281, loop_gain_dark_cal=34.811, pm_dark_cal_deg=99.118, fc_dark_cal_mhz=93.093, pm_deg=80.727
- tia_loop ss_hot idc=5e-05: ambient_reached=1, hold_v=0.70362, pd_sag_peak_mv=11.021, headroom_peak_mv=-1.8145, forward_peak_mv=143.35, loop_gain_peak=24.646, pm_peak_deg=95.501, fc_peak_mhz=92.644, pd_sag_trough_mv=-4.8115, headroom_trough_mv=705.12, forward_trough_mv=143.2, held_ua=24.724, loop_gain_trough=164.94, pm_trough_deg=56.969, fc_trough_mhz=322.07, pd_sag_dark_cal_mv=4.4726e-05, headroom_dark_cal_mv=389.63, forward_dark_cal_mv=0.00033281, loop_gain_dark_cal=34.811, pm_dark_cal_deg=99.118, fc_dark_cal_mhz=93.093, pm_deg=56.969
- tia_loop ss_hot idc=0.0001: ambient_reached=1, hold_v=0.66951, pd_sag_peak_mv=18.171, headroom_peak_mv=-354.09, forward_peak_mv=225.65, loop_gain_peak=12.405, pm_peak_deg=58.34, fc_peak_mhz=177.64, pd_sag_trough_mv=-6.1446, headroom_trough_mv=877.53, forward_trough_mv=225.6, held_ua=38.953, loop_gain_trough=143.84, pm_trough_deg=59.232, fc_trough_mhz=318.99, pd_sag_dark_cal_mv=4.4726e-05, headroom_dark_cal_mv=389.63, forward_dark_cal_mv=0.00033281, loop_gain_dark_cal=34.811, pm_dark_cal_deg=99.118, fc_dark_cal_mhz=93.093, pm_deg=58.34
- tia_loop ff_cold_low idc=0.0: ambient_reached=1, hold_v=1.62, pd_sag_peak_mv=-5.8452e-05, headroom_peak_mv=441.98, forward_peak_mv=1.1176e-07, loop_gain_peak=28.081, pm_peak_deg=96.909, fc_peak_mhz=120.4, pd_sag_trough_mv=-5.8452e-05, headroom_trough_mv=441.98, forward_trough_mv=1.1176e-07, held_ua=-2.6359e-08, loop_gain_trough=28.081, pm_trough_deg=96.909, fc_trough_mhz=120.4, pd_sag_dark_cal_mv=-5.8452e-05, headroom_dark_cal_mv=441.98, forward_dark_cal_mv=1.1176e-07, loop_gain_dark_cal=28.115, pm_dark_cal_deg=96.665, fc_dark_cal_mhz=100.68, pm_deg=96.665
- tia_loop ff_cold_low idc=2.5e-05: ambient_reached=1, hold_v=0.54121, pd_sag_peak_mv=4.5244, headroom_peak_mv=312.35, forward_peak_mv=52.684, loop_gain_peak=20.609, pm_peak_deg=97.659, fc_peak_mhz=89.488, pd_sag_trough_mv=-3.0854, headroom_trough_mv=561.73, forward_trough_mv=52.588, held_ua=12.482, loop_gain_trough=50.536, pm_trough_deg=90.329, fc_trough_mhz=219.63, pd_sag_dark_cal_mv=-5.8452e-05, headroom_dark_cal_mv=441.98, forward_dark_cal_mv=1.1176e-07, loop_gain_dark_cal=28.115, pm_dark_cal_deg=96.665, fc_dark_cal_mhz=100.68, pm_deg=90.329
- tia_loop ff_cold_low idc=5e-05: ambient_reached=1, hold_v=0.50696, pd_sag_peak_mv=9.8158, headroom_peak_mv=167.98, forward_peak_mv=105.32, loop_gain_peak=19.146, pm_peak_deg=96.499, fc_peak_mhz=84.732, pd_sag_trough_mv=-4.7433, headroom_trough_mv=674.29, forward_trough_mv=105.13, held_ua=24.952, loop_gain_trough=110.07, pm_trough_deg=67.509, fc_trough_mhz=360.22, pd_sag_dark_cal_mv=-5.8452e-05, headroom_dark_cal_mv=441.98, forward_dark_cal_mv=1.1176e-07, loop_gain_dark_cal=28.115, pm_dark_cal_deg=96.665, fc_dark_cal_mhz=100.68, pm_deg=67.509
- tia_loop ff_cold_low idc=0.0001: ambient_reached=1, hold_v=0.47005, pd_sag_peak_mv=17.727, headroom_peak_mv=-178.04, forward_peak_mv=204.95, loop_gain_peak=20.872, pm_peak_deg=77.243, fc_peak_mhz=145.03, pd_sag_trough_mv=-6.5033, headroom_trough_mv=881.72, forward_trough_mv=204.93, held_ua=48.641, loop_gain_trough=160.11, pm_trough_deg=57.597, fc_trough_mhz=414.96, pd_sag_dark_cal_mv=-5.8452e-05, headroom_dark_cal_mv=441.98, forward_dark_cal_mv=1.1176e-07, loop_gain_dark_cal=28.115, pm_dark_cal_deg=96.665, fc_dark_cal_mhz=100.68, pm_deg=57.597
- tia_loop ss_cold_passives_low idc=0.0: ambient_reached=1, hold_v=1.62, pd_sag_peak_mv=0.00025819, headroom_peak_mv=603.31, forward_peak_mv=1.0049e-07, loop_gain_peak=33.016, pm_peak_deg=87.724, fc_peak_mhz=134.59, pd_sag_trough_mv=0.00025819, headroom_trough_mv=603.31, forward_trough_mv=1.0049e-07, held_ua=2.4386e-08, loop_gain_trough=33.016, pm_trough_deg=87.724, fc_trough_mhz=134.59, pd_sag_dark_cal_mv=0.00025819, headroom_dark_cal_mv=603.31, forward_dark_cal_mv=1.0049e-07, loop_gain_dark_cal=33.069, pm_dark_cal_deg=89.376, fc_dark_cal_mhz=117.75, pm_deg=87.724
- tia_loop ss_cold_passives_low idc=2.5e-05: ambient_reached=1, hold_v=0.50942, pd_sag_peak_mv=4.2666, headroom_peak_mv=466.8, forward_peak_mv=51.869, loop_gain_peak=21.912, pm_peak_deg=90.238, fc_peak_mhz=92.736, pd_sag_trough_mv=-2.4667, headroom_trough_mv=721.49, forward_trough_mv=51.814, held_ua=12.488, loop_gain_trough=81.874, pm_trough_deg=62.904, fc_trough_mhz=253.94, pd_sag_dark_cal_mv=0.00025819, headroom_dark_cal_mv=603.31, forward_dark_cal_mv=1.0049e-07, loop_gain_dark_cal=33.069, pm_dark_cal_deg=89.376, fc_dark_cal_mhz=117.75, pm_deg=62.904
- tia_loop ss_cold_passives_low idc=5e-05: ambient_reached=1, hold_v=0.47495, pd_sag_peak_mv=8.4626, headroom_peak_mv=299.32, forward_peak_mv=103.66, loop_gain_peak=34.186, pm_peak_deg=71.668, fc_peak_mhz=133.38, pd_sag_trough_mv=-3.6482, headroom_trough_mv=831.53, forward_trough_mv=103.65, held_ua=24.981, loop_gain_trough=198.48, pm_trough_deg=43.406, fc_trough_mhz=309.96, pd_sag_dark_cal_mv=0.00025819, headroom_dark_cal_mv=603.31, forward_dark_cal_mv=1.0049e-07, loop_gain_dark_cal=33.069, pm_dark_cal_deg=89.376, fc_dark_cal_mhz=117.75, pm_deg=43.406
- tia_loop ss_cold_passives_low idc=0.0001: ambient_reached=1, hold_v=0.4365, pd_sag_peak_mv=13.082, headroom_peak_mv=-83.052, forward_peak_mv=206.38, loop_gain_peak=31.002, pm_peak_deg=65.985, fc_peak_mhz=128.01, pd_sag_trough_mv=-5.2848, headroom_trough_mv=1044.5, forward_trough_mv=205.96, held_ua=49.64, loop_gain_trough=218.72, pm_trough_deg=41.568, fc_trough_mhz=334.69, pd_sag_dark_cal_mv=0.00025819, headroom_dark_cal_mv=603.31, forward_dark_cal_mv=1.0049e-07, loop_gain_dark_cal=33.069, pm_dark_cal_deg=89.376, fc_dark_cal_mhz=117.75, pm_deg=41.568
- tia_loop ff_hot_passives_high idc=0.0: ambient_reached=1, hold_v=1.98, pd_sag_peak_mv=5.5394e-05, headroom_peak_mv=336.83, forward_peak_mv=0.00033698, loop_gain_peak=30.066, pm_peak_deg=107.02, fc_peak_mhz=100.09, pd_sag_trough_mv=5.5394e-05, headroom_trough_mv=336.83, forward_trough_mv=0.00033698, held_ua=-5.7313e-05, loop_gain_trough=30.066, pm_trough_deg=107.02, fc_trough_mhz=100.09, pd_sag_dark_cal_mv=5.5394e-05, headroom_dark_cal_mv=336.83, forward_dark_cal_mv=0.00033698, loop_gain_dark_cal=30.126, pm_dark_cal_deg=103.65, fc_dark_cal_mhz=75.767, pm_deg=103.65
- tia_loop ff_hot_passives_high idc=2.5e-05: ambient_reached=1, hold_v=1.148, pd_sag_peak_mv=5.3522, headroom_peak_mv=167.23, forward_peak_mv=73.391, loop_gain_peak=24.807, pm_peak_deg=108.73, fc_peak_mhz=84.537, pd_sag_trough_mv=-4.4195, headroom_trough_mv=501.69, forward_trough_mv=73.298, held_ua=12.463, loop_gain_trough=38.437, pm_trough_deg=108.32, fc_trough_mhz=135.97, pd_sag_dark_cal_mv=5.5394e-05, headroom_dark_cal_mv=336.83, forward_dark_cal_mv=0.00033698, loop_gain_dark_cal=30.126, pm_dark_cal_deg=103.65, fc_dark_cal_mhz=75.767, pm_deg=103.65
- tia_loop ff_hot_passives_high idc=5e-05: ambient_reached=1, hold_v=1.102, pd_sag_peak_mv=11.281, headroom_peak_mv=2.0584, forward_peak_mv=142.49, loop_gain_peak=20.735, pm_peak_deg=106.14, fc_peak_mhz=98.027, pd_sag_trough_mv=-7.4224, headroom_trough_mv=651.91, forward_trough_mv=142.29, held_ua=24.195, loop_gain_trough=61.071, pm_trough_deg=104.13, fc_trough_mhz=257.78, pd_sag_dark_cal_mv=5.5394e-05, headroom_dark_cal_mv=336.83, forward_dark_cal_mv=0.00033698, loop_gain_dark_cal=30.126, pm_dark_cal_deg=103.65, fc_dark_cal_mhz=75.767, pm_deg=103.65
- tia_loop ff_hot_passives_high idc=0.0001: ambient_reached=1, hold_v=1.0742, pd_sag_peak_mv=18.361, headroom_peak_mv=-165.9, forward_peak_mv=207.67, loop_gain_peak=17.125, pm_peak_deg=74.331, fc_peak_mhz=353.75, pd_sag_trough_mv=-9.2436, headroom_trough_mv=789.94, forward_trough_mv=207.6, held_ua=35.301, loop_gain_trough=89.058, pm_trough_deg=89.572, fc_trough_mhz=373.99, pd_sag_dark_cal_mv=5.5394e-05, headroom_dark_cal_mv=336.83, forward_dark_cal_mv=0.00033698, loop_gain_dark_cal=30.126, pm_dark_cal_deg=103.65, fc_dark_cal_mhz=75.767, pm_deg=74.331
- row phase_margin, missed on the schematic: 41.5683 deg (at least 45) at ss_cold_passives_low idc=0.0001; 16 values from 41.568 to 103.65, 2 outside
- signoff sim exited with 1: 

## ambient_loop (ambient_loop, ipp=1e-4 vos=0)

- ambient_loop ss_hot ipp=0.0001 vos=0.0: balance_mv=51.416, isrc_max_ua=95.46, ugf_hz=2.6467e+05, ugf_deg=-97.907, pm_deg=82.093, ugf_khz=264.67, isrc_dark=9.6444e-07, iloop_dark=-1.2472e-05, dark_ua=0.96444, supply_ua=12.472, pd_end=0.80007, out_top=1.2496, out_bottom=0.37945, t_settle=6.9514e-06, settle_us=3.8014, error_end_pct=1.081, isrc_peak_ua=80.721
- ambient_loop ff_cold_low ipp=0.0001 vos=0.0: balance_mv=39.999, isrc_max_ua=95.103, ugf_hz=5.8866e+05, ugf_deg=-99.414, pm_deg=80.586, ugf_khz=588.66, isrc_dark=8.2469e-08, iloop_dark=-1.4159e-05, dark_ua=0.082469, supply_ua=14.159, pd_end=0.81766, out_top=1.2342, out_bottom=0.45674, t_settle=4.6915e-06, settle_us=1.5414, error_end_pct=1.0692, isrc_peak_ua=115.31
- ambient_loop ss_cold_passives_low ipp=0.0001 vos=0.0: balance_mv=39.494, isrc_max_ua=95.1, ugf_hz=3.841e+05, ugf_deg=-97.528, pm_deg=82.472, ugf_khz=384.1, isrc_dark=9.824e-08, iloop_dark=-9.3842e-06, dark_ua=0.09824, supply_ua=9.3842, pd_end=0.79353, out_top=1.2374, out_bottom=0.37741, t_settle=5.1516e-06, settle_us=2.0016, error_end_pct=0.89518, isrc_peak_ua=106.65
- ambient_loop ff_hot_passives_high ipp=0.0001 vos=0.0: balance_mv=49.86, isrc_max_ua=95.7, ugf_hz=4.5032e+05, ugf_deg=-109.91, pm_deg=70.09, ugf_khz=450.31, isrc_dark=1.5914e-07, iloop_dark=-1.7644e-05, dark_ua=0.15914, supply_ua=17.644, pd_end=0.93547, out_top=1.3362, out_bottom=0.52935, t_settle=6.2907e-06, settle_us=3.1407, error_end_pct=0.92209, isrc_peak_ua=105.63
- row ambient_margin, met on the schematic: 70.0903 deg (at least 60) at ff_hot_passives_high ipp=0.0001 vos=0.0; 4 values from 70.09 to 82.472
- row ambient_settling_ss_cold, met on the schematic: 3.80138 us (at most 5) at ss_hot ipp=0.0001 vos=0.0; 4 values from 1.5414 to 3.8014
- row ambient_settling_tt, met on the schematic: 3.80138 us (at most 5) at ss_hot ipp=0.0001 vos=0.0; 4 values from 1.5414 to 3.8014
- row ambient_settling_ff_hot, met on the schematic: 3.80138 us (at most 5) at ss_hot ipp=0.0001 vos=0.0; 4 values from 1.5414 to 3.8014
- row ambient_dark_current_ss_cold, met on the schematic: 0.964438 uA (at most 1) at ss_hot ipp=0.0001 vos=0.0; 4 values from 0.082469 to 0.96444
- row ambient_dark_current_tt, met on the schematic: 0.964438 uA (at most 1) at ss_hot ipp=0.0001 vos=0.0; 4 values from 0.082469 to 0.96444
- row ambient_dark_current_ff_hot, met on the schematic: 0.964438 uA (at most 1) at ss_hot ipp=0.0001 vos=0.0; 4 values from 0.082469 to 0.96444
- row ambient_range, met on the schematic: 95.0998 uA (at least 60) at ss_cold_passives_low ipp=0.0001 vos=0.0; 4 values from 95.1 to 95.7
- row ambient_supply, met on the schematic: 17.644 uA (at most 20) at ff_hot_passives_high ipp=0.0001 vos=0.0; 4 values from 9.3842 to 17.644

## bias and mean_detector (startup)

- startup ss_hot: tia_out_final_v=0.80602, t_supply=1.9e-07, t_last=2.0807e-07, settle_ns=18.07, end_error_mv=0.001873
- startup ff_cold_low: tia_out_final_v=0.82317, t_supply=1.9e-07, t_last=2.0569e-07, settle_ns=15.687, end_error_mv=0.00070698
- startup ss_cold_passives_low: tia_out_final_v=0.7978, t_supply=1.9e-07, t_last=2.0495e-07, settle_ns=14.954, end_error_mv=0.00079447
- startup ff_hot_passives_high: tia_out_final_v=0.94021, t_supply=1.9e-07, t_last=2.0944e-07, settle_ns=19.436, end_error_mv=0.0017667
- row startup, met on the schematic: 19.4363 ns (at most 300) at ff_hot_passives_high; 4 values from 14.954 to 19.436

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

- offset ss_hot: offset_cal_ua=0.09, trim_code=28, cal_time_us=2.4622
- offset ff_cold_low: offset_cal_ua=0.02, trim_code=30, cal_time_us=2.4622
- offset ss_cold_passives_low: offset_cal_ua=0.02, trim_code=27, cal_time_us=2.4622
- offset ff_hot_passives_high: offset_cal_ua=0.05, trim_code=34, cal_time_us=2.4622
