# Crossings

The CI corners hold each row at typical, at ss with 1.08 V and at ff with 1.32 V, each with its paired passives. The crossings below are the other corners that the specification's ranges allow. Each block's shortest bench runs once at each of them, outside CI, and is judged against the same locked rows. Note that `signoff sim --corner` judges every row of a bench at the corner given, also a row that the specification states at fewer corners; such a row is marked, and its verdict at a crossing is for reading only. You run the record with `python3 crossings/run.py` from the project's root, and one bench at one crossing with `signoff sim crossings/misfold_crossings.toml BENCH --corner C --samples 0 -j 1`.

| corner | MOS | VDD (V) | temperature (C) | rhigh and cap_cmim | reason |
|---|---|---|---|---|---|
| ff_hot_lv | ff | 1.08 | 85 | typ | fast and hot at the low supply, with typical passives |
| ff_wcs | ff | 1.32 | -40 | wcs | cold gives rhigh its highest value and the ff OTA its widest bandwidth, so the network's pole sits nearest the crossover |
| ss_bcs | ss | 1.08 | 85 | bcs | hot gives rhigh its lowest value, so the network loads the slow OTA hardest at its lowest supply and gm |
| ss_cold_lv | ss | 1.08 | -40 | typ | slow and cold at the low supply, with typical passives (the CI corner ss_cold takes wcs) |

## Run

Run on 2026-12-25 19:24 at commit c45d9f0 (working tree clean), without mismatch. A run that crashed or printed no verdict counts as failed, never as met. The netlists, as signoff reported them: Schematic of misfold_bias, misfold_ota, misfold_cmfb, misfold_trimdac, misfold_cmp and 1 more; Schematic of misfold_bias, misfold_trimdac, misfold_cmp; Schematic of misfold_bias, misfold_trimdac, misfold_cmp, misfold_fbnet.

| runs | met | missed | failed |
|---|---|---|---|
| 28 | 23 | 5 | 0 |

## Rows not met

| bench | corner | row | verdict as printed |
|---|---|---|---|
| cmdc | ss_cold_lv | cm_swing | missed on the schematic: 43.8412 mV (at most 3) at ss_cold_lv vref=0.55; 2 values from 42.677 to 43.841, 2 outside |
| cmdc | ff_hot_lv | cm_swing | missed on the schematic: 11.9261 mV (at most 3) at ff_hot_lv vref=0.55; 2 values from 5.0914 to 11.926, 2 outside |
| cmdc | ff_wcs | cm_swing | missed on the schematic: 38.5861 mV (at most 3) at ff_wcs vref=0.55; 2 values from 37.31 to 38.586, 2 outside |
| cmdc | ss_bcs | cm_swing | missed on the schematic: 17.2296 mV (at most 3) at ss_bcs vref=0.55; 2 values from 16.901 to 17.23, 2 outside |
| main | ff_hot_lv | supply_current (stated at tt only) | missed on the schematic: 466.951 uA (at most 450) at ff_hot_lv |

## Figures and verdicts

### ol

