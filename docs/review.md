# misfold: review table

Each finding of the design review of the plan (DR-1 to DR-12), and the case of the second
review of the plan that held (DR-13), with the run or test that shows it in this design and
its result now. Every figure is on the schematic (the core is not drawn yet) and comes from
`signoff run signoff/misfold.toml` inside `.ci/run` on a clean clone of commit 44170c1
(2026-12-25), unless the row names another run; a finding whose run belongs to a part not
built yet says so and stays on the pending list.

| id | finding | run or test | result now |
|---|---|---|---|
| DR-1 | The closed-loop gain is capped by the network's loading, not by the open-loop gain | `main` at every corner prints the gain at the pins; `dmloop` prints the loop gain T at 10 Hz beside the phase margin | gain at the pins 3.936 to 3.968 over the five corners (3.936 at ff_hot, least), 3.922 to 4.002 over the 30 samples; loop gain T at 10 Hz 75.8 to 144 (least 75.82 at ff_hot) |
| DR-2 | Split CMFB halves turn differential output into differential current; the DC loop gain can change sign in mismatch | `main` over the 30 fixed-seed mismatch samples at tt (row offset_after_cal runs them): no latched sample; `ol` on the extracted core waits for the layout (pending: layout-core) | all 30 samples calibrated (DONE 2.97 us after EN in each) and passed the step with gain 3.922 to 4.002: no latched sample (schematic); on the extracted core: pending (layout-core) |
| DR-3 | Large matched halves load the outputs | `ol.ugb_mhz` at ss_hot; on the extracted core once drawn (pending: layout-core) | ugb 104.8 / 105.2 MHz at ss_hot (Vref 0.55 / 0.60), 104.8 to 158.3 MHz over the corners (schematic); extracted: pending (layout-core) |
| DR-4 | The CM balance left out currents that the corners move | `cmstep` and `cmdc` at every corner and both Vref, the core's benches carrying the trim DAC (ota_config.inc, ip_as_used.inc) | met at every corner and both Vref: cm_settle 32.2 to 88.8 ns (worst 88.78 at ff_hot from_vdd 1 Vref 0.6), cm_static 0.865 to 2.02 mV (worst 2.025 at ff_hot Vref 0.6) |
| DR-5 | The reference devices' drain node was undefined | `cmdc` at every corner and both Vref; node R in misfold_cmfb is held by XMRC, a common-gate device matched to the splitter | cmdc err_mv 0.865 to 2.02 mV at every corner and both Vref (limit 3): met, with node R held by XMRC |
| DR-6 | The CM settling row needs an absolute 1 mV at rest; the network's share belongs to cm_static | `cmstep` runs the OTA configuration (no network; ota_config.inc); `cmdc` runs the IP as used | cmstep (OTA configuration, no network) settles in 32.2 to 88.8 ns; the network's share shows in cmdc, 0.865 to 2.02 mV |
| DR-7 | The calibration loop's sign was defined nowhere | `trim` prints slope_sign at every corner; `main` calibrates every corner and mismatch sample; the logic bench's check of the code against the model waits for the logic bench (pending: logic-bench) | slope_sign -1 at all five corners (the sign table's -1); main calibrated at every corner and in all 30 samples: offset after 0.0463 to 1.8 mV from 0.17 to 3.73 mV before |
| DR-8 | The comparator's clock phase contradicted the calibration timing | `main` at ss_cold: the calibration completes and `cmp_last_ns` prints the last (smallest-residual) decision time; `cmpen_after_v` and `idd_ua` show the comparator idle after DONE | calibration completes at every corner (DONE 2.97 us after EN) and in every sample; last decision 2.224 ns after CLK falls at ss_cold (1.12 to 2.53 ns over the corners and samples); CMPEN after DONE 1.4e-05 to 2.3e-05 V; idle supply 441.4 uA at tt |
| DR-9 | Weak-inversion DDA pairs lose CM control at full swing | `cmdc` prints `err_swing_mv` at every corner and both Vref; held to 3 mV by the project's row cm_swing (DR-13) | err_swing_mv 11.5 to 42.3 mV over the corners and both Vref (worst 42.25 at ss_cold Vref 0.6): not met; row cm_swing on the pending list |
| DR-10 | A code set at one temperature drifts at another | `make drift` (calibrate at 27 C, hold the code, read the offset at -40 and 85 C) is not written yet (pending: drift); the README tells the user to re-calibrate after a temperature change | not shown yet |
| DR-11 | The noise budget did not add up | `noise` at every corner (stretch row) | vn 22.1 to 30.3 nV/rtHz over the corners (worst 30.31 at ss_hot): the stretch row is missed (pending: stretch-noise) |
| DR-12 | CI time | the CI log's times (`.ci/run` from a clean clone) | met: `.ci/run` on a clean clone (commit 44170c1) took 16 min 52 s in all, the signoff run 1003 s of it; each of the 35 `main` runs (5 corners + 30 samples) took 25 to 33 s at one thread (the run folders' file times), inside the 3-minute budget; the longest single run is `trim` at ff_hot, about 13.5 min (127 DC points, each with gmin stepping: the design failures, item 20) |
| DR-13 | (second review, case 1) The static CM error exceeds 3 mV once the outputs carry signal, while the row is judged only at zero differential output | the project's row cm_swing: `cmdc.err_swing_mv` at most 3 mV at every corner and both Vref, outputs at Vref +-150 mV each | not met: 11.5 to 42.3 mV (worst 42.25 at ss_cold Vref 0.6) against 3 mV; on the pending list with three attempts (design failures, item 14) |

The second review's case held for the plan: its arithmetic (DDA pairs nearly switched at
+-150 mV, gm_cm a small fraction of its rest value, the network's CM current and the
permitted imbalance then moving the CM by several mV) is what the run shows. The run also
found a term the case did not name, the steered pair's tail current rising with its source
node (the design failures, item 14).
