# misfold datasheet

misfold is a fully differential driver for a SAR ADC on IHP SG13G2. It amplifies a small
differential input by 2, 4, 8 or 16, holds its output common mode at your Vref, drives 1 pF per
side, recovers at gain 4 from the converter's sampling kick within a quarter of a
microsecond, and nulls its own input offset at power-up with a 7-bit trim. You supply 1.08 to
1.32 V, a 10 uA reference current and a 10 MHz clock, and it runs from -40 to 85 C.

Inside, a PMOS-input folded-cascode OTA with regulated NMOS cascodes closes its gain through
an rhigh network (Rin 150 kOhm per side, Rf 300 kOhm to 2.4 MOhm by the gain step). cap_cmim
across Rin and across every segment of Rf makes the divider compensated, so the feedback factor
is the same at every frequency and a kick decays with the loop alone. Its CMFB senses both outputs with NMOS
differential-difference pairs and injects the correction straight into the folded branches,
with no diode-connected device in that path. A StrongARM comparator and a successive-approximation
search in SystemVerilog (`rtl/misfold_cal.sv`) set a sign-magnitude current DAC that trims the
OTA's folding nodes. The OTA and CMFB are drawn as one core (`doc/layout_core.png`).

## Block diagram

```
                  Cf ladder, a cap_cmim across each Rf segment (units of 150 kOhm)
                 +--||--+  +--||--+  +---||---+  +---||---+
                 | 3 pF |  | 3 pF |  | 1.57 pF|  | 0.89 pF|
 OUTN = OP ------+--2u--+--+--2u--+--+---4u---+--+---8u---+
                        T2        T4          T8          T16
                        |         |           |           |     NMOS tap switches, one on
                        +---------+-----------+-----------+--   (G1 G0 = 00 01 10 11)
                                                             |
 INP ----+---Rin 1u---+--------------------------------------+-- VN -> misfold_core
         +----||------+      (P side the same: INN, VP, OUTP = ON)
           Cr 5.15 pF

                  VN, VP -> [misfold_core: OTA + CMFB]
                        OP   ON   XP XN  VBX
   OUTN (=OP) ----------+    |    ^  ^    ^        OUTP (=ON)
   1 pF (next stage)    |    |    |  |    |        1 pF (next stage)
                        +--> [misfold_cmp StrongARM] --CMP--> [misfold_cal]
                                   ^ CLK & CMPEN                   | SGN MAG[5:0] CMPEN DONE
               [misfold_bias] <- IREF 10 uA                        v
                 VBP VBPC VBN VBX VBT VBS VBD ------> [misfold_trimdac] -> XP / XN
```

OUTP - OUTN = +G (INP - INN), with G = 2, 4, 8 or 16 set by G1 G0.

## Pins

misfold_amp, the analog macro (`spice/misfold_amp.spice`):

| pin | direction | range | notes |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | |
| INP, INN | input | common mode 0.20 V, +-300 mV / G differential at full swing | source impedance up to 1 kOhm per side |
| OUTP, OUTN | output | Vref +-150 mV each | 1 pF load per side |
| VREF | input | 0.55 to 0.60 V | from a buffer of 1 kOhm or less |
| IREF | input | 10 uA | flowing into the pin from a source tied to VDD |
| CLK | input | 10 MHz logic | the comparator evaluates while CLK is low |
| CMPEN | input | logic | comparator enable, changes on rising CLK edges |
| SGN, M0 to M5 | input | logic | trim code, sign and magnitude |
| G1, G0 | input | logic | gain step: 00, 01, 10, 11 for 2, 4, 8, 16 |
| CMP | output | logic | comparator decision, held between evaluations |

misfold_cal, the calibration logic (`rtl/misfold_cal.sv`, 82 cells of sg13g2_stdcell after synthesis, 1380 um2):

| pin | direction | meaning |
|---|---|---|
| clk | input | the 10 MHz clock |
| rst_n | input | asynchronous reset, active low |
| en | input | start; raise it once VDD is up and hold it to keep the code |
| cmp | input | CMP of misfold_amp |
| sgn, mag[5:0] | output | trim code to SGN, M5 to M0 |
| cmpen | output | to CMPEN |
| done | output | the code is final, 38 clocks after en rises |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.20 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| Vref | 0.55 | | 0.60 | V |
| IREF | | 10 | | uA |
| input common mode | | 0.20 | | V |
| gain (G1 G0) | 2 | 4 | 16 | V/V |
| load per output (cap_cmim) | | 1 | | pF |
| clock | | 10 | | MHz |

