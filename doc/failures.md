# misfold: design failures

Each failure met while designing, with its symptom, cause and fix (or that it is still open).
Items 1 to 34 were run on 2026-12-25, the later ones on 2026-12-26. A figure that names a `signoff` run (`signoff sim ...` or
`.ci/run`) comes from that run on the committed benches. A figure that names none comes from a
scratch ngspice deck run while the block was being designed, at the corner that the item
names (an item that names no corner did not record it); those decks were not committed, and
their figures are the design's state at that time, not the current design's, whose figures
are in the README's table of results.

## Core (OTA + CMFB) and bias

1. **DC gain 55.7 dB at tt with plain NMOS cascodes.** Symptom: OTA-configuration gain 55.7 dB
   at tt (sizing variants reached 58.2 dB), against the 60 dB limit. Cause: the lv NMOS Early
   voltage is 1.5 to 4 V at the folding sinks' 0.25 to 0.35 V of Vds, so the lower half of the
   output resistance stays near 0.8 MOhm. Fix: regulated NMOS cascodes, each gate driven by a
   one-transistor booster (5 uA per side); VBNC now biases only the bias generator's replica.
2. **Replica currents 2x off; first static CM error -108 mV.** Cause: the lv NMOS narrow-width
   effect in weak inversion: a copy scaled in W is not a copy. Fix: every replica is whole
   fingers identical to the device that it copies.
3. **The replica's folding node did not sit at the OTA's.** Cause: the replica cascode was
   sized for the branch current, not its own, and a half-width booster copy sat 10 mV high.
   Fix: copies at the same current density; an identical booster copy.
4. **CM stuck for more than 300 ns after a start from 0 V.** Cause: the sinks' gate charge
   kicked VBN when they left triode: 13 pF of sink gate on a 42 uS replica. Partial fix: sinks,
   top sources and tail at L = 1 um, a 15 uA VBP leg, a 2/21 replica. Closed by failure 9.
5. **Gain 59.0 dB at ss_hot, 1.08 V, Vref 0.60.** Cause: the PMOS cascode was squeezed. Fix:
   PMOS cascodes 40 -> 80 um wide, the VBPC diode 1.6 -> 2.4 um.
6. **Static CM error moves with Vref and corner.** Cause: the bias generator does not see
   Vref, and the replica DDA tail's Vds tracks poorly over the corners. Closed by failures 7
   and 8.
7. **CM error moved 2.7 mV between Vref 0.55 and 0.60, and by 4.6 mV at ss_hot.** Cause:
    the DDA-tail replica in the bias generator was held at a fixed Vds; at ss_hot it sat 81 mV
    above the real DDA source node, its cascode in triode: 2 uA at a tail VA of about 2 V.
    Fix: the branch replica moved into the core (the one block with VREF, VBT, VBS, VBP, VBPC
    and VBN together), with a DDA-device copy gated by VREF. A uniform -1.1 mV that followed
    came from the copy's width scaled with the lv NMOS narrow-width effect; its width was set
    by simulation (3.9 um). Result: the OTA-configuration CM error within +-0.35 mV at every
    corner and both Vref (scratch operating points).
8. **CM error of +2.7 mV at ss_cold.** Cause: the half-tail replica's input copy was gated
    by the replica folding node (0.355 V) instead of the real input CM (0.28 V): the replica
    tail's Vsd was 64 mV off (0.9 uA). Fix: the half-tail replica moved into the OTA, its
    input copies gated by VP and VN.
9. **cm_settle 103 to 137 ns at tt with the static balance fixed.** Cause: the bias lines
    kick at a start from a rail: VBPC (a 2.7 uA long diode) fell 234 mV, VBN (168 um2 of sink
    gates) rose 31 mV; with ideal VBP, VBPC and VBN lines the core settled in 29 / 72 ns.
    Fix: the VBPC leg raised to 10 uA, the sinks from 2 um to 1 um long at the same W/L:
    34 / 45 ns at tt (`signoff sim ... cmstep`). Doubling the VBP leg helped much less
    (87 / 125 ns) and was dropped.
10. **Noise stretch row worse, 22.9 -> 26.5 nV/rtHz at tt.** Cause: the shorter sinks'
    flicker noise, the price of failure 9's fix. Open (stretch row, gates nothing); three
    attempts in item 33.