| corner | point | figures printed by the bench |
|---|---|---|
| ss_cold_lv | vref=0.55 | ol_op_cm_err_mv=-0.130424, ol_op_diff_mv=-4.39204E-09, gain_db=6.537908e+01, ugb_hz=9.228544e+07, ph_ugb=-1.532018e+02, gain_db=65.3791, ugb_mhz=92.2854, ol_pm_deg=26.7982 |
| ss_cold_lv | vref=0.6 | ol_op_cm_err_mv=-0.160809, ol_op_diff_mv=9.41025E-10, gain_db=6.439690e+01, ugb_hz=9.199593e+07, ph_ugb=-1.538785e+02, gain_db=64.3969, ugb_mhz=91.9959, ol_pm_deg=26.1215 |
| ff_hot_lv | vref=0.55 | ol_op_cm_err_mv=0.251303, ol_op_diff_mv=-7.6561E-10, gain_db=6.382372e+01, ugb_hz=8.746707e+07, ph_ugb=-1.594606e+02, gain_db=63.8237, ugb_mhz=87.4671, ol_pm_deg=20.5394 |
| ff_hot_lv | vref=0.6 | ol_op_cm_err_mv=0.287232, ol_op_diff_mv=1.63602E-09, gain_db=6.224827e+01, ugb_hz=8.739709e+07, ph_ugb=-1.601014e+02, gain_db=62.2483, ugb_mhz=87.3971, ol_pm_deg=19.8986 |
| ff_wcs | vref=0.55 | ol_op_cm_err_mv=-0.0745124, ol_op_diff_mv=1.15163E-09, gain_db=7.073227e+01, ugb_hz=9.251947e+07, ph_ugb=-1.572183e+02, gain_db=70.7323, ugb_mhz=92.5195, ol_pm_deg=22.7817 |
| ff_wcs | vref=0.6 | ol_op_cm_err_mv=-0.0937166, ol_op_diff_mv=1.72251E-09, gain_db=7.038698e+01, ugb_hz=9.228821e+07, ph_ugb=-1.578959e+02, gain_db=70.387, ugb_mhz=92.2882, ol_pm_deg=22.1041 |
| ss_bcs | vref=0.55 | ol_op_cm_err_mv=0.298776, ol_op_diff_mv=-2.03904E-09, gain_db=6.317710e+01, ugb_hz=8.504826e+07, ph_ugb=-1.561048e+02, gain_db=63.1771, ugb_mhz=85.0483, ol_pm_deg=23.8952 |
| ss_bcs | vref=0.6 | ol_op_cm_err_mv=0.238552, ol_op_diff_mv=-3.05023E-09, gain_db=6.170736e+01, ugb_hz=8.483308e+07, ph_ugb=-1.568161e+02, gain_db=61.7074, ugb_mhz=84.8331, ol_pm_deg=23.1839 |

| corner | row | verdict as printed | run |
|---|---|---|---|
| ss_cold_lv | dc_gain | met on the schematic: 64.3969 dB (at least 60) at ss_cold_lv vref=0.6; 3 values from 64.397 to 65.379 | met, exit 0, 9 s |
| ss_cold_lv | ugb | met on the schematic: 91.9959 MHz (at least 40) at ss_cold_lv vref=0.6; 2 values from 91.996 to 92.285 | met, exit 0, 9 s |
| ff_hot_lv | dc_gain | met on the schematic: 62.24827 dB (at least 60) at ff_hot_lv vref=0.6; 4 values from 62.248 to 63.824 | met, exit 0, 10 s |
| ff_hot_lv | ugb | met on the schematic: 87.3971 MHz (at least 40) at ff_hot_lv vref=0.6; 2 values from 87.397 to 87.467 | met, exit 0, 10 s |
| ff_wcs | dc_gain | met on the schematic: 70.38698 dB (at least 60) at ff_wcs vref=0.6; 4 values from 70.387 to 70.732 | met, exit 0, 13 s |
| ff_wcs | ugb | met on the schematic: 92.2882 MHz (at least 40) at ff_wcs vref=0.6; 2 values from 92.288 to 92.519 | met, exit 0, 13 s |
| ss_bcs | dc_gain | met on the schematic: 61.70736 dB (at least 60) at ss_bcs vref=0.6; 3 values from 61.707 to 63.177 | met, exit 0, 10 s |
| ss_bcs | ugb | met on the schematic: 84.8331 MHz (at least 40) at ss_bcs vref=0.6; 2 values from 84.833 to 85.048 | met, exit 0, 10 s |

### cmstep

