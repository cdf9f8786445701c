# Crossings

The CI corners hold each row at typical, at ss with 1.08 V and at ff with 1.32 V, each with its paired passives. The crossings below are the other corners that the specification's ranges allow. Each block's shortest bench runs once at each of them, outside CI, and is judged against the same locked rows. Note that `signoff sim --corner` judges every row of a bench at the corner given, also a row that the specification states at fewer corners; such a row is marked, and its verdict at a crossing is for reading only. You run the record with `python3 crossings/run.py` from the project's root, and one bench at one crossing with `signoff sim crossings/misfold_crossings.toml BENCH --corner C --samples 0 -j 1`.

| corner | MOS | VDD (V) | temperature (C) | rhigh and cap_cmim | reason |
|---|---|---|---|---|---|
| ff_hot_lv | ff | 1.08 | 85 | typ | fast and hot at the low supply, with typical passives |
| ff_wcs | ff | 1.32 | -40 | wcs | cold gives rhigh its highest value and the ff OTA its widest bandwidth, so the network's pole sits nearest the crossover |
| ss_bcs | ss | 1.08 | 85 | bcs | hot gives rhigh its lowest value, so the network loads the slow OTA hardest at its lowest supply and gm |
| ss_cold_lv | ss | 1.08 | -40 | typ | slow and cold at the low supply, with typical passives (the CI corner ss_cold takes wcs) |

## Run

Run on 2026-12-25 18:23 at commit 54f2681 (working tree with uncommitted changes), without mismatch. A run that crashed or printed no verdict counts as failed, never as met. The netlists, as signoff reported them: Schematic of misfold_bias, misfold_ota, misfold_cmfb, misfold_trimdac, misfold_cmp and 1 more; Schematic of misfold_bias, misfold_trimdac, misfold_cmp; Schematic of misfold_bias, misfold_trimdac, misfold_cmp, misfold_fbnet.

| runs | met | missed | failed |
|---|---|---|---|
| 28 | 22 | 6 | 0 |

## Rows not met

| bench | corner | row | verdict as printed |
|---|---|---|---|
| cmstep | ss_bcs | cm_settle | missed on the schematic: 104.006 ns (at most 100) at ss_bcs from_vdd=1 vref=0.6; 4 values from 63.879 to 104.01, 1 outside |
| cmdc | ss_cold_lv | cm_swing | missed on the schematic: 44.2003 mV (at most 3) at ss_cold_lv vref=0.55; 2 values from 43.032 to 44.2, 2 outside |
| cmdc | ff_hot_lv | cm_swing | missed on the schematic: 15.7003 mV (at most 3) at ff_hot_lv vref=0.55; 2 values from 9.2846 to 15.7, 2 outside |
| cmdc | ff_wcs | cm_swing | missed on the schematic: 39.1682 mV (at most 3) at ff_wcs vref=0.55; 2 values from 37.885 to 39.168, 2 outside |
| cmdc | ss_bcs | cm_swing | missed on the schematic: 18.8299 mV (at most 3) at ss_bcs vref=0.55; 2 values from 18.462 to 18.83, 2 outside |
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
| ff_wcs | dc_gain | met on the schematic: 70.38698 dB (at least 60) at ff_wcs vref=0.6; 4 values from 70.387 to 70.732 | met, exit 0, 12 s |
| ff_wcs | ugb | met on the schematic: 92.2882 MHz (at least 40) at ff_wcs vref=0.6; 2 values from 92.288 to 92.519 | met, exit 0, 12 s |
| ss_bcs | dc_gain | met on the schematic: 61.70736 dB (at least 60) at ss_bcs vref=0.6; 3 values from 61.707 to 63.177 | met, exit 0, 11 s |
| ss_bcs | ugb | met on the schematic: 84.8331 MHz (at least 40) at ss_bcs vref=0.6; 2 values from 84.833 to 85.048 | met, exit 0, 11 s |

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
| ff_wcs | from_vdd=0 vref=0.55 | cm_err_start_mv=550, cm_err_end_mv=0.193733, t_last=6.712165e-08, settle_ns=67.1217 |
| ff_wcs | from_vdd=0 vref=0.6 | cm_err_start_mv=600, cm_err_end_mv=0.210267, t_last=6.653956e-08, settle_ns=66.5396 |
| ff_wcs | from_vdd=1 vref=0.55 | cm_err_start_mv=770, cm_err_end_mv=0.19347, t_last=6.699918e-08, settle_ns=66.9992 |
| ff_wcs | from_vdd=1 vref=0.6 | cm_err_start_mv=720, cm_err_end_mv=0.210115, t_last=6.722778e-08, settle_ns=67.2278 |
| ss_bcs | from_vdd=0 vref=0.55 | cm_err_start_mv=550, cm_err_end_mv=0.353056, t_last=6.472619e-08, settle_ns=64.7262 |
| ss_bcs | from_vdd=0 vref=0.6 | cm_err_start_mv=600, cm_err_end_mv=0.398614, t_last=6.387932e-08, settle_ns=63.8793 |
| ss_bcs | from_vdd=1 vref=0.55 | cm_err_start_mv=530, cm_err_end_mv=0.352615, t_last=9.822025e-08, settle_ns=98.2202 |
| ss_bcs | from_vdd=1 vref=0.6 | cm_err_start_mv=480, cm_err_end_mv=0.398432, t_last=1.040063e-07, settle_ns=104.006 |