11. **The whole IP did not start at ss_cold.** Symptom: `main` at ss_cold (first whole run of
    `signoff run`): gain -0.48, the SAR at code +63, 21 uA of supply; VBP 0.92 V and VBN 0.10 V
    with VDD at 1.08 V: every bias but VBT and VBD dead. Cause: a hidden self-biased loop:
    the VBP leg's NMOS cascode takes its gate from VBNC, and the VBNC leg's PMOS took its gate
    from VBP: both can rest at zero current, and the VDD ramp at ss_cold found that state.
    Fix: the VBNC leg fed from VBPC (one finger of the VBPC diode), whose leg hangs on IREF
    alone; `main` at ss_cold then gave a gain of 3.968 and 407 uA.
12. **Trim range 11.3 mV at ss_cold** (limit 12; first whole `signoff run`). Cause: the unit
    current is fixed by IREF while the input pair's gm is highest at ss_cold, so the range
    referred to the input is smallest there. Fix: the VBD leg's NMOS (XMN5) shortened from
    3.5 to 2.6 um: the range at ss_cold is 12.9 mV and the largest step, at ff_hot, 0.31 mV
    (`signoff sim ... trim` at ss_cold, ff_cold and ff_hot). A unit that tracks gm_in
    (DR-10) would remove the spread; not built yet.

13. **Supply current 449.1 uA at tt against the 450 uA limit.** Symptom: `signoff run`
    (clean clone, 2026-12-25) after the core's second pass: every binding row met, the supply
    within 0.9 uA of its limit (the target is 410 uA). Cause: the bias generator takes about
    54 uA against its 35 uA budget (the VBPC leg raised to 10 uA for cm_settle, a 15.2 uA
    VBP leg, the booster copy), and the replicas moved into the core and OTA add 12.7 uA.
    Fix, partial: the VBP leg halved to 7.6 uA: 441.4 uA at tt (`signoff sim ... main`), at
    the price of cm_settle, whose worst case went from 63.7 to 88.8 ns (ff_hot, from VDD,
    Vref 0.60; limit 100 ns). Still open: a lower branch current (30 uA of the top sources'
    80) would give back supply, noise and margin; not tried yet.
14. **CM error at +-150 mV per output (the project's row cm_swing, DR-13): not met.**
    Symptom: `cmdc.err_swing_mv` 17.3 / 26.4 mV at tt (first cut), 10.8 to 42.2 mV over the
    corners after the core's second pass (`signoff sim ... cmdc`, every corner), limit 3 mV;
    worst in the cold, where the pairs switch more sharply. Cause, as far as found: at
    +-150 mV per output the weak-inversion DDA pairs are fully steered and gm_cm falls to
    about 6 % of its rest value (DR-9), so an imbalance of about 0.5 uA that appears at the
    swing moves the CM by tens of mV; attempt 3 found where it comes from. Attempts:
    1. Moderate-inversion DDA devices (30 -> 10 um wide, the first designer's variant):
       -17 mV at tt, Vref 0.60, but the error at rest moved by 79 mV and the CM loop gain
       fell by about 30 %: not adopted.
    2. An ideal canceller of the network's CM current (a bench-only current into each
       output equal to the CM current that the source supplies to the network, the upper
       bound of the rhigh replica that the second review suggests): 19.5 mV at tt and
       39.2 mV at ss_cold, Vref 0.55 (scratch copy of `cmdc`): the network's 0.47 uA is
       not the main term.
    3. Ideal DDA tails (scratch copy of the same run, tt, Vref 0.55). With ideal 100 uA
       tails: 29.1 mV at the swing against 6.8 mV at rest, which first looked like no gain;
       but 100 uA is not the real tails' 94.16 uA, and the loop must then bring the sense
       sum down from 100 uA with the little gm left at the swing. With ideal tails of the
       real current, 94.16 uA: 5.84 mV at the swing (1.06 mV at rest); adding the ideal
       network canceller of attempt 2: 0.43 mV. Currents probed at the swing (0 V sources in
       a scratch copy): the steered pair's tail rises from 94.2 to 98.0 uA as its source
       node rises with the sense gate (the tails' VA is about 2.5 V), and all of it flows
       through the sense device: the loop must pull the CM down until the reference device
       takes it back. So the two terms are the DDA tails' output resistance (about 18 of the
       23.5 mV at tt) and the network's CM current (about 5 mV).
    Analysis: a fix needs both a DDA tail with an output resistance some 20 times higher
    and a replica of the network's CM current that tracks within about 10 %. A cascode on
    the tails does not fit: the DDA source node sits at Vref - Vgs, about 0.25 V at tt and
    Vref 0.55, less at ss_cold, and a tail plus a cascode need about 0.2 V with margin; a
    longer tail (VA goes as L) at the same W/L multiplies the gate area on VBT, which
    cm_settle needs light. Wider linear range (moderate inversion, degeneration) at the same
    100 uA halves gm_cm at rest, which cm_settle and cm_static need; twice the DDA current
    is over the supply limit. Open: in signoff/pending, with its best figure.

## Trim DAC and network

15. **Cf from the lumped formula did not cancel the input pole.** Symptom: the feedback factor
   VN/OP fell from 0.20 to 0.14 at 12 MHz, -11 deg at 5 MHz (scratch AC run, tt). Cause:
   rhigh's own capacitance to substrate, about 14 fF per 1 um wide unit (58 fF spread along
   each Rf), which Rf Cf = Rin Cin leaves out. Fix: Cf 37.5 -> 55 fF (6 um square cap_cmim).
