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
     - Re-tuned by a sweep to 64 fF at first (design failures, item 27), and since replaced by
       the compensated network of DR-24, whose feedback factor is flat: the DM loop crosses at
       10.8 to 17.9 MHz with 100 deg or more.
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
       run at the same corner: 0.03 to 1.88 % on the core as drawn now.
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
   * - DR-24
     - Output noise of the IP as used, 1.006 mV rms differential at tt (about 7.4 effective
       bits), set by Cf = 64 fF: each side's resistors give (G + 1) kT/Cf and the OTA's noise
       fills the same band at a noise gain of about 9.
     - serious
     - Fixed. The network is a compensated divider: a cap_cmim across every Rf segment (1.5 pF
       at gain 4) and Cr = 5.15 pF across Rin, balanced with the OTA's input capacitance and
       the network's own parasitics on VN. The resistors' share is about 10 kT/Cf.
     - the project's row noise_out (``noiseout.noise_out_uv``, at most 400 uV rms, every
       corner and both Vref); the bench prints the rhigh units' own share beside it
   * - DR-25
     - Recovery from a full-scale SAR kick to 0.3 mV in 275 to 331 ns at ss_cold, set by
       Rf Cf = 38 ns.
     - serious
     - Fixed with DR-24: the feedback factor is flat, so the kick decays with the loop. The
       divider is balanced at tt by the output's creep after a trim step; cap_cmim's corners
       leave about 1 % either way (design failures, item 35).
     - the project's row kick_settle (``kick.kick_ns``, at most 250 ns, every corner and both
       Vref, both signs)
   * - DR-26
     - The static CM level is set open loop by small replicas: -18.7 to +20.1 mV over 30
       samples at tt; gain_swing below 3.90 in 6 of 30 samples at ss_hot, Vref 0.60.
     - serious
     - Still open. It belongs to the CMFB change, which is not built yet.
     - the project's rows cm_static_mm and gain_swing_mm, once that change is built
   * - DR-27
     - No headroom at the top of the swing: the high output's PMOS cascode 38 mV into triode at
       ss_hot, Vref 0.60; the DDA devices in triode at ff, 1.08 V, 85 C.
     - serious
     - Still open. It belongs to the CMFB change, which is not built yet.
     - the project's row sat_margin, once that change is built
   * - DR-28
     - Each tie bar of the drawn core reached its trunk through one Via1 and one Via2, 6 to
       11 Ohm, which moved the CM by 4.9 mV at tt where capacitance-only extraction cannot see
       it.
     - serious
     - Fixed. Full-length Metal2 straps with Via1 rows, Metal3 plates, Metal4 stripes and via
       arrays bring every bar that carries current within 0.187 Ohm of its pin at the kit's
       maximum via resistance (design failures, item 40).
     - the rule script (``make rules``, run by CI) holds the largest resistance from a bar to
       its pin to 0.2 Ohm; ``tests/test_rules.py`` draws a bar on one Via1 and one Via2, which
       must fail, and a Metal2 strip whose resistance is computed by hand
   * - DR-29
     - The boosters' local loops had 44.4 deg at ss_cold, crossing at 27 to 34 MHz.
     - serious
     - Fixed. The mirror pole moved from 35 to about 120 MHz (1u/2u), the inputs kept their W/L
       at a quarter of the gate area, and a 2u/2u gate capacitor on GP and GN brings the
       crossover to 24 to 38 MHz. The bench breaks each side alone and both sides together,
       in phase and in antiphase, because one side broken with the other closed read 10 deg
       high (design failures, item 38).
     - the project's row booster_stability (``booster.pm_deg``, the least of the four breaks,
       at least 45 deg, every corner)
   * - DR-24 to DR-29, lesser
     - XMBAP takes over the booster at ff_hot; XMRCN 18 mV into triode at ff_hot; XMP4 in
       triode at every corner; each comparator decision kicks the outputs by 2.4 to 3.5 mV
       differential and 10 to 15 mV CM; the trim range at ss_cold spreads 12.19 to 13.86 mV
       over 30 samples; in the drawn core OP and ON couple unequally to VDD and XP and XN to
       VBN, Metal3 trunks cross one device of a matched pair, the splitter sits off the cell's
       axis without dummies, the pins have no pin shapes and the cell no boundary.
     - minor
     - Still open; the bias and layout items belong to the CMFB change, which redraws the core.
       The comparator's kick now lands on the network's 1.5 pF as well as the load and decays
       with the loop. The rows that these serve are met.
     - rows cm_static, cm_settle, trim_range and offset_after_cal
   * - DR-24 to DR-29, lesser (bench)
     - ``cmloop`` omitted about 0.5 pF of the extracted core's internal capacitance.
     - minor
     - Fixed. ``cmloop`` breaks the CM loop inside a copy of the extracted core, moving only the
       sense devices' gates to the break, so every extracted capacitor stays.
     - row cm_stability (``cmloop.pm_deg``); ``tests/test_loopbreak.py``
   * - DR-24 to DR-29, lesser (CI)
     - On a fresh machine ``.ci/run``'s ``pip install`` is refused by a system Python that allows
       installs only in a virtual environment, and ``make main`` needs scipy first.
     - moderate
     - Fixed. The Makefile makes ``build/venv`` with numpy and scipy, and every post script,
       command bench and test runs in it; ``make main`` and ``.ci/run`` each work as the first
       command in a clean clone.
     - ``.ci/run`` on a clean clone with an empty HOME
   * - DR-30
     - A low-resistance network leaves the single-stage OTA a loop gain of about 9.5.
     - serious (plan)
     - Not built that way: Rin stays 150 kOhm and Rf 600 kOhm at gain 4, and the gain steps
       lengthen Rf at a fixed Rin, so the loop gain falls only at the higher gains.
     - rows main_tt, main, gain_swing and the project's gain_steps (every step, every corner)
   * - DR-31
     - A degenerated DDA large enough for cm_swing misses cm_settle.
     - serious (plan)
     - Still open. It belongs to the CMFB change, which is not built yet.
     - rows cm_settle, cm_stability and cm_swing once it is built
   * - DR-32
     - The network outside the choppers sets the chopped offset.
     - serious (plan)
     - Still open. The chopped mode is not built yet.
     - the project's rows chop_offset and chop_drift once it is built
   * - DR-33
     - No resistive network meets a chopped noise row that includes it.
     - moderate (plan)
     - Still open. The chopped mode is not built yet.
     - the project's row chop_noise once it is built
   * - DR-34
     - Thirty chopped transients break the CI budget.
     - moderate (plan)
     - Still open. The chopped mode is not built yet.
     - the CI log's times once it is built
   * - DR-35
     - A booster that senses the folding node across the output chopper closes a positive loop.
     - serious (plan)
     - Still open. The chopped mode is not built yet.
     - ``main`` in chopped mode once it is built
   * - DR-30 to DR-35, lesser
     - The rails' 0.5 Ohm draft bound moved a sink by 85 nA; whole-finger replicas gain area
       only with current; chop_offset's draft limit sat near the simulator's tolerance.
     - minor (plan)
     - The rail bound is 0.2 Ohm (DR-28). The other two belong to the CMFB change and the
       chopped mode, not built yet.
     - the rule script; the CMFB change and the chopped mode once built
   * - Documents
     - Step settling timed against the output 4.4 us after the step; CM settling's
       configuration unnamed; kick claim not limited to gain 4.
     - minor
     - Settling figures withdrawn; configuration and gain named.
     - scratch decks, not CI benches; the gain-step table