## Electrical characteristics

Every figure below comes from one run: `signoff run signoff/misfold.toml` and
`signoff run signoff/misfold_core.toml` inside `.ci/run` on a clean clone of commit a40bc23,
2026-12-26 (23 min 45 s, an empty HOME). The corners are tt (1.20 V, 27 C), ss at 1.08 V and
ff at 1.32 V, each at -40 and 85 C, with the kit's worst-case passives at ss and best-case at
ff. "Extracted" means the drawn core extracted (capacitance only) with the bias block, trim DAC,
comparator and network as schematics; "schematic" means the OTA and CMFB schematics; "model"
means the Verilog-A model; "RTL" and "routed" are the logic's. Every row is at gain 4 unless it
names the steps.

| parameter | limit | typ (tt) | worst | worst at | source |
|---|---|---|---|---|---|
| open-loop DC gain | >= 60 dB | 67.48 dB | 61.52 dB | ss_hot, Vref 0.60 | extracted |
| unity-gain bandwidth, 1 pF per side | >= 40 MHz | 97.2 MHz | 80.5 MHz | ss_hot, Vref 0.60 | extracted |
| CM settling to 1 mV of Vref from either rail, core without the network (as the open-loop rows) | <= 100 ns | 75.6 ns | 93.3 ns | ff_hot, from VDD, Vref 0.60 | extracted |
| static output CM error | <= 3 mV | 1.07 mV | 2.08 mV | ff_hot, Vref 0.60 | extracted |
| offset after calibration, 30 mismatch samples | <= 3 mV | | 1.767 mV | sample 10 | extracted |
| offset before calibration, 30 samples (stretch) | <= 12 mV | | 3.017 mV | sample 13 | extracted |
| calibration time after en | <= 10 us | 3.771 us | 3.771 us | every corner | extracted |
| supply current after calibration | <= 450 uA | 442.5 uA | | tt only | extracted |
| trim step at the pins | <= 0.4 mV | 0.265 mV | 0.315 mV | ff_hot | extracted |
| trim range at the pins, smaller end | >= 12 mV | 16.58 mV | 12.80 mV | ss_cold | extracted |
| gain at the pins, whole IP after calibration | 3.90 to 4.10 | 3.954 | 3.937 | ff_hot | extracted |
| gain at the pins at +-75 mV input | 3.90 to 4.10 | 3.959 | 3.928 | ss_hot, Vref 0.60 | extracted |
| DM loop phase margin | >= 60 deg | 102.7 deg | 100.2 deg | ff_hot | extracted |
| CM loop phase margin | >= 45 deg | 84.9 deg | 83.8 deg | ff_hot | extracted |
| boosters' local loops, phase margin | >= 45 deg | 64.4 deg | 62.5 deg | ff_cold | extracted |
| output noise, 1 Hz to 1 GHz, differential | <= 400 uV rms | 330 uV | 375 uV | ff_hot, Vref 0.55 | extracted |
| kick recovery to 0.3 mV | <= 250 ns | 132.7 ns | 167.2 ns | ss_hot, Vref 0.55 | extracted |
| gain error at each gain step | <= 2.5 % | 1.04 to 1.44 % | 1.98 % | ss_hot, gain 16 | extracted |
| DM loop phase margin at each gain step | >= 60 deg | 98.1 to 104.3 deg | 96.6 deg | ff_hot, gain 16 | extracted |
| CM error at +-150 mV per output | <= 3 mV | 23.5 mV | 43.5 mV | ss_cold, Vref 0.55 | extracted, **not met** |
| input noise at 100 kHz (stretch) | <= 20 nV/rtHz | 26.9 nV/rtHz | 30.7 nV/rtHz | ss_hot | extracted, missed (design failures, item 33) |
| HD3 at 0.6 Vpp differential, 10 kHz (stretch) | <= -60 dBc | -103.5 dBc | -74.6 dBc | ss_hot | model |
| model's UGB error against the extracted core | <= 15 % | 0.06 % | 1.88 % | ff_cold | model |
| residual offset after calibration against a source offset of +-5 and +-10 mV | <= 3 mV | 0.184 mV | 0.184 mV | tt, +5 mV | extracted |
| biases at the first decision, from their final values | <= 1 % | 0.0021 % | 0.0062 % | ss_cold | extracted |
| calibration bench failures (70 offsets) | 0 | 0 | 0 | no corner | RTL with the model |
| outputs unknown after reset | 0 | 0 | 0 | no corner | RTL, Icarus |
| route violations | 0 | 0 | 0 | the flow's run | routed |
| setup slack, slow / fast, 5 % derate | >= 0 ns | | 3.328 / 3.971 ns | slow / fast Liberty | routed |
| hold slack, slow / fast, 5 % derate | >= 0 ns | | 0.542 / 0.197 ns | slow / fast Liberty | routed |

