# misfold: design failures

Each failure met while designing, with its symptom, cause and fix (or that it is still open).
Scratch runs were plain ngspice decks at the corner named; rows of the specification name the
`signoff` run that showed them.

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
   top sources and tail at L = 1 um, a 15 uA VBP leg, a 2/21 replica. Still open: see the
   cm_settle row in signoff/pending.
5. **Gain 59.0 dB at ss_hot, 1.08 V, Vref 0.60.** Cause: the PMOS cascode was squeezed. Fix:
   PMOS cascodes 40 -> 80 um wide, the VBPC diode 1.6 -> 2.4 um.
6. **Static CM error moves with Vref and corner.** Cause: the bias generator does not see
   Vref, and the replica DDA tail's Vds tracks poorly over the corners. Open: see cm_static and
   cm_settle in signoff/pending.

## Trim DAC and network

7. **Cf from the lumped formula did not cancel the input pole.** Symptom: the feedback factor
   VN/OP fell from 0.20 to 0.14 at 12 MHz, -11 deg at 5 MHz (scratch AC run, tt). Cause:
   rhigh's own capacitance to substrate, about 14 fF per 1 um wide unit (58 fF spread along
   each Rf), which Rf Cf = Rin Cin leaves out. Fix: Cf 37.5 -> 55 fF (6 um square cap_cmim).
8. **Resistor ratio mismatch too large at the minimum width.** Symptom: at w = 0.5 um the
   unit's sigma is 1.17 % (100 instances, res_typ_mismatch, seed 11), a gain sigma of about
   0.04 against the 3.90 to 4.10 window over 30 samples. Cause: the kit's rhigh mismatch goes
   as 1/w and does not shrink with length. Fix: w = 1 um (gain sigma 0.016, 40 networks).
9. **9.2 pF of DAC gates on VBD.** Symptom: fed from VDD-high by the 0.64 uA diode alone, the
   DAC current reaches 99 % of its final value 7.5 us after the bias starts (scratch run, tt).
   Cause: 126 half-unit gates of 10 um2 each on one weak diode. In the IP, VBD starts from 0 V
   at power-up and the diode pulls it up with a large Vsg, which is fast; the whole-IP run
   `main` is the check.

## Comparator and logic

10. **NAND SR latch hung directly on the StrongARM outputs.** Symptom: wrong decisions at
    +-1 mV at tt (Q stuck at 0). Cause: the latch loads the two outputs unequally, depending on
    the state that it holds. Fix: an equal inverter on each output, then a NOR SR latch.
11. **Q glitch on a repeated 0.1 mV decision.** Symptom: Q dropped briefly low while resolving.
    Cause: the losing node dips to about 0.53 V, below the mid-supply switching point, so set
    and reset both asserted. Fix: decision inverters with a low switching point.

## Benches

12. **`>` in an ngspice `let` is an output redirection.** Symptom: the main bench stopped
    with 'ambiguous output redirect', and a measurement wrote a file named `1`. Cause: in
    ngspice's control language `>` redirects; comparisons in `let` need `gt`. Fix: `gt` in
    every `let`; `>` only inside `if`.