| corner | point | figures printed by the bench |
|---|---|---|
| ss_cold_lv | from_vdd=0 vref=0.55 | cm_err_start_mv=550, cm_err_end_mv=0.130291, t_last=9.320873e-08, settle_ns=93.2087 |
| ss_cold_lv | from_vdd=0 vref=0.6 | cm_err_start_mv=600, cm_err_end_mv=0.160628, t_last=9.312499e-08, settle_ns=93.125 |
| ss_cold_lv | from_vdd=1 vref=0.55 | cm_err_start_mv=530, cm_err_end_mv=0.129855, t_last=6.956199e-08, settle_ns=69.562 |
| ss_cold_lv | from_vdd=1 vref=0.6 | cm_err_start_mv=480, cm_err_end_mv=0.16034, t_last=6.958570e-08, settle_ns=69.5857 |
| ff_hot_lv | from_vdd=0 vref=0.55 | cm_err_start_mv=550, cm_err_end_mv=0.251177, t_last=6.673262e-08, settle_ns=66.7326 |
| ff_hot_lv | from_vdd=0 vref=0.6 | cm_err_start_mv=600, cm_err_end_mv=0.287031, t_last=6.625828e-08, settle_ns=66.2583 |
| ff_hot_lv | from_vdd=1 vref=0.55 | cm_err_start_mv=530, cm_err_end_mv=0.250262, t_last=8.759647e-08, settle_ns=87.5965 |
| ff_hot_lv | from_vdd=1 vref=0.6 | cm_err_start_mv=480, cm_err_end_mv=0.286022, t_last=9.102237e-08, settle_ns=91.0224 |
| ff_wcs | from_vdd=0 vref=0.55 | cm_err_start_mv=550, cm_err_end_mv=0.0743202, t_last=7.414141e-08, settle_ns=74.1414 |
| ff_wcs | from_vdd=0 vref=0.6 | cm_err_start_mv=600, cm_err_end_mv=0.0935276, t_last=7.356854e-08, settle_ns=73.5685 |
| ff_wcs | from_vdd=1 vref=0.55 | cm_err_start_mv=770, cm_err_end_mv=0.0740809, t_last=6.781036e-08, settle_ns=67.8104 |
| ff_wcs | from_vdd=1 vref=0.6 | cm_err_start_mv=720, cm_err_end_mv=0.093393, t_last=6.841796e-08, settle_ns=68.418 |
| ss_bcs | from_vdd=0 vref=0.55 | cm_err_start_mv=550, cm_err_end_mv=0.299029, t_last=6.902413e-08, settle_ns=69.0241 |
| ss_bcs | from_vdd=0 vref=0.6 | cm_err_start_mv=600, cm_err_end_mv=0.238853, t_last=6.816593e-08, settle_ns=68.1659 |
| ss_bcs | from_vdd=1 vref=0.55 | cm_err_start_mv=530, cm_err_end_mv=0.299326, t_last=8.212492e-08, settle_ns=82.1249 |
| ss_bcs | from_vdd=1 vref=0.6 | cm_err_start_mv=480, cm_err_end_mv=0.238931, t_last=8.550363e-08, settle_ns=85.5036 |

| corner | row | verdict as printed | run |
|---|---|---|---|
| ss_cold_lv | cm_settle | met on the schematic: 93.2087 ns (at most 100) at ss_cold_lv from_vdd=0 vref=0.55; 4 values from 69.562 to 93.209 | met, exit 0, 206 s |
| ff_hot_lv | cm_settle | met on the schematic: 91.0224 ns (at most 100) at ff_hot_lv from_vdd=1 vref=0.6; 4 values from 66.258 to 91.022 | met, exit 0, 215 s |
| ff_wcs | cm_settle | met on the schematic: 74.1414 ns (at most 100) at ff_wcs from_vdd=0 vref=0.55; 4 values from 67.81 to 74.141 | met, exit 0, 216 s |
| ss_bcs | cm_settle | met on the schematic: 85.5036 ns (at most 100) at ss_bcs from_vdd=1 vref=0.6; 4 values from 68.166 to 85.504 | met, exit 0, 219 s |

### cmdc

