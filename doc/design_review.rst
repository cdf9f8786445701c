misfold design review
=====================

Each finding of the design reviews is listed with the case that fails, its severity, the fix
or the reason for none, and the test or run that covers it. DR-1 to DR-12 come from the
review of the plan, DR-13 from a second review of the plan, DR-14 to DR-18 from the review of
the first landing, and DR-19 to DR-23 from the review of the plan's later changes. The
figures of every row named here are in the README's table of results, with the run that made
them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - The loop gain is capped by the network's loading: T = 67 at tt and about 39 at ff_hot
       with a 60 uA tail, a closed-loop gain below 3.96.
     - serious
     - Fixed. Tail 100 uA; the gain window 3.90 to 4.10 holds T of 40 or more.
     - rows main_tt and main (``main.gain``); ``dmloop`` prints ``loop_gain``
   * - DR-2
     - Split CMFB halves turn differential output into differential current, and the DC
       loop gain can change sign in mismatch.
     - serious
     - Fixed. The sense drains join at node S, and one common-gate pair splits the sum.
     - row offset_after_cal over the 30 mismatch samples (no latched sample); ``ol`` on the
       extracted core
   * - DR-3
     - Large matched halves load the outputs (UGB 28 MHz at ss_hot).
     - serious
     - Fixed. Small sense devices; the matched area is in the splitter.
     - row ugb (``ol.ugb_mhz``) at ss_hot, extracted core
   * - DR-4
     - The CM balance leaves out the trim DAC's current and the tails' Vds spread.
     - serious
     - Fixed. Every term is in the balance, held by replicas at matched Vds.
     - rows cm_settle (``cmstep``) and cm_static (``cmdc``), every corner and both Vref
   * - DR-5
     - The reference devices' drain node was undefined.
     - moderate
     - Fixed. Node R is held by a common-gate device matched to the splitter.
     - row cm_static (``cmdc``)
   * - DR-6
     - An absolute 1 mV CM band at rest cannot hold the network's share of the CM error.
     - moderate
     - Fixed. ``cmstep`` runs the OTA configuration; the network's share is judged by
       cm_static.
     - rows cm_settle (``cmstep``) and cm_static (``cmdc``)
   * - DR-7
     - The calibration loop's sign was defined nowhere; a wrong sign ends at code 63.
     - serious
     - Fixed. One sign table, in the README.
     - ``trim`` prints ``slope_sign`` (-1); ``main`` and ``mainos`` calibrate at every corner
       and sample
   * - DR-8
     - The comparator's clock phase contradicted the calibration timing.
     - serious
     - Fixed. The comparator evaluates while CLK is low and CMPEN is high; CMPEN changes on
       rising edges only and is low after DONE.
     - ``main`` prints ``cmp_last_ns`` and ``cmpen_after_v``; row supply_current (idle)
   * - DR-9
     - Weak-inversion DDA pairs lose CM control at full swing.
     - serious
     - Still open and listed. The CMFB redesign is planned after the specification stands.
     - ``cmdc.err_swing_mv``, the project's row cm_swing (pending)
   * - DR-10
     - A trim code set at one temperature drifts at another: the DAC unit is fixed by IREF
       while gm_in follows temperature.
     - moderate
     - No fix in the circuit (a unit that tracks gm_in is not built). The README tells you
       to calibrate again after a temperature change.
     - ``make drift``, recorded in the drift record in ``doc/``
   * - DR-11
     - The noise budget did not add up.
     - minor (stretch row)
     - Tail 100 uA and the common-gate split. The stretch row is still missed.
     - row noise (``noise.vn_nv``), stretch; listed as stretch-noise
   * - DR-12
     - 35 whole-IP transients fit a 30 minute CI only below 3 minutes each.
     - moderate
     - Fixed. ``main`` saves only the nodes it reads.
     - the CI log's times
   * - DR-13
     - The static CM error exceeds 3 mV once the outputs carry signal.
     - serious
     - Still open and listed, with three attempts in the design failures (item 14).
     - the project's row cm_swing (``cmdc.err_swing_mv``)
   * - DR-14
     - VBD starts 269 mV high and is still 48 mV high at the sign decision; the search
       over-trims to -3.5 mV.
     - serious
     - Fixed. The VBD leg is four times wider and the SAR waits 24 clocks.
     - the project's rows bias_settle (``main.bias_settle_pct``, every corner) and
       cal_source_offset (``mainos``, -10 to +10 mV at the source, tt and ss_cold)
   * - DR-15
     - ``main`` read offset, supply and gain before the biases settled.
     - serious
     - Fixed. The windows start 0.4 us after DONE; the step comes at 5.6 us.
     - ``main`` at every corner and over the 30 samples
   * - DR-16
     - ``cmloop`` measured the CM loop without the branch replica, 80 to 125 mV off Vref.
     - serious
     - Fixed. The branch replica is part of the CMFB block, so the loop is broken inside the
       complete core; the bench prints the loop's CM error at its operating point.
     - row cm_stability (``cmloop.pm_deg``, ``cmloop.cm_op_err_mv``)
   * - DR-17
     - At ss_cold the booster holds XP at 0.356 V; with 75 mV at the pins the low output's
       cascode has 10 mV of Vds and the incremental gain falls to 3.62.
     - serious
     - Fixed. A PMOS-input booster holds XP at VBX, which tracks the sinks' Vdsat (about 0.18 V at
       ss_cold in a scratch operating point), with a small pull-down device for fast CM recovery (design failures, item 26).
     - the project's row gain_swing (``cmdc.gain_swing``, every corner and both Vref)
   * - DR-18
     - Cf does not cancel the input pole; the DM loop crosses near 10 MHz and the step
       settles to 0.1 % in 178 ns.
     - moderate
     - Re-tuned by a sweep: 64 fF, which holds the DM margin at ff_hot with the new booster;
       a larger Cf raises the crossover but leaves a slow doublet (design failures, item 27).
     - ``dmloop`` prints ``ugf_mhz``; ``main`` prints ``settle_step_ns``
   * - DR-14 to DR-18, lesser
     - The VBS leg's PMOS is in triode at ss_cold (1.41 instead of 2 uA); the folding sinks
       sit 6 mV below Vdsat at ff_hot; the top sources have 35 mV above Vdsat at ss_cold; the
       DDA tails 32 mV at ss_cold, Vref 0.55, and 5 mV at the swing.
     - minor
     - Still open and listed. With the new booster the sinks sit 3 mV above Vdsat at
       ff_hot; the rows that these devices serve (cm_static, cm_settle, dc_gain) are met.
     - rows cm_static, cm_settle and dc_gain at ss_cold and ff_hot
   * - DR-19
     - Degeneration of the planned CMFB halves gm_cm at rest.
     - serious (planned change)
     - Not built yet: the planned CMFB is not built.
     - ``cmdc`` and ``cmstep`` once it is built
   * - DR-20
     - Current taken from the OTA tail for gm_cm breaks the trim step and the gain window.
     - serious (planned change)
     - Not built yet. The tail is not cut in this design.
     - ``trim``, ``dmloop`` and ``main`` at ff_hot
   * - DR-21
     - A network-current replica across XP does not track the network.
     - moderate (planned change)
     - Not built yet.
     - ``cmdc`` at every corner and both Vref once it is built
   * - DR-22
     - The model's UGB agreement is circular if fitted on ``ol``.
     - serious (model)
     - The model bench takes every parameter from block simulations of the OTA and CMFB
       schematics with the outputs held (transfer sweep, output and CM sweeps, output and
       input admittances, transconductance against frequency, two trim codes), none of them the
       open-loop curve, and compares the model's crossover with the extracted core's ``ol``
       run at the same corner: 0.76 to 2.99 %.
     - ``model.ugb_err_pct`` at every corner; the planted fault
       ``tests/faults/ota_cascode_width.patch`` (the schematic's cascodes a tenth as wide)
       must fail it
   * - DR-23
     - A one-pole table cannot catch a slip in the phase-margin extractor.
     - moderate (measurement)
     - The extractors' tests include a two-pole table with exactly 45 deg (second pole at the
       crossover, the crossover between grid points), held to 0.5 deg. Planted in a copy, a
       sign slip in the margin, a phase read at half the frequency and a nearest-grid-point
       crossover each failed three to five of the tests.
     - ``tests/run_tests.py`` (``make tests``)