| corner | row | verdict as printed | run |
|---|---|---|---|
| ss_cold_lv | cm_settle | met on the schematic: 93.2087 ns (at most 100) at ss_cold_lv from_vdd=0 vref=0.55; 4 values from 69.562 to 93.209 | met, exit 0, 202 s |
| ff_hot_lv | cm_settle | met on the schematic: 91.0224 ns (at most 100) at ff_hot_lv from_vdd=1 vref=0.6; 4 values from 66.258 to 91.022 | met, exit 0, 213 s |
| ff_wcs | cm_settle | met on the schematic: 67.2278 ns (at most 100) at ff_wcs from_vdd=1 vref=0.6; 4 values from 66.54 to 67.228 | met, exit 0, 215 s |
| ss_bcs | cm_settle | missed on the schematic: 104.006 ns (at most 100) at ss_bcs from_vdd=1 vref=0.6; 4 values from 63.879 to 104.01, 1 outside | missed, exit 1, 203 s |

### cmdc

| corner | point | figures printed by the bench |
|---|---|---|
| ss_cold_lv | vref=0.55 | cm_signed_mv=-1.08466, dout_neg_mv=-295.571, dout_0_mv=2.04195E-06, dout_pos_mv=295.571, err_swing_neg_mv=44.2003, err_swing_pos_mv=44.2003, err_mv=1.08466, err_swing_mv=44.2003, gain_swing_neg=3.96556, gain_swing_pos=3.96556, gain_swing=3.96556 |
| ss_cold_lv | vref=0.6 | cm_signed_mv=-1.22753, dout_neg_mv=-295.479, dout_0_mv=2.45675E-06, dout_pos_mv=295.479, err_swing_neg_mv=43.0318, err_swing_pos_mv=43.0318, err_mv=1.22753, err_swing_mv=43.0318, gain_swing_neg=3.9651, gain_swing_pos=3.9651, gain_swing=3.9651 |
| ff_hot_lv | vref=0.55 | cm_signed_mv=-2.68928, dout_neg_mv=-293.518, dout_0_mv=-1.34606E-06, dout_pos_mv=293.518, err_swing_neg_mv=15.7003, err_swing_pos_mv=15.7003, err_mv=2.68928, err_swing_mv=15.7003, gain_swing_neg=3.93956, gain_swing_pos=3.93956, gain_swing=3.93956 |
| ff_hot_lv | vref=0.6 | cm_signed_mv=-2.96476, dout_neg_mv=-292.851, dout_0_mv=1.60389E-07, dout_pos_mv=292.851, err_swing_neg_mv=9.28458, err_swing_pos_mv=9.28458, err_mv=2.96476, err_swing_mv=9.28458, gain_swing_neg=3.90915, gain_swing_pos=3.90915, gain_swing=3.90915 |
| ff_wcs | vref=0.55 | cm_signed_mv=-0.842412, dout_neg_mv=-296.729, dout_0_mv=2.27776E-06, dout_pos_mv=296.729, err_swing_neg_mv=39.1682, err_swing_pos_mv=39.1682, err_mv=0.842412, err_swing_mv=39.1682, gain_swing_neg=3.97494, gain_swing_pos=3.97494, gain_swing=3.97494 |
| ff_wcs | vref=0.6 | cm_signed_mv=-0.944806, dout_neg_mv=-296.714, dout_0_mv=-7.18205E-07, dout_pos_mv=296.714, err_swing_neg_mv=37.8848, err_swing_pos_mv=37.8848, err_mv=0.944806, err_swing_mv=37.8848, gain_swing_neg=3.97487, gain_swing_pos=3.97488, gain_swing=3.97487 |
| ss_bcs | vref=0.55 | cm_signed_mv=-2.47729, dout_neg_mv=-291.456, dout_0_mv=3.70597E-07, dout_pos_mv=291.456, err_swing_neg_mv=18.8299, err_swing_pos_mv=18.8299, err_mv=2.47729, err_swing_mv=18.8299, gain_swing_neg=3.92122, gain_swing_pos=3.92122, gain_swing=3.92122 |
| ss_bcs | vref=0.6 | cm_signed_mv=-2.81482, dout_neg_mv=-290.995, dout_0_mv=-2.92819E-07, dout_pos_mv=290.995, err_swing_neg_mv=18.4617, err_swing_pos_mv=18.4617, err_mv=2.81482, err_swing_mv=18.4617, gain_swing_neg=3.90775, gain_swing_pos=3.90775, gain_swing=3.90775 |