| corner | point | figures printed by the bench |
|---|---|---|
| ss_cold_lv | vref=0.55 | cm_signed_mv=-1.00609, dout_neg_mv=-295.573, dout_0_mv=1.43124E-08, dout_pos_mv=295.573, err_swing_neg_mv=43.8412, err_swing_pos_mv=43.8412, err_mv=1.00609, err_swing_mv=43.8412, gain_swing_neg=3.96558, gain_swing_pos=3.96558, gain_swing=3.96558 |
| ss_cold_lv | vref=0.6 | cm_signed_mv=-1.15013, dout_neg_mv=-295.481, dout_0_mv=-1.72132E-08, dout_pos_mv=295.481, err_swing_neg_mv=42.6774, err_swing_pos_mv=42.6774, err_mv=1.15013, err_swing_mv=42.6774, gain_swing_neg=3.96512, gain_swing_pos=3.96512, gain_swing=3.96512 |
| ff_hot_lv | vref=0.55 | cm_signed_mv=-1.26838, dout_neg_mv=-293.494, dout_0_mv=-1.41727E-06, dout_pos_mv=293.494, err_swing_neg_mv=11.9261, err_swing_pos_mv=11.9261, err_mv=1.26838, err_swing_mv=11.9261, gain_swing_neg=3.93844, gain_swing_pos=3.93844, gain_swing=3.93844 |
| ff_hot_lv | vref=0.6 | cm_signed_mv=-1.51542, dout_neg_mv=-292.741, dout_0_mv=5.76995E-07, dout_pos_mv=292.741, err_swing_neg_mv=5.0914, err_swing_pos_mv=5.0914, err_mv=1.51542, err_swing_mv=5.0914, gain_swing_neg=3.9012, gain_swing_pos=3.9012, gain_swing=3.9012 |
| ff_wcs | vref=0.55 | cm_signed_mv=-0.723134, dout_neg_mv=-296.733, dout_0_mv=-9.1509E-09, dout_pos_mv=296.733, err_swing_neg_mv=38.5861, err_swing_pos_mv=38.5861, err_mv=0.723134, err_swing_mv=38.5861, gain_swing_neg=3.975, gain_swing_pos=3.975, gain_swing=3.975 |
| ff_wcs | vref=0.6 | cm_signed_mv=-0.82827, dout_neg_mv=-296.718, dout_0_mv=1.12537E-08, dout_pos_mv=296.718, err_swing_neg_mv=37.3101, err_swing_pos_mv=37.3101, err_mv=0.82827, err_swing_mv=37.3101, gain_swing_neg=3.97492, gain_swing_pos=3.97493, gain_swing=3.97492 |
| ss_bcs | vref=0.55 | cm_signed_mv=-1.82851, dout_neg_mv=-291.441, dout_0_mv=-5.49081E-07, dout_pos_mv=291.441, err_swing_neg_mv=17.2296, err_swing_pos_mv=17.2296, err_mv=1.82851, err_swing_mv=17.2296, gain_swing_neg=3.92106, gain_swing_pos=3.92106, gain_swing=3.92106 |
| ss_bcs | vref=0.6 | cm_signed_mv=-2.1812, dout_neg_mv=-290.961, dout_0_mv=-7.1529E-08, dout_pos_mv=290.961, err_swing_neg_mv=16.9007, err_swing_pos_mv=16.9007, err_mv=2.1812, err_swing_mv=16.9007, gain_swing_neg=3.90595, gain_swing_pos=3.90595, gain_swing=3.90595 |

| corner | row | verdict as printed | run |
|---|---|---|---|
| ss_cold_lv | cm_static | met on the schematic: 1.15013 mV (at most 3) at ss_cold_lv vref=0.6; 2 values from 1.0061 to 1.1501 | missed, exit 1, 20 s |
| ss_cold_lv | cm_swing | missed on the schematic: 43.8412 mV (at most 3) at ss_cold_lv vref=0.55; 2 values from 42.677 to 43.841, 2 outside | missed, exit 1, 20 s |
| ss_cold_lv | gain_swing | met on the schematic: 3.96512 V/V (at least 3.9, at most 4.1) at ss_cold_lv vref=0.6; 2 values from 3.9651 to 3.9656 | missed, exit 1, 20 s |
| ff_hot_lv | cm_static | met on the schematic: 1.51542 mV (at most 3) at ff_hot_lv vref=0.6; 2 values from 1.2684 to 1.5154 | missed, exit 1, 13 s |
| ff_hot_lv | cm_swing | missed on the schematic: 11.9261 mV (at most 3) at ff_hot_lv vref=0.55; 2 values from 5.0914 to 11.926, 2 outside | missed, exit 1, 13 s |
| ff_hot_lv | gain_swing | met on the schematic: 3.9012 V/V (at least 3.9, at most 4.1) at ff_hot_lv vref=0.6; 2 values from 3.9012 to 3.9384 | missed, exit 1, 13 s |
| ff_wcs | cm_static | met on the schematic: 0.82827 mV (at most 3) at ff_wcs vref=0.6; 2 values from 0.72313 to 0.82827 | missed, exit 1, 17 s |
| ff_wcs | cm_swing | missed on the schematic: 38.5861 mV (at most 3) at ff_wcs vref=0.55; 2 values from 37.31 to 38.586, 2 outside | missed, exit 1, 17 s |
| ff_wcs | gain_swing | met on the schematic: 3.97492 V/V (at least 3.9, at most 4.1) at ff_wcs vref=0.6; 2 values from 3.9749 to 3.975 | missed, exit 1, 17 s |
| ss_bcs | cm_static | met on the schematic: 2.1812 mV (at most 3) at ss_bcs vref=0.6; 2 values from 1.8285 to 2.1812 | missed, exit 1, 15 s |
| ss_bcs | cm_swing | missed on the schematic: 17.2296 mV (at most 3) at ss_bcs vref=0.55; 2 values from 16.901 to 17.23, 2 outside | missed, exit 1, 15 s |
| ss_bcs | gain_swing | met on the schematic: 3.90595 V/V (at least 3.9, at most 4.1) at ss_bcs vref=0.6; 2 values from 3.9059 to 3.9211 | missed, exit 1, 15 s |