The drawn core alone gives 61.52 to 70.23 dB of DC gain (`signoff/misfold_core.toml`, zero DRC
errors and an LVS match), and every supply bar of it lies within 0.187 Ohm of its pin at the
kit's maximum via resistance (`make rules`). The same run prints these figures, which no row
holds: the DM loop crosses at 10.8 to 17.9 MHz with a loop gain of 77 to 142, the CM loop at
19.1 to 33.5 MHz, and the boosters' loops at 24 to 38 MHz (the in-phase mode of both, which
sets the margin, at 24 to 28 MHz). With the network in place the output CM settles more
slowly than in the CM settling row, and to the static output CM error, not to Vref. At ss_cold
a 50 mV step at the pins is not within 0.1 % of its settled value 4.4 us after it, where `main`
reads its gain, because of the input's doublet described below (a scratch deck at gain 4 with
the settled value read 13.5 to 14 us after the step, not a CI bench).

## Gain steps and the network

G1 G0 selects the gain. Rin is one 150 kOhm rhigh unit per side, and Rf is the ladder of units
from the output to the selected tap, which an NMOS switch joins to the OTA's input. The switch
carries the feedback current; its 0.16 to 0.18 kOhm (an operating point of a scratch deck at
tt and ss_cold, at gain 2 and full scale, not a CI bench) is below 0.06 % of the
smallest Rf. A cap_cmim across each segment of the ladder, and Cr across Rin, give every
segment and Rin with all of VN's capacitance the same time constant, 0.9 us at tt and longer
at the slow, cold corner, so the feedback factor Rin / (Rin + Rf) holds at every frequency and
at every step.

| G1 G0 | gain | Rf | Cf | full-scale input (differential) | output noise, tt / worst | noise at the pins, tt | kick to 0.3 mV, tt / worst | gain error, worst | DM margin, least |
|---|---|---|---|---|---|---|---|---|---|
| 00 | 2 | 300 kOhm | 3.0 pF | +-150 mV | 217 / 246 uV | 109 uV | 97 / 122 ns | 1.70 % | 101.3 deg |
| 01 | 4 | 600 kOhm | 1.5 pF | +-75 mV | 330 / 375 uV | 83 uV | 133 / 167 ns | 1.54 % | 100.2 deg |
| 10 | 8 | 1.2 MOhm | 0.77 pF | +-37.5 mV | 547 / 618 uV | 68 uV | 201 / 262 ns | 1.56 % | 98.2 deg |
| 11 | 16 | 2.4 MOhm | 0.41 pF | +-18.75 mV | 945 / 1063 uV | 59 uV | 350 / 518 ns | 1.98 % | 96.6 deg |

Rin is 150 kOhm and Cr 5.15 pF at every step. The noise is the differential output noise from
1 Hz to 1 GHz, and at the pins the same divided by the gain. The kick is the recovery from a
1 pF hold capacitor per side at the opposite full scale; only gain 4 is a row of the table
above, and the other steps are printed by the same bench. The gain error and the DM margin
are the worst over the corners (rows gain_steps and dm_stability_steps); the worst noise is at
ff_hot and the worst kick at ss_hot.

Seen from the source, each input pin is Rin with Cr to the OTA's virtual ground: 150 kOhm in
parallel with 5.15 pF per pin (300 kOhm with 2.6 pF differential), which moves with the kit's
rhigh (1020 to 1700 Ohm/sq) and cap_cmim (0.9 to 1.1 times) corners. The network also carries
the output's common mode to the source: at 0.20 V the source sinks (Vref - 0.20 V)/(Rin + Rf)
per pin, 0.46 uA at tt with Vref 0.55 (0.32 to 0.81 uA over the corners and both Vref, most at
ff_hot, Vref 0.60). At gains 2, 8 and 16 it scales with 1/(Rin + Rf), to 1.67, 0.56 and 0.29
times that at gain 4.