| corner | row | verdict as printed | run |
|---|---|---|---|
| ss_cold_lv | cm_static | met on the schematic: 1.22753 mV (at most 3) at ss_cold_lv vref=0.6; 2 values from 1.0847 to 1.2275 | missed, exit 1, 16 s |
| ss_cold_lv | cm_swing | missed on the schematic: 44.2003 mV (at most 3) at ss_cold_lv vref=0.55; 2 values from 43.032 to 44.2, 2 outside | missed, exit 1, 16 s |
| ss_cold_lv | gain_swing | met on the schematic: 3.9651 V/V (at least 3.9, at most 4.1) at ss_cold_lv vref=0.6; 2 values from 3.9651 to 3.9656 | missed, exit 1, 16 s |
| ff_hot_lv | cm_static | met on the schematic: 2.96476 mV (at most 3) at ff_hot_lv vref=0.6; 2 values from 2.6893 to 2.9648 | missed, exit 1, 13 s |
| ff_hot_lv | cm_swing | missed on the schematic: 15.7003 mV (at most 3) at ff_hot_lv vref=0.55; 2 values from 9.2846 to 15.7, 2 outside | missed, exit 1, 13 s |
| ff_hot_lv | gain_swing | met on the schematic: 3.90915 V/V (at least 3.9, at most 4.1) at ff_hot_lv vref=0.6; 2 values from 3.9091 to 3.9396 | missed, exit 1, 13 s |
| ff_wcs | cm_static | met on the schematic: 0.944806 mV (at most 3) at ff_wcs vref=0.6; 2 values from 0.84241 to 0.94481 | missed, exit 1, 14 s |
| ff_wcs | cm_swing | missed on the schematic: 39.1682 mV (at most 3) at ff_wcs vref=0.55; 2 values from 37.885 to 39.168, 2 outside | missed, exit 1, 14 s |
| ff_wcs | gain_swing | met on the schematic: 3.97487 V/V (at least 3.9, at most 4.1) at ff_wcs vref=0.6; 2 values from 3.9749 to 3.9749 | missed, exit 1, 14 s |
| ss_bcs | cm_static | met on the schematic: 2.81482 mV (at most 3) at ss_bcs vref=0.6; 2 values from 2.4773 to 2.8148 | missed, exit 1, 15 s |
| ss_bcs | cm_swing | missed on the schematic: 18.8299 mV (at most 3) at ss_bcs vref=0.55; 2 values from 18.462 to 18.83, 2 outside | missed, exit 1, 15 s |
| ss_bcs | gain_swing | met on the schematic: 3.90775 V/V (at least 3.9, at most 4.1) at ss_bcs vref=0.6; 2 values from 3.9078 to 3.9212 | missed, exit 1, 15 s |