### trim

| corner | point | figures printed by the bench |
|---|---|---|
| ss_cold_lv |  | trip_frac=4.924171e-01, trip_v=0.53181, trim_codes=127, off_code0_mv=1.12851E-06, range_pos_mv=12.7717, range_neg_mv=12.7717, step_min_mv=0.196805, slope_sign=-1, step_max_mv=0.204014, range_mv=12.7717 |
| ff_hot_lv |  | trip_frac=4.954526e-01, trip_v=0.535089, trim_codes=127, off_code0_mv=4.16554E-08, range_pos_mv=18.9298, range_neg_mv=18.9298, step_min_mv=0.293514, slope_sign=-1, step_max_mv=0.302605, range_mv=18.9298 |
| ff_wcs |  | trip_frac=4.932147e-01, trip_v=0.651043, trim_codes=127, off_code0_mv=-2.26191E-09, range_pos_mv=15.5683, range_neg_mv=15.5683, step_min_mv=0.24249, slope_sign=-1, step_max_mv=0.24892, range_mv=15.5683 |
| ss_bcs |  | trip_frac=4.906402e-01, trip_v=0.529891, trim_codes=127, off_code0_mv=4.10282E-07, range_pos_mv=17.3857, range_neg_mv=17.3857, step_min_mv=0.268623, slope_sign=-1, step_max_mv=0.277745, range_mv=17.3857 |

| corner | row | verdict as printed | run |
|---|---|---|---|
| ss_cold_lv | trim_step | met on the schematic: 0.204014 mV (at most 0.4) at ss_cold_lv | met, exit 0, 63 s |
| ss_cold_lv | trim_range | met on the schematic: 12.7717 mV (at least 12) at ss_cold_lv | met, exit 0, 63 s |
| ff_hot_lv | trim_step | met on the schematic: 0.302605 mV (at most 0.4) at ff_hot_lv | met, exit 0, 54 s |
| ff_hot_lv | trim_range | met on the schematic: 18.9298 mV (at least 12) at ff_hot_lv | met, exit 0, 54 s |
| ff_wcs | trim_step | met on the schematic: 0.24892 mV (at most 0.4) at ff_wcs | met, exit 0, 59 s |
| ff_wcs | trim_range | met on the schematic: 15.5683 mV (at least 12) at ff_wcs | met, exit 0, 59 s |
| ss_bcs | trim_step | met on the schematic: 0.277745 mV (at most 0.4) at ss_bcs | met, exit 0, 58 s |
| ss_bcs | trim_range | met on the schematic: 17.3857 mV (at least 12) at ss_bcs | met, exit 0, 58 s |

### dmloop