16. **Resistor ratio mismatch too large at the minimum width.** Symptom: at w = 0.5 um the
   unit's sigma is 1.17 % (100 instances, res_typ_mismatch, seed 11), a gain sigma of about
   0.04 against the 3.90 to 4.10 window over 30 samples. Cause: the kit's rhigh mismatch goes
   as 1/w and does not shrink with length. Fix: w = 1 um (gain sigma 0.016, 40 networks).
17. **9.2 pF of DAC gates on VBD.** Symptom: fed from VDD-high by the 0.64 uA diode alone, the
   DAC current reaches 99 % of its final value 7.5 us after the bias starts (scratch run, tt).
   Cause: 126 half-unit gates of 10 um2 each on one weak diode. In the IP, VBD starts from 0 V
   at power-up and the diode pulls it up with a large Vsg, which is fast; the whole-IP run
   `main` is the check.

## Comparator and logic

18. **NAND SR latch hung directly on the StrongARM outputs.** Symptom: wrong decisions at
    +-1 mV at tt (Q stuck at 0). Cause: the latch loads the two outputs unequally, depending on
    the state that it holds. Fix: an equal inverter on each output, then a NOR SR latch.
19. **Q glitch on a repeated 0.1 mV decision.** Symptom: Q dropped briefly low while resolving.
    Cause: the losing node dips to about 0.53 V, below the mid-supply switching point, so set
    and reset both asserted. Fix: decision inverters with a low switching point.