### trim

| corner | point | figures printed by the bench |
|---|---|---|
| ss_cold_lv |  | trip_frac=4.924171e-01, trip_v=0.53181, trim_codes=127, off_code0_mv=1.12851E-06, range_pos_mv=12.7717, range_neg_mv=12.7717, step_min_mv=0.196805, slope_sign=-1, step_max_mv=0.204014, range_mv=12.7717 |
| ff_hot_lv |  | trip_frac=4.954526e-01, trip_v=0.535089, trim_codes=127, off_code0_mv=4.16554E-08, range_pos_mv=18.9298, range_neg_mv=18.9298, step_min_mv=0.293514, slope_sign=-1, step_max_mv=0.302605, range_mv=18.9298 |
| ff_wcs |  | trip_frac=4.932147e-01, trip_v=0.651043, trim_codes=127, off_code0_mv=-2.26191E-09, range_pos_mv=15.5683, range_neg_mv=15.5683, step_min_mv=0.24249, slope_sign=-1, step_max_mv=0.24892, range_mv=15.5683 |
| ss_bcs |  | trip_frac=4.906402e-01, trip_v=0.529891, trim_codes=127, off_code0_mv=4.10282E-07, range_pos_mv=17.3857, range_neg_mv=17.3857, step_min_mv=0.268623, slope_sign=-1, step_max_mv=0.277745, range_mv=17.3857 |

| corner | row | verdict as printed | run |
|---|---|---|---|
| ss_cold_lv | trim_step | met on the schematic: 0.204014 mV (at most 0.4) at ss_cold_lv | met, exit 0, 62 s |
| ss_cold_lv | trim_range | met on the schematic: 12.7717 mV (at least 12) at ss_cold_lv | met, exit 0, 62 s |
| ff_hot_lv | trim_step | met on the schematic: 0.302605 mV (at most 0.4) at ff_hot_lv | met, exit 0, 53 s |
| ff_hot_lv | trim_range | met on the schematic: 18.9298 mV (at least 12) at ff_hot_lv | met, exit 0, 53 s |
| ff_wcs | trim_step | met on the schematic: 0.24892 mV (at most 0.4) at ff_wcs | met, exit 0, 58 s |
| ff_wcs | trim_range | met on the schematic: 15.5683 mV (at least 12) at ff_wcs | met, exit 0, 58 s |
| ss_bcs | trim_step | met on the schematic: 0.277745 mV (at most 0.4) at ss_bcs | met, exit 0, 58 s |
| ss_bcs | trim_range | met on the schematic: 17.3857 mV (at least 12) at ss_bcs | met, exit 0, 58 s |

### dmloop

| corner | point | figures printed by the bench |
|---|---|---|
| ss_cold_lv |  | loop_gain=125.239, ugf_hz=1.206340e+07, ph_ugf=-1.013767e+02, ugf_mhz=12.0634, pm_deg=78.6233 |
| ff_hot_lv |  | loop_gain=85.1264, ugf_hz=1.038219e+07, ph_ugf=-1.067183e+02, ugf_mhz=10.3822, pm_deg=73.2817 |
| ff_wcs |  | loop_gain=184.041, ugf_hz=1.245003e+07, ph_ugf=-9.791665e+01, ugf_mhz=12.45, pm_deg=82.0833 |
| ss_bcs |  | loop_gain=64.6548, ugf_hz=1.080172e+07, ph_ugf=-1.130383e+02, ugf_mhz=10.8017, pm_deg=66.9617 |