| corner | point | figures printed by the bench |
|---|---|---|
| ss_cold_lv |  | loop_gain=125.37, ugf_hz=1.189715e+07, ph_ugf=-1.027109e+02, ugf_mhz=11.8971, pm_deg=77.2891 |
| ff_hot_lv |  | loop_gain=84.9453, ugf_hz=1.028268e+07, ph_ugf=-1.078663e+02, ugf_mhz=10.2827, pm_deg=72.1337 |
| ff_wcs |  | loop_gain=184.467, ugf_hz=1.230610e+07, ph_ugf=-9.907371e+01, ugf_mhz=12.3061, pm_deg=80.9263 |
| ss_bcs |  | loop_gain=64.5134, ugf_hz=1.070322e+07, ph_ugf=-1.142516e+02, ugf_mhz=10.7032, pm_deg=65.7484 |

| corner | row | verdict as printed | run |
|---|---|---|---|
| ss_cold_lv | dm_stability | met on the schematic: 77.2891 deg (at least 60) at ss_cold_lv | met, exit 0, 7 s |
| ff_hot_lv | dm_stability | met on the schematic: 72.1337 deg (at least 60) at ff_hot_lv | met, exit 0, 6 s |
| ff_wcs | dm_stability | met on the schematic: 80.9263 deg (at least 60) at ff_wcs | met, exit 0, 8 s |
| ss_bcs | dm_stability | met on the schematic: 65.7484 deg (at least 60) at ss_bcs | met, exit 0, 6 s |

### cmloop

| corner | point | figures printed by the bench |
|---|---|---|
| ss_cold_lv |  | cm_op_err_mv=-1.00712, loop_gain=287.468, ugf_hz=4.717820e+07, ph_ugf=-1.014202e+02, ugf_mhz=47.1782, pm_deg=78.5798 |
| ff_hot_lv |  | cm_op_err_mv=-1.26883, loop_gain=179.481, ugf_hz=3.656523e+07, ph_ugf=-1.049342e+02, ugf_mhz=36.5652, pm_deg=75.0658 |
| ff_wcs |  | cm_op_err_mv=-0.724074, loop_gain=417.393, ugf_hz=4.773195e+07, ph_ugf=-1.020567e+02, ugf_mhz=47.7319, pm_deg=77.9433 |
| ss_bcs |  | cm_op_err_mv=-1.83118, loop_gain=134.604, ugf_hz=3.705296e+07, ph_ugf=-1.040005e+02, ugf_mhz=37.053, pm_deg=75.9995 |

| corner | row | verdict as printed | run |
|---|---|---|---|
| ss_cold_lv | cm_stability | met on the schematic: 78.5798 deg (at least 45) at ss_cold_lv | met, exit 0, 5 s |
| ff_hot_lv | cm_stability | met on the schematic: 75.0658 deg (at least 45) at ff_hot_lv | met, exit 0, 4 s |
| ff_wcs | cm_stability | met on the schematic: 77.9433 deg (at least 45) at ff_wcs | met, exit 0, 4 s |
| ss_bcs | cm_stability | met on the schematic: 75.9995 deg (at least 45) at ss_bcs | met, exit 0, 4 s |

### main