20. **The idle comparator's holding latch made the IP's DC operating point ambiguous.**
    Symptom: in `.ci/run` on a clean clone (2026-12-25, commit de1cdd7) the trim bench at
    ss_cold stopped with 'Transient op failed, timestep too small' at code +8 (gmin and source
    stepping failed too); a DC sweep of the code at tt stopped the same way at code -27 (signoff
    sim trim, tt). With the comparator taken out of a copy of the deck the sweep needed no gmin
    stepping at all; with its inputs held at a fixed 0.55 V it still did, so the trouble is
    inside the comparator. Cause: with EN low the NOR SR latch holds, and a holding latch has
    two stable states and a metastable one: stepping from zero supply can land anywhere among
    them. Fix: the latch is held reset while EN is low (QL = NOR(SP, QLB, ENB)), so Q = 0 when
    idle and the DC solution is unique; all 127 codes then converge at tt and ss_cold (signoff
    sim trim, 2026-12-25), and at ss_hot, ff_cold and ff_hot too. Each code still needs
    ngspice's gmin stepping (a code that changes no pin converges at once; one that flips a
    pin does not), and the bench took about 7 min at tt and 13.5 to 17 min at ff_hot (the
    cause was found later: item 29). Looked at and ruled out, each on a ten-code sweep at tt: a tighter
    pivoting (pivrel, pivtol), the KLU solver, a shorter iteration limit, reltol 1e-3, a
    nodeset on the StrongARM's tail, and taking out any one of the comparator's four parts
    (gating, StrongARM, decision inverters, latch and buffer); linear pin ramps between
    codes in tenths of a code still fell back on 13 of 91 points.
    At ff_hot two codes also failed gmin and source stepping, and ngspice solved them by its
    transient operating point (signoff's run reports this as a note). Read against their
    neighbours (signoff sim trim --corner ff_hot, 2026-12-25, the bench printing the whole
    curve): the design has no mismatch at a corner, so the offset at -k must be minus the
    offset at +k, and every pair agrees within 0.2 uV except code -53, 2.0 uV away from its
    mirror. That one point sets the ff_hot step_max of 0.3146 mV; without it the largest
    step is 0.3135 mV (codes 62 to 63). Both are under the 0.4 mV limit, and the printed
    figure is the larger.

## Benches

21. **`>` in an ngspice `let` is an output redirection.** Symptom: the main bench stopped
    with 'ambiguous output redirect', and a measurement wrote a file named `1`. Cause: in
    ngspice's control language `>` redirects; comparisons in `let` need `gt`. Fix: `gt` in
    every `let`; `>` only inside `if`.
22. **One operating point from zero for each trim code.** Symptom: the trim bench ran 127
    separate `op` analyses, each from zero, and one failing code stopped the figures (failure
    20). Fix: one `.dc` sweep of a code node that the bench decodes to SGN and M5..M0 through
    1 kOhm, as the logic pins were driven before; each code starts from the last one's solution,
    and a sweep that stops early leaves fewer than 127 codes and no figure.
23. **The whole IP's run at ss_cold stopped at the first decision.** Symptom: in `.ci/run`
    on a clean clone (2026-12-25, commit 4f7de5d) `main` at ss_cold stopped with 'Timestep
    too small' at 2.954 us, in the first low clock phase after CMPEN rose: LN and LP both at
    0.48 V, SN and SP both rising, the StrongARM stuck half way (a run saving the comparator's
    nodes up to that time). Cause: no mismatch and exactly equal inputs: the amplifier's
    outputs are equal to the last digit, the decision is metastable, and only numerical
    noise can settle it. The run before the comparator's latch reset (failure 20) had
    passed; with a decision that rests on numerical noise, a small change of the circuit
    can tip it either way. Fix: the bench's source has an offset of its own, INP 10 uV above INN, as a
    real source does; the offsets printed include it (0.01 mV). `main` at ss_cold then
    completes (signoff sim main, ss_cold, 2026-12-25: gain 3.968, DONE at 2.97 us).

## Second pass: power-up, swing and settling

24. **Calibration ran on an unsettled trim-DAC bias.** Symptom (review table, DR-14): VBD,
    0.67 uA on 9.2 pF of DAC gates, started 269 mV high after the supply ramp and was 48 mV
    high at the sign decision, so the search over-trimmed (settled residual -3.5 mV at tt
    with 4.9 mV of offset before trim). Cause: the VBD leg slews the DAC's gate line at its
    own current. Fix: the VBD leg four times wider (32 half-unit fingers at 2.7 uA, the same
    density, so the same DAC unit) and the SAR's wait from 16 to 24 clocks (DONE at 38
    clocks, 3.77 us after EN). `main` now prints each bias's distance from its final value at
    the sign decision: at most 0.0033 % at tt, ss_cold and ff_hot (`signoff sim ... main`,
    2026-12-25), held to 1 % by the project's row bias_settle. Source offsets of -10, -5, +5
    and +10 mV calibrate to 0.22 to 0.24 mV at ss_cold (`signoff sim ... mainos --corner
    ss_cold`, 2026-12-25), held to 3 mV by the project's row cal_source_offset.
25. **`main` read its figures while the biases still moved.** Symptom (DR-15): offset read at
    4.8 to 4.9 us. Fix: the run is 6.6 us long; the offset and supply windows start 0.4 us
    after DONE, the step comes at 5.6 us and the gain is read 0.9 us after it.