The divider is balanced for the loop, with the OTA's input capacitance (525 fF from the model
bench's admittance at tt, and 22 fF of the drawn core's wiring on each input) counted on the
Cr side. The signal path from the pins is then Cr/Cf, 3.43 at high frequency against 4 at
DC, with a doublet between: a step at the pins settles in two parts, the loop's tens of
nanoseconds and a 14 % part with the network's time constant. For your ECG or PPG signal this
is a 14 % fall in gain only above about 180 kHz; if you switch channels in front of the
driver, this part, not the loop, sets the time each channel needs. A kick at the outputs, as
the converter samples, does not see the doublet. cap_cmim's corners move Cr and the ladder
together but not the gate capacitance, which leaves about 1 % of the feedback factor in the
doublet at the ss and ff corners: a trim step's output creeps by +0.8 to +1.0 % at ss and -0.7
to -1.2 % at ff over about a microsecond (scratch decks, design failures, item 35).

## Typical performance

![Open loop](open_loop.png)

![CM settling](cm_settling.png)

![Power-up, calibration and step](main_transient.png)

![Trim DAC](trim_curve.png)

![Offsets over 30 samples](offsets.png)

![Output noise](output_noise.png)

![Kick recovery](kick.png)

`doc/plots.py` draws these from the run above (`build/venv/bin/python doc/plots.py RUN`, where RUN
is the run's `build/signoff/misfold` folder, with matplotlib installed in the virtual environment).

## Calibration

Hold both inputs at the source common mode, raise `en` once VDD and IREF are up, and keep it
high. The logic waits 24 clocks for the biases, takes the sign at code 0 and then the six
magnitude bits, MSB first, two clocks each. `done` rises 38 clocks (3.8 us at 10 MHz) after
`en`, and the code is held for as long as `en` stays high. After `done` the logic holds CMPEN
low, so the comparator no longer switches.

The search keeps each bit while the comparator still agrees with the sign, so it ends on the
largest correction that leaves the residual on the offset's own side. The residual is therefore
within one step (0.2 to 0.31 mV at the pins), plus the comparator's own offset referred to the
pins. Over 30 mismatch samples at tt the result is 0.014 to 1.77 mV, and in two samples the
comparator's offset outweighs the OTA's, so the search ends at code 0 (the offsets plot). The
compensated network settles a trim step with the loop, but at the ss and ff corners about 1 %
of each step follows over a microsecond (the network's section above), so there the search can
end one code from the best, which stays within the offset row's margin.

The calibration is made at the gain step that G1 G0 selects. The trim corrects the OTA's own
input offset, which is the same at every step, but the comparator's offset, which the search
also sees, is referred to the OTA's input through that step's feedback factor. Calibrate at the
step that you use.

The DAC's unit current is set by IREF, while the input pair's transconductance follows
temperature, so a code found at one temperature corrects a different offset at another. A code
found at 27 C against a 10 mV source offset leaves 1.58 mV at -40 C and -1.11 mV at 85 C
(`make drift`, recorded in `doc/drift.md` on commit c45d9f0, before the compensated network and the
boosters' change, and not run again since). Calibrate again after a temperature change of more
than about 40 C, or whenever the system can spare 3.8 us with the inputs shorted.

## Noise

The output noise that a converter samples is the network's and the OTA's together. At gain 4
the IP as used gives 330 uV rms differential from 1 Hz to 1 GHz at tt and 375 uV at ff_hot,
against 400 uV allowed (row noise_out, `output_noise.png`). The network's rhigh units give
164 uV of it at tt (139 to 187 uV over the corners), close to the 10 kT/Cf of a compensated
divider with Cf = 1.5 pF; the rest is the OTA's. Below 1 MHz, where the OTA's flicker noise and
the network's thermal noise both lie, the integral is already 217 uV at tt (190 to 237 uV).
The density is 302 nV/rtHz at 100 kHz and 88 nV/rtHz at 1 MHz at the output, at tt.

| corner | output noise (Vref 0.55) | network's share | to 1 MHz |
|---|---|---|---|
| tt | 330 uV | 164 uV | 217 uV |
| ss_cold | 282 uV | 139 uV | 190 uV |
| ss_hot | 352 uV | 171 uV | 237 uV |
| ff_cold | 301 uV | 153 uV | 191 uV |
| ff_hot | 375 uV | 187 uV | 235 uV |

The specification's noise row states the OTA's own input noise at 100 kHz with the network's
resistors excluded (22.5 to 30.7 nV/rtHz, a stretch row that is missed). Referred to the pins,
each side's Rin (150 kOhm) alone gives sqrt(4 kT Rin) = 49.8 nV/rtHz at 300 K, which is why
the network's capacitors, not smaller resistors, hold the output noise: a smaller Rin would
cost the single-stage OTA its loop gain.

## Using the model

`model/misfold_ota.va` is the core (OTA, CMFB and trim DAC) as its benches see it. Compile it
with `openvaf model/misfold_ota.va` (or `make model`, into `build/model`) and load the `.osdi`
with `pre_osdi` before the netlist is read. Its ports are
`vdd vss vp vn op on vref sgn m5 m4 m3 m2 m1 m0`, and the instance parameter `vos` sets its input
offset:

    .model misfold_ota misfold_ota_model cin=525e-15 gm=0.964e-3 vlin=0.0914 fp2=140e6
    + ro=2.46e6 vk=0.754 cout=218e-15 gmcm=0.398e-3 islew=51.7e-6 tstep=0.213e-3 vlo=0.254
    + vhead=0.354 gclamp=0.609e-3 vramp=0.254
    Nota vdd 0 vp vn op on vref sgn m5 m4 m3 m2 m1 m0 misfold_ota vos=1m

| parameter | meaning | tt value |
|---|---|---|
| cin | input capacitance of each input | 525 fF |
| gm, vlin | differential transconductance (Iop - Ion)/vid and its linear range | 0.964 mS, 91.4 mV |
| fp2 | one pole on the transconductance | 140 MHz |
| ro, vk | output resistance per side, and the distance from Vref where it halves | 2.46 MOhm, 0.754 V |
| cout | the core's own output capacitance per side (your load comes on top) | 218 fF |
| gmcm, islew | CM transconductance per output and its current limit | 0.398 mS, 51.7 uA |
| tstep | input-referred trim step per code (positive codes raise V(op) - V(on)) | 0.213 mV |
| vlo, vhead, gclamp, vramp | output range from vlo to VDD - vhead, and the conductance that rises past it | 0.254 V, 0.354 V, 0.609 mS, 0.254 V |

The model bench (`benches/model.py`) takes these values at each corner from block simulations
of the OTA and CMFB schematics, with the outputs held: a DC sweep of the input for gm and vlin,
a sweep of the held outputs for ro, vk and the range, a held CM sweep for gmcm and islew, an
output admittance for cout, the input admittance at 1 MHz for cin, the transconductance against
frequency for fp2, and the output current at codes +63 and -63 for tstep. fp2 is the pole that
gives the model, driven from 1 kOhm a side, the block's fall at the crossover into cout plus
the next stage. None of them comes from the open-loop curve that it is compared with. Its file
`model_params.inc` in each corner's run folder is the `.model` line for that corner. The
model's crossover agrees with the extracted core's within 1.9 % at every corner, and its DC gain
within 0.3 dB.

The model holds the output common mode at Vref over the whole swing, so it does not show the
CM error at full swing of the table above. It has no cascode boosters: their local loops cross
at 24 to 38 MHz with at least 62.5 deg of margin in the transistors (row booster_stability,
both sides broken together in phase being the least), and their effect shows in the
transistors' input admittance and transconductance near the crossover, which the model's cin
and fp2 do not follow. The transistors' open-loop phase margin is lower than the model's. Use
the transistor netlists for stability and CM questions. In the network the model's cin counts
on the Cr side as the transistors' does (design failures, item 35).

## Design margins

These targets of the design, which are not limits, are missed in the run above: cm_settle
93.3 ns at ff_hot from VDD, Vref 0.60, against a 75 ns target, the supply 442.5 uA at tt against 430 uA, the trim range
12.80 mV at ss_cold against 13.5 mV, and dc_gain 61.5 dB at ss_hot, Vref 0.60, against
62 dB. noise_out leaves 6 % of its limit at ff_hot. At the crossing ff, 85 C, 1.08 V
the supply reaches 467 uA (`doc/crossings.md`, recorded before this network), above the
typical-only 450 uA limit. The VBS leg's PMOS is in triode at ss_cold, the folding sinks sit a
few millivolts above their saturation voltage at ff_hot, and the top sources and CMFB tails have
small margins at ss_cold, Vref 0.55. Every row that these devices serve is met. The drawn core's
supply Metal3 sits exactly at the 0.24 um spacing rule beside the signal trunks.