| corner | point | figures printed by the bench |
|---|---|---|
| ss_cold_lv |  | t_en=1.230500e-06, t_done=5.001345e-06, vo_before=3.940522e-05, vo_after=3.940450e-05, vo_step=1.970622e-01, vi_after=9.943448e-06, vi_step=4.972719e-02, isup=-4.027105e-04, cmpen_after=1.901355e-05, t_out=5.764560e-06, s_f=1.080000e+00, m0_f=2.603584e-09, m1_f=2.603570e-09, m2_f=2.603564e-09, m3_f=2.603544e-09, m4_f=2.603540e-09, m5_f=2.603524e-09, code_sgn=1, code_mag=0, cmpen_after_v=1.90136E-05, offset_before_signed_mv=0.00985131, offset_after_signed_mv=0.00985113, gain=3.96287, offset_before_mv=0.00985131, offset_after_mv=0.00985113, idd_ua=402.71, settle_step_ns=164.56, done_us=3.77084, t_ev=4.950500e-06, t_dec=4.952659e-06, cmp_last_ns=2.159, vb_sign=5.143413e-01, bias_vbp_pct=0.000228235, vb_sign=3.841330e-01, bias_vbpc_pct=0.000240124, vb_sign=6.109126e-01, bias_vbnc_pct=8.58598E-06, vb_sign=4.875635e-01, bias_vbn_pct=0.00320985, vb_sign=3.859727e-01, bias_vbt_pct=5.25379E-06, vb_sign=1.012890e+00, bias_vbs_pct=9.97966E-05, vb_sign=5.466180e-01, bias_vbd_pct=0.00119519, bias_settle_pct=0.00320985 |
| ff_hot_lv |  | t_en=1.230500e-06, t_done=5.001340e-06, vo_before=3.915087e-05, vo_after=3.914991e-05, vo_step=1.957576e-01, vi_after=9.925102e-06, vi_step=4.963549e-02, isup=-4.669515e-04, cmpen_after=1.944921e-05, t_out=5.785713e-06, s_f=1.080000e+00, m0_f=-8.672120e-08, m1_f=-6.391761e-08, m2_f=-3.196602e-08, m3_f=1.461214e-08, m4_f=4.625704e-08, m5_f=5.611107e-08, code_sgn=1, code_mag=0, cmpen_after_v=1.94492E-05, offset_before_signed_mv=0.00978772, offset_after_signed_mv=0.00978748, gain=3.9439, offset_before_mv=0.00978772, offset_after_mv=0.00978748, idd_ua=466.951, settle_step_ns=185.713, done_us=3.77084, t_ev=4.950500e-06, t_dec=4.952244e-06, cmp_last_ns=1.744, vb_sign=6.408401e-01, bias_vbp_pct=0.00192612, vb_sign=4.686988e-01, bias_vbpc_pct=0.00165206, vb_sign=6.133336e-01, bias_vbnc_pct=1.11359E-05, vb_sign=3.616294e-01, bias_vbn_pct=0.00165147, vb_sign=2.498072e-01, bias_vbt_pct=0.000155096, vb_sign=9.195365e-01, bias_vbs_pct=3.8163E-05, vb_sign=6.764111e-01, bias_vbd_pct=0.000244969, bias_settle_pct=0.00192612 |
| ff_wcs |  | t_en=1.230500e-06, t_done=5.001325e-06, vo_before=3.956021e-05, vo_after=3.963720e-05, vo_step=1.978561e-01, vi_after=9.954584e-06, vi_step=4.978292e-02, isup=-4.445323e-04, cmpen_after=2.216769e-05, t_out=5.902315e-06, s_f=1.320000e+00, m0_f=5.321307e-08, m1_f=5.321330e-08, m2_f=5.321352e-08, m3_f=5.321375e-08, m4_f=5.321397e-08, m5_f=5.321419e-08, code_sgn=1, code_mag=0, cmpen_after_v=2.21677E-05, offset_before_signed_mv=0.00989005, offset_after_signed_mv=0.0099093, gain=3.97438, offset_before_mv=0.00989005, offset_after_mv=0.0099093, idd_ua=444.532, settle_step_ns=302.315, done_us=3.77082, t_ev=4.950501e-06, t_dec=4.951616e-06, cmp_last_ns=1.115, vb_sign=8.460683e-01, bias_vbp_pct=0.00247046, vb_sign=6.969652e-01, bias_vbpc_pct=0.0020598, vb_sign=5.599873e-01, bias_vbnc_pct=1.12165E-05, vb_sign=3.916779e-01, bias_vbn_pct=0.00191323, vb_sign=3.047580e-01, bias_vbt_pct=0.000174275, vb_sign=9.147462e-01, bias_vbs_pct=9.34223E-05, vb_sign=8.706270e-01, bias_vbd_pct=0.00220071, bias_settle_pct=0.00247046 |
| ss_bcs |  | t_en=1.230500e-06, t_done=5.001351e-06, vo_before=3.887275e-05, vo_after=3.887302e-05, vo_step=1.943786e-01, vi_after=9.900783e-06, vi_step=4.951388e-02, isup=-4.381453e-04, cmpen_after=1.841270e-05, t_out=5.784880e-06, s_f=1.080000e+00, m0_f=2.348552e-09, m1_f=2.354989e-09, m2_f=2.361397e-09, m3_f=2.367790e-09, m4_f=2.374199e-09, m5_f=2.380663e-09, code_sgn=1, code_mag=0, cmpen_after_v=1.84127E-05, offset_before_signed_mv=0.00971819, offset_after_signed_mv=0.00971826, gain=3.92574, offset_before_mv=0.00971819, offset_after_mv=0.00971826, idd_ua=438.145, settle_step_ns=184.88, done_us=3.77085, t_ev=4.950500e-06, t_dec=4.952958e-06, cmp_last_ns=2.458, vb_sign=5.439624e-01, bias_vbp_pct=0.000670901, vb_sign=3.756408e-01, bias_vbpc_pct=0.000676695, vb_sign=6.790595e-01, bias_vbnc_pct=9.22737E-06, vb_sign=4.594426e-01, bias_vbn_pct=0.0022322, vb_sign=3.315000e-01, bias_vbt_pct=1.27132E-05, vb_sign=9.995820e-01, bias_vbs_pct=3.25971E-05, vb_sign=5.827606e-01, bias_vbd_pct=0.00536771, bias_settle_pct=0.00536771 |