| corner | row | verdict as printed | run |
|---|---|---|---|
| ss_cold_lv | dm_stability | met on the schematic: 78.6233 deg (at least 60) at ss_cold_lv | met, exit 0, 8 s |
| ff_hot_lv | dm_stability | met on the schematic: 73.2817 deg (at least 60) at ff_hot_lv | met, exit 0, 6 s |
| ff_wcs | dm_stability | met on the schematic: 82.0833 deg (at least 60) at ff_wcs | met, exit 0, 7 s |
| ss_bcs | dm_stability | met on the schematic: 66.9617 deg (at least 60) at ss_bcs | met, exit 0, 6 s |

### cmloop

| corner | point | figures printed by the bench |
|---|---|---|
| ss_cold_lv |  | cm_op_err_mv=-1.08568, loop_gain=287.244, ugf_hz=4.751691e+07, ph_ugf=-1.022382e+02, ugf_mhz=47.5169, pm_deg=77.7618 |
| ff_hot_lv |  | cm_op_err_mv=-2.69026, loop_gain=180.531, ugf_hz=3.784289e+07, ph_ugf=-1.051662e+02, ugf_mhz=37.8429, pm_deg=74.8338 |
| ff_wcs |  | cm_op_err_mv=-0.843356, loop_gain=416.779, ugf_hz=4.840672e+07, ph_ugf=-1.027731e+02, ugf_mhz=48.4067, pm_deg=77.2269 |
| ss_bcs |  | cm_op_err_mv=-2.48049, loop_gain=135.077, ugf_hz=3.829502e+07, ph_ugf=-1.044702e+02, ugf_mhz=38.295, pm_deg=75.5298 |

| corner | row | verdict as printed | run |
|---|---|---|---|
| ss_cold_lv | cm_stability | met on the schematic: 77.7618 deg (at least 45) at ss_cold_lv | met, exit 0, 4 s |
| ff_hot_lv | cm_stability | met on the schematic: 74.8338 deg (at least 45) at ff_hot_lv | met, exit 0, 4 s |
| ff_wcs | cm_stability | met on the schematic: 77.2269 deg (at least 45) at ff_wcs | met, exit 0, 5 s |
| ss_bcs | cm_stability | met on the schematic: 75.5298 deg (at least 45) at ss_bcs | met, exit 0, 4 s |

### main