26. **The NMOS cascodes left saturation at the bottom of the swing at ss_cold.** Symptom
    (DR-17): the one-device booster held XP at its own Vgs, 0.356 V at ss_cold, and the low
    output at Vref 0.55 with 75 mV at the pins is 0.36 V; the incremental closed-loop gain
    there was 3.62 (`cmdc.gain_swing`, `signoff sim ... cmdc --corner ss_cold`,
    2026-12-25), against 3.90 for the project's row gain_swing. No size of a one-device
    booster helps: its Vgs falls from 0.356 V at ss_cold to 0.20 V at ff_hot, while the
    sinks' Vdsat rises from 0.15 to 0.22 V. Attempts, each on scratch copies of the OTA and
    bias blocks with the benches `cmdc`, `ol` and `cmstep` (scratch decks, 2026-12-25):
    1. A PMOS-input differential booster per side (tail from VBP, mirror load) holding XP at
       a reference VBX = VBN less the Vgs of a weak-inversion follower of eight sink
       fingers: XP 0.178 / 0.224 / 0.266 V at ss_cold / tt / ff_hot, 27 to 49 mV above the
       sinks' Vdsat, and the gain at the swing flat at 3.95. But cm_settle from 0 V rose
       from 35 to 41 ns to 67 to 146 ns, the CM overshooting by 90 mV: the pair's pull-down
       on GP is its tail current, so XP runs to 0.46 V while the outputs recover. With 60 um
       cascodes dc_gain at ss_hot, Vref 0.60 fell to 60.5 dB (the booster's gain is 14 to 35).
    2. A stiffer VBX (a follower of 80 fingers at 2.5 uA, a filter between VBN and the
       follower, 1 to 10 pF on VBX): cm_settle 80 to 220 ns. An ideal buffer on VBX gave 52
       to 58 ns from 0 V, but the follower's gate on VBN kicked the sinks' bias line.
    3. A small NMOS pull-down on GP gated by XP, beside the pair (the old booster, made
       weak): off while XP sits at VBX, it pulls GP down at once when XP runs high. With it,
       cm_settle from 0 V is 50 to 70 ns in the scratch runs. Adopted, with a second
       follower so the bias block's booster copy sees its own VBX, and the booster tail at
       one top-source finger (1.5 fingers cut cm_settle from 0 V at ss_cold to 73 ns but
       raised it from VDD at ss_hot to 105 ns, and the bias copy must match the OTA's
       boosters, or the static CM error at ff_hot passes 1 mV).
    Result (`.ci/run` on a clean clone of 8546e57, 2026-12-25): gain_swing 3.927 to 3.971
    at every corner and both Vref; cm_settle at most 93.5 ns (ss_cold, from 0 V); dc_gain at
    least 61.7 dB; the supply 442.4 uA at tt, 3 uA less than before the change. The price is
    the UGB, 77 to 102 MHz instead of 105 to 158 MHz (the booster's slower settling), and
    the sinks' margin at ff_hot, which the pull-down device takes back to 3 mV.
27. **Cf re-tuned.** Symptom (DR-18): the step settles to 0.1 % in 178 ns at tt
    and the DM loop crosses at 9.9 MHz (`dmloop` now prints ugf_mhz). A sweep of Cf (cap_cmim
    5 to 11 um square) at tt: the loop's crossover rises to 27 MHz and its margin to 86 deg
    with 11 um, but the step then settles more slowly (280 to 716 ns for 7.5 to 11 um, 229 to
    280 ns for 5 to 5.5 um) because Rf Cf no longer matches Rin Cin and leaves a slow
    pole-zero doublet (`signoff sim ... main` and `... dmloop`, 2026-12-25). 6 um (55 fF)
    was the fastest to 0.1 % on the first booster; with the booster of item 26 the DM loop's
    margin at ff_hot fell to 60.0 deg at 6 um, and 6.5 um (64 fF) gives 65.7 deg with the
    step settling in 197 ns at tt (scratch decks and `signoff sim ... main`, 2026-12-25).
28. **Supply above its 430 uA target.** The VBD leg (item 24) adds 2 uA: 445.5 uA at tt
    (`signoff sim ... main`, 2026-12-25), 1 % under the 450 uA limit; 442.4 uA with the
    booster of item 26. The current saved by a
    smaller replica or DDA tails would slow cm_settle, which is the tighter row; not changed.
29. **Each trim code fell back to gmin stepping.** Cause: each DAC switch pair is driven by
    a NAND and an inverter, so the old switch turns off before the new one turns on. Across
    about 1 mV of pin voltage at tt (3 mV at ss_cold) a half cell's current changes side and
    its drain floats up by as much as 0.5 V, and a Newton step across that window from the
    last code's solution does not converge (the DAC alone, with XP and XN held, converges
    with full steps; `itl2` and `rshunt` did not help). Fix, in the bench only: the decoder
    moves each changing pin across its trip point in small steps that grow by 1.46 from
    0.6 mV, the trip point being found first by a 1 mV sweep, and the sweep takes 32 steps a
    code, reading the 127 integer codes. No point falls back to gmin stepping, the curve
    agrees with the old bench within 0.6 uV at every code (ff_hot, the old run's transient
    operating point being the largest difference), and the bench takes 31 to 64 s at each
    corner (`signoff sim ... trim`, 2026-12-25).

## Third pass: the model

30. **The model read its trim code wrong.** Symptom: the model's own test (`tests/test_model.py`)
    found the code one off: all pins low read as code +1, and M0 high as code 0. The code was
    a sum of smoothed bits of the form 2 * (0.5 + 0.5 * tanh(x)), and OpenVAF compiles that
    expression to tanh(x) without a message: a module with only that expression reads -1 and
    0 for x = -100 and 0, where 0 and 1 are right. Fix: each bit is an analog function
    `level`, the sum is built one bit a statement, and the sign is taken from `level` as well.
    The test reads the trim shift at codes +63 and -63 to 0.1 uV, and the logic bench's 70
    offsets exercise every bit.
31. **The swing limit's soft clamp set HD3 at ss_hot.** Symptom: `hd3_dbc` was -45.7 dBc at
    ss_hot with the outputs 0.12 V inside the limit, because a softplus clamp with its knee
    at the limit still conducted 2 uS there, four times the output conductance that the
    cubic term already carries. Fix: past each limit the clamp's conductance ramps from zero
    to the end-of-sweep conductance over the rest of the sweep, and is exactly zero inside.
    HD3 at ss_hot is then -74.6 dBc (`signoff sim ... model`, 2026-12-25).

## Fourth pass: the logic's flow

32. **Hold repair filled the SAR with delay cells.** Symptom: the first SDC gave the clock 0.5 ns
    of uncertainty for hold as well as setup, and the flow inserted 55 delay cells. Fix: 0.5 ns
    for setup and 0.05 ns for hold, with the flow's hold margin of 0.2 ns; 10 hold buffers
    remain, and sign-off's hold slack is 0.542 ns slow and 0.197 ns fast with the 5 % derate
    (`.ci/run` on a clean clone of 308969e, 2026-12-25).

## Fifth pass: noise

33. **Noise stretch row missed, 22.2 to 30.3 nV/rtHz, worst at ss_hot.** Per-device shares
    of the output noise at 100 kHz (`.noise` with a summary point on the schematic, ss_hot):
    folding sinks 36.5 %, input pair 28.1 %, top sources 26.1 %, CMFB splitter 6.2 %, the
    boosters and the rest 3.1 %; tt is within 2 points of this. Flicker is 76 to 89 % of
    each of the first three, so at a fixed Vdsat the fix is gate area (the sinks' and top
    sources' flicker current goes as I/L^2) or more gm_in. Attempts (`signoff sim ...` on
    each bench, extracted core, 2026-12-25):
    1. Sinks 42u/2u, top sources 144u/2u, pair 240u/1.2u, splitter 24u/4u, with every
       replica and dummy copied (four times the area each): 19.97 nV/rtHz at ss_hot, but
       cm_settle 334 ns (ss_hot, from VDD) and dm_stability 42.2 deg (ff_hot). The bias
       lines VBP and VBN recover from the start's kick with a time constant of about 85 ns
       against 22 to 25 ns before, because four times the gate area hangs on the same
       replica gm; keeping them would need about four times the replica and VBP-leg
       currents, some 47 uA more than the 450 uA limit allows.
    2. More gm_in, with sinks, top sources and splitter left as they were: pair 480u/0.6u
       (48 fingers; a 40 um finger has a Vth 0.16 V higher in the model), tail 120 uA from
       a wider tail finger, top sources narrowed to 67.5 uA (branch 17.5 uA), the DAC unit
       1.6 times larger through XMN5 so the trim range holds, and Cf 6.5 -> 10 um square
       for the wider pair's gate capacitance. 18.12 nV/rtHz at ss_hot, every row met but
       cm_settle, 106.6 ns at ss_cold from 0 V; the supply was 449.8 uA at tt. After the
       start the CM overshoots by 41 mV (14 mV before), more the wider the pair, and XP and
       VBX ring after it (scratch schematic runs at ss_cold).
    3. Attempt 2 with the tail at 115 uA, XMBAP/XMBAN (and the bias copy XMRBA) 4u/2u and a
       2u/2u NMOS gate on GP and GN to damp the ring: noise 12.81 to 18.38 nV/rtHz (worst
       ss_hot), cm_settle 96.0 ns (ss_cold from 0 V), dc_gain 68.07 dB and ugb 72.0 MHz
       (ss_hot, Vref 0.60), dm_stability 68.6 deg (ff_hot), cm_stability 74.3 deg (ff_cold),
       cm_static 2.16 mV and gain_swing 3.953 (ff_hot and ss_hot, Vref 0.60), trim step
       0.314 mV (ff_hot) and range 12.12 mV (ss_cold), main at tt gain 3.974, supply 443.8 uA
       and DONE at 3.77 us. Not adopted: the 50 mV step now settles to 0.1 % in 545 ns at tt
       instead of 197 ns (`signoff sim ... main --corner tt --samples 0`, 2026-12-25). The
       wide pair's input capacitance, about 1.6 pF a side, no longer matches Cf across Rf, so
       the network leaves a slow pole-zero doublet (item 27), and the calibration's decisions,
       about 150 ns after each code change, then read an output that has not settled: with
       an input capacitance of 2.4 pF a side in the model (its admittance's magnitude at the
       crossover) the logic bench gave 32 wrong codes of 70 at this design's values.
       Matching Cf to the pair (about 0.4 pF) would take the DM loop's margin at ff_hot, which
       set Cf at 150 fF here. The margins left were thin as well: cm_settle 4 ns, the trim
       range 1 %, and at ff_hot XP sat 18 mV under the sinks' Vdsat.
    The row therefore stays missed: more gate area on the current sources costs the bias
    lines' recovery (attempt 1), and more gm_in costs the network's settling and the loop's
    margin (attempts 2 and 3).
34. **The model had no input capacitance.** Symptom: with attempt 3 of item 33 the logic
    bench around the model gave 24 wrong codes of 70. Cause, from the network's values: with
    no capacitance at the model's inputs, Cf feeds the whole output back above a few MHz, and
    the loop crosses above the model's second pole. Fix: the model takes cin from the block's
    input admittance at 1 MHz (525 fF a side at tt). The input admittance rings with the
    boosters near the crossover (with attempt 3's pair its conductance is negative at 30 to
    50 MHz), so fp2 is now the pole that gives the model, driven from 1 kOhm a side like the
    block, the block's fall from the source at the crossover; taken from the pins instead,
    the model's crossover was 10 to 17 % off with attempt 3's pair. On this design the model
    then agrees within 0.76 to 2.99 %, and the logic bench gives no wrong code of 70; with
    740 fF (the admittance's magnitude at the crossover) it gave 6, so the calibration's
    settling margin is modest (`signoff sim ... model` and `... logic`, 2026-12-25).

## Compensated network and gain steps

35. **The calibration read a creeping output.** Symptom: with the first compensated network
    (Cr 5.07 pF, the trim capacitor 19.5 um square, a trial value left in the netlist) the
    logic bench gave 6 wrong codes of 70, each one code too far, and needed more than its
    5 minutes (`signoff sim ... logic --corner tt`). Cause: the feedback factor was not flat,
    so after a trim step the output crept by a further 0.8 % over about 1 us (scratch deck at
    tt: 33.33 mV 200 ns after a 32-code step, 33.60 mV at 2.1 us, the model and the extracted
    core alike), and the comparator decides 150 ns after each code change. The feedback factor
    read flat between 1 kHz and 1 MHz at 20.44 um, so that check was too coarse. Fix: the trim
    capacitor set by that creep at tt, 20.7 um (Cr 5.15 pF): 0.1 % left, 0 wrong codes of 70.
    cap_cmim's corners move Cr and the ladder but not the input pair's gate capacitance, which
    leaves a creep of +0.8 to +1.0 % at ss and -0.7 to -1.2 % at ff (the same scratch deck).
    The calibration can then end one code off at those corners, within the offset row's margin.
    The logic bench's 70 cases each simulate the network's 28 switch and decoder devices now, so
    its time limit went from 5 to 10 minutes.
36. **`main` read the gain inside the input's doublet.** Symptom: gain 3.753 at tt, with the
    step's settling to 0.1 % not reached by the end of the run (`signoff sim ... main --corner
    tt`). Cause: the divider is balanced with the OTA's input capacitance on the Cr side, so the
    signal path from the pins is Cr/Cf = 3.43 at high frequency and 4 at DC, with a 0.9 us
    doublet between, and `main` read the gain 0.9 us after the step. A divider balanced for the
    signal path instead leaves the same doublet in the loop, where a SAR converter's kick would
    then decay with it (DR-25). Fix: `main` runs to 10.1 us and reads the gain 4.4 us after the
    step (3.955 at tt), and `mainos`, which has no step, stops at 5.55 us. The datasheet gives the
    step response.
37. **The feedback factor fell at gains 8 and 16.** Symptom: against 1 kHz, the loop's feedback
    factor was 1.9 % low at 1 MHz at gain 8 and 8.4 % low at gain 16, and the kick at gain 16
    left 148 uV at 2 us (scratch deck and `signoff sim ... kick --corner tt`). Cause: each rhigh
    unit carries about 7 fF of substrate capacitance at each end (scratch deck on one unit), and
    the taps of the long segments collect 50 to 90 fF of it. Fix: a trim capacitor across each
    of the last two segments (66 and 137 fF): -0.5 to +0.4 % at gain 16, -0.6 to -0.1 % at gain
    8, and the gain-16 kick within 0.3 mV after 348 ns at tt.

## Boosters and the drawn core's supply

38. **The boosters' local loops had 36 to 55 deg of margin.** Symptom (DR-29): with each loop
    broken at its cascode's gates inside the extracted core, the P side alone read 47.3 deg at
    ss_cold, and both sides broken together in phase 36.5 deg (ff_cold 39.3, crossovers 26 to
    47 MHz); the in-phase mode made the CM ring after a start from 0 V (+23 mV at 40 ns at
    ss_cold). Cause: the mirror pole at BDP sat at 35 MHz (a 26 uS diode on 117 fF, most of it
    the two 2u/4u gates), and the 8u/2u inputs put 108 fF of gate on XP. The two boosters couple
    through the outputs, the CMFB and the network, so one side broken with the other closed
    reads about 10 deg high. Attempts, on scratch copies of the extraction at ss_cold: (1) a
    capacitor on GP alone, 50 to 200 fF, gave 50.6 to 62.5 deg one-sided by slowing the booster,
    with the slow mirror pole left in place, not adopted; (2) the P side alone with a 1u/2u
    mirror and 2u/1u input fingers read 72.8 deg, but 55.5 deg in phase once both sides had it;
    (3) inputs 4u/1u (the same W/L, so the same Vgs and gm) and the mirror 1u/2u (pole near
    120 MHz): least in-phase margin 55.4 deg, dc_gain at ss_hot, Vref 0.60, from 61.71 to 61.52
    dB; (4) as (3) with a 2u/2u NMOS gate capacitor on GP and GN (42 to 45 fF): crossovers 24
    to 38 MHz and at least 62.3 deg in any of the four breaks (`signoff sim ... booster`). (4) is
    adopted; with it cm_settle at ss_cold from 0 V fell from 93.5 to 57 ns. The bias block's
    booster copy was resized to match.
39. **A gate capacitor in the booster row raised its supply bar to 0.255 Ohm.** Cause: named
    XMBC..., the capacitors were placed between the pull-down and the mirror in the row, which
    moved the current-carrying strips away from the bar's vias. Fix: named XMCG..., they sit at
    the row's end: 0.142 Ohm.
40. **The supply bars were 6 to 11 Ohm from their pins.** Symptom (DR-28): every bar reached its
    trunk through one Via1 and one Via2. Attempts: Metal2 straps with via arrays on Metal1 to
    Metal3 alone reached about 0.9 Ohm at best, because each supply's rows span 90 to 130 um from
    one pin, the signal trunks fill the middle 30 um of Metal3, and a bar joined by two to four
    strips has a floor of its own (0.25 to 0.38 Ohm on a 1.6 um bar). Fix: bars 1.6 um tall with
    a full-length Metal2 strap and four rows of Via1, the three sparse bars 6 um tall, Metal3
    plates down both sides, Metal4 stripes over each supply's rows with Via3 arrays, and the pin
    labels on the plates: at most 0.187 Ohm at the kit's maximum via resistance (`make rules`).
    The cost: the core is 26 um taller (69.6 x 219.6 um) and the signal nets carry 5 to 19 fF more
    wiring capacitance (OP 29.8 to 45.6 fF, XN 45.9 to 64.5 fF), and the supply Metal3 sits
    exactly at the 0.24 um spacing rule beside the signal trunks.

## Calibration logic's bench

41. **The logic bench simulated every case twice.** Symptom: in the first `.ci/run` of this
    change the planted logic fault was not caught, because the bench stopped on case 53 with two
    different values of t_done in one log (4.00167 and 4.00151 us). Cause: the deck's `.control`
    held a `run` command, and ngspice in batch mode runs the netlist's `.tran` as well, so each
    case ran twice, the second time from the logic's state at the end of the first; with the
    correct logic both runs had always agreed. Fix: no `run` in the deck: one simulation a case,
    and the bench takes half the time.