| corner | row | verdict as printed | run |
|---|---|---|---|
| ss_cold_lv | cal_time | met on the schematic: 3.77084 us (at most 10) at ss_cold_lv | met, exit 0, 68 s |
| ss_cold_lv | supply_current (stated at tt only) | met on the schematic: 402.71 uA (at most 450) at ss_cold_lv | met, exit 0, 68 s |
| ss_cold_lv | main_tt (stated at tt only) | met on the schematic: 3.96287 V/V (at least 3.9, at most 4.1) at ss_cold_lv | met, exit 0, 68 s |
| ss_cold_lv | main | met on the schematic: 3.96287 V/V (at least 3.9, at most 4.1) at ss_cold_lv | met, exit 0, 68 s |
| ss_cold_lv | bias_settle | met on the schematic: 0.00320985 % (at most 1) at ss_cold_lv | met, exit 0, 68 s |
| ff_hot_lv | cal_time | met on the schematic: 3.77084 us (at most 10) at ff_hot_lv | missed, exit 1, 70 s |
| ff_hot_lv | supply_current (stated at tt only) | missed on the schematic: 466.951 uA (at most 450) at ff_hot_lv | missed, exit 1, 70 s |
| ff_hot_lv | main_tt (stated at tt only) | met on the schematic: 3.9439 V/V (at least 3.9, at most 4.1) at ff_hot_lv | missed, exit 1, 70 s |
| ff_hot_lv | main | met on the schematic: 3.9439 V/V (at least 3.9, at most 4.1) at ff_hot_lv | missed, exit 1, 70 s |
| ff_hot_lv | bias_settle | met on the schematic: 0.00192612 % (at most 1) at ff_hot_lv | missed, exit 1, 70 s |
| ff_wcs | cal_time | met on the schematic: 3.77082 us (at most 10) at ff_wcs | met, exit 0, 73 s |
| ff_wcs | supply_current (stated at tt only) | met on the schematic: 444.532 uA (at most 450) at ff_wcs | met, exit 0, 73 s |
| ff_wcs | main_tt (stated at tt only) | met on the schematic: 3.97438 V/V (at least 3.9, at most 4.1) at ff_wcs | met, exit 0, 73 s |
| ff_wcs | main | met on the schematic: 3.97438 V/V (at least 3.9, at most 4.1) at ff_wcs | met, exit 0, 73 s |
| ff_wcs | bias_settle | met on the schematic: 0.00247046 % (at most 1) at ff_wcs | met, exit 0, 73 s |
| ss_bcs | cal_time | met on the schematic: 3.77085 us (at most 10) at ss_bcs | met, exit 0, 65 s |
| ss_bcs | supply_current (stated at tt only) | met on the schematic: 438.145 uA (at most 450) at ss_bcs | met, exit 0, 65 s |
| ss_bcs | main_tt (stated at tt only) | met on the schematic: 3.92574 V/V (at least 3.9, at most 4.1) at ss_bcs | met, exit 0, 65 s |
| ss_bcs | main | met on the schematic: 3.92574 V/V (at least 3.9, at most 4.1) at ss_bcs | met, exit 0, 65 s |
| ss_bcs | bias_settle | met on the schematic: 0.00536771 % (at most 1) at ss_bcs | met, exit 0, 65 s |