| corner | point | figures printed by the bench |
|---|---|---|
| ss_cold_lv |  | t_en=1.230500e-06, t_done=5.001345e-06, vo_before=3.940522e-05, vo_after=3.940450e-05, vo_step=1.970622e-01, vi_after=9.943448e-06, vi_step=4.972719e-02, isup=-4.027105e-04, cmpen_after=1.901355e-05, t_out=5.764560e-06, s_f=1.080000e+00, m0_f=2.603584e-09, m1_f=2.603570e-09, m2_f=2.603564e-09, m3_f=2.603544e-09, m4_f=2.603540e-09, m5_f=2.603524e-09, code_sgn=1, code_mag=0, cmpen_after_v=1.90136E-05, offset_before_signed_mv=0.00985131, offset_after_signed_mv=0.00985113, gain=3.96287, offset_before_mv=0.00985131, offset_after_mv=0.00985113, idd_ua=402.71, settle_step_ns=164.56, done_us=3.77084, t_ev=4.950500e-06, t_dec=4.952659e-06, cmp_last_ns=2.159, vb_sign=5.143413e-01, bias_vbp_pct=0.000228235, vb_sign=3.841330e-01, bias_vbpc_pct=0.000240124, vb_sign=6.109126e-01, bias_vbnc_pct=8.58598E-06, vb_sign=4.875635e-01, bias_vbn_pct=0.00320985, vb_sign=3.859727e-01, bias_vbt_pct=5.25379E-06, vb_sign=1.012890e+00, bias_vbs_pct=9.97966E-05, vb_sign=5.466180e-01, bias_vbd_pct=0.00119519, bias_settle_pct=0.00320985 |
| ff_hot_lv |  | t_en=1.230500e-06, t_done=5.001340e-06, vo_before=3.915087e-05, vo_after=3.914991e-05, vo_step=1.957576e-01, vi_after=9.925102e-06, vi_step=4.963549e-02, isup=-4.669515e-04, cmpen_after=1.944921e-05, t_out=5.785713e-06, s_f=1.080000e+00, m0_f=-8.672120e-08, m1_f=-6.391761e-08, m2_f=-3.196602e-08, m3_f=1.461214e-08, m4_f=4.625704e-08, m5_f=5.611107e-08, code_sgn=1, code_mag=0, cmpen_after_v=1.94492E-05, offset_before_signed_mv=0.00978772, offset_after_signed_mv=0.00978748, gain=3.9439, offset_before_mv=0.00978772, offset_after_mv=0.00978748, idd_ua=466.951, settle_step_ns=185.713, done_us=3.77084, t_ev=4.950500e-06, t_dec=4.952244e-06, cmp_last_ns=1.744, vb_sign=6.408401e-01, bias_vbp_pct=0.00192612, vb_sign=4.686988e-01, bias_vbpc_pct=0.00165206, vb_sign=6.133336e-01, bias_vbnc_pct=1.11359E-05, vb_sign=3.616294e-01, bias_vbn_pct=0.00165147, vb_sign=2.498072e-01, bias_vbt_pct=0.000155096, vb_sign=9.195365e-01, bias_vbs_pct=3.8163E-05, vb_sign=6.764111e-01, bias_vbd_pct=0.000244969, bias_settle_pct=0.00192612 |
| ff_wcs |  | t_en=1.230500e-06, t_done=5.001325e-06, vo_before=3.956021e-05, vo_after=3.963720e-05, vo_step=1.978561e-01, vi_after=9.954584e-06, vi_step=4.978292e-02, isup=-4.445323e-04, cmpen_after=2.216769e-05, t_out=5.902315e-06, s_f=1.320000e+00, m0_f=5.321307e-08, m1_f=5.321330e-08, m2_f=5.321352e-08, m3_f=5.321375e-08, m4_f=5.321397e-08, m5_f=5.321419e-08, code_sgn=1, code_mag=0, cmpen_after_v=2.21677E-05, offset_before_signed_mv=0.00989005, offset_after_signed_mv=0.0099093, gain=3.97438, offset_before_mv=0.00989005, offset_after_mv=0.0099093, idd_ua=444.532, settle_step_ns=302.315, done_us=3.77082, t_ev=4.950501e-06, t_dec=4.951616e-06, cmp_last_ns=1.115, vb_sign=8.460683e-01, bias_vbp_pct=0.00247046, vb_sign=6.969652e-01, bias_vbpc_pct=0.0020598, vb_sign=5.599873e-01, bias_vbnc_pct=1.12165E-05, vb_sign=3.916779e-01, bias_vbn_pct=0.00191323, vb_sign=3.047580e-01, bias_vbt_pct=0.000174275, vb_sign=9.147462e-01, bias_vbs_pct=9.34223E-05, vb_sign=8.706270e-01, bias_vbd_pct=0.00220071, bias_settle_pct=0.00247046 |
| ss_bcs |  | t_en=1.230500e-06, t_done=5.001351e-06, vo_before=3.887275e-05, vo_after=3.887302e-05, vo_step=1.943786e-01, vi_after=9.900783e-06, vi_step=4.951388e-02, isup=-4.381453e-04, cmpen_after=1.841270e-05, t_out=5.784880e-06, s_f=1.080000e+00, m0_f=2.348552e-09, m1_f=2.354989e-09, m2_f=2.361397e-09, m3_f=2.367790e-09, m4_f=2.374199e-09, m5_f=2.380663e-09, code_sgn=1, code_mag=0, cmpen_after_v=1.84127E-05, offset_before_signed_mv=0.00971819, offset_after_signed_mv=0.00971826, gain=3.92574, offset_before_mv=0.00971819, offset_after_mv=0.00971826, idd_ua=438.145, settle_step_ns=184.88, done_us=3.77085, t_ev=4.950500e-06, t_dec=4.952958e-06, cmp_last_ns=2.458, vb_sign=5.439624e-01, bias_vbp_pct=0.000670901, vb_sign=3.756408e-01, bias_vbpc_pct=0.000676695, vb_sign=6.790595e-01, bias_vbnc_pct=9.22737E-06, vb_sign=4.594426e-01, bias_vbn_pct=0.0022322, vb_sign=3.315000e-01, bias_vbt_pct=1.27132E-05, vb_sign=9.995820e-01, bias_vbs_pct=3.25971E-05, vb_sign=5.827606e-01, bias_vbd_pct=0.00536771, bias_settle_pct=0.00536771 |

| corner | row | verdict as printed | run |
|---|---|---|---|
| ss_cold_lv | cal_time | met on the schematic: 3.77084 us (at most 10) at ss_cold_lv | met, exit 0, 73 s |
| ss_cold_lv | supply_current (stated at tt only) | met on the schematic: 402.71 uA (at most 450) at ss_cold_lv | met, exit 0, 73 s |
| ss_cold_lv | main_tt (stated at tt only) | met on the schematic: 3.96287 V/V (at least 3.9, at most 4.1) at ss_cold_lv | met, exit 0, 73 s |
| ss_cold_lv | main | met on the schematic: 3.96287 V/V (at least 3.9, at most 4.1) at ss_cold_lv | met, exit 0, 73 s |
| ss_cold_lv | bias_settle | met on the schematic: 0.00320985 % (at most 1) at ss_cold_lv | met, exit 0, 73 s |
| ff_hot_lv | cal_time | met on the schematic: 3.77084 us (at most 10) at ff_hot_lv | missed, exit 1, 74 s |
| ff_hot_lv | supply_current (stated at tt only) | missed on the schematic: 466.951 uA (at most 450) at ff_hot_lv | missed, exit 1, 74 s |
| ff_hot_lv | main_tt (stated at tt only) | met on the schematic: 3.9439 V/V (at least 3.9, at most 4.1) at ff_hot_lv | missed, exit 1, 74 s |
| ff_hot_lv | main | met on the schematic: 3.9439 V/V (at least 3.9, at most 4.1) at ff_hot_lv | missed, exit 1, 74 s |
| ff_hot_lv | bias_settle | met on the schematic: 0.00192612 % (at most 1) at ff_hot_lv | missed, exit 1, 74 s |
| ff_wcs | cal_time | met on the schematic: 3.77082 us (at most 10) at ff_wcs | met, exit 0, 74 s |
| ff_wcs | supply_current (stated at tt only) | met on the schematic: 444.532 uA (at most 450) at ff_wcs | met, exit 0, 74 s |
| ff_wcs | main_tt (stated at tt only) | met on the schematic: 3.97438 V/V (at least 3.9, at most 4.1) at ff_wcs | met, exit 0, 74 s |
| ff_wcs | main | met on the schematic: 3.97438 V/V (at least 3.9, at most 4.1) at ff_wcs | met, exit 0, 74 s |
| ff_wcs | bias_settle | met on the schematic: 0.00247046 % (at most 1) at ff_wcs | met, exit 0, 74 s |
| ss_bcs | cal_time | met on the schematic: 3.77085 us (at most 10) at ss_bcs | met, exit 0, 73 s |
| ss_bcs | supply_current (stated at tt only) | met on the schematic: 438.145 uA (at most 450) at ss_bcs | met, exit 0, 73 s |
| ss_bcs | main_tt (stated at tt only) | met on the schematic: 3.92574 V/V (at least 3.9, at most 4.1) at ss_bcs | met, exit 0, 73 s |
| ss_bcs | main | met on the schematic: 3.92574 V/V (at least 3.9, at most 4.1) at ss_bcs | met, exit 0, 73 s |
| ss_bcs | bias_settle | met on the schematic: 0.00536771 % (at most 1) at ss_bcs | met, exit 0, 73 s |
