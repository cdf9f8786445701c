# misfold datasheet

misfold is a fully differential driver for a SAR ADC on IHP SG13G2. It amplifies a small
differential input by 2, 4, 8 or 16, holds its output common mode at your Vref, drives 1 pF per
side, recovers from the converter's sampling kick within a quarter of a microsecond, and nulls
its own input offset at power-up with a 7-bit trim. You supply 1.08 to 1.32 V, a 10 uA
reference current and a 10 MHz clock, and it runs from -40 to 85 C.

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
| load per output (cap_cmim) | | 1 | | pF |
| clock | | 10 | | MHz |

## Electrical characteristics

Every figure below comes from one run: `signoff run signoff/misfold.toml` and
`signoff run signoff/misfold_core.toml` inside `.ci/run` on a clean clone of commit 7a161e5,
2026-12-25 (12 min 27 s, an empty HOME). The corners are tt (1.20 V, 27 C), ss at 1.08 V and
ff at 1.32 V, each at -40 and 85 C, with the kit's worst-case passives at ss and best-case at
ff. "Extracted" means the drawn core extracted (capacitance only) with the bias block, trim DAC,
comparator and network as schematics; "schematic" means the OTA and CMFB schematics; "model"
means the Verilog-A model; "RTL" and "routed" are the logic's.

| parameter | limit | typ (tt) | worst | worst at | source |
|---|---|---|---|---|---|
| open-loop DC gain | >= 60 dB | 67.89 dB | 61.71 dB | ss_hot, Vref 0.60 | extracted |
| unity-gain bandwidth, 1 pF per side | >= 40 MHz | 89.1 MHz | 77.0 MHz | ss_hot, Vref 0.60 | extracted |
| CM settling to 1 mV from either rail | <= 100 ns | 75.6 ns | 93.5 ns | ss_cold, from 0 V | extracted |
| static output CM error | <= 3 mV | 1.06 mV | 2.07 mV | ff_hot, Vref 0.60 | extracted |
| offset after calibration, 30 mismatch samples | <= 3 mV | | 1.563 mV | sample 20 | extracted |
| offset before calibration, 30 samples (stretch) | <= 12 mV | | 2.888 mV | sample 18 | extracted |
| calibration time after en | <= 10 us | 3.771 us | 3.771 us | every corner | extracted |
| supply current after calibration | <= 450 uA | 442.4 uA | | tt only | extracted |
| trim step at the pins | <= 0.4 mV | 0.265 mV | 0.314 mV | ff_hot | extracted |
| trim range at the pins, smaller end | >= 12 mV | 16.58 mV | 12.80 mV | ss_cold | extracted |
| gain at the pins, whole IP after calibration | 3.90 to 4.10 | 3.958 | 3.937 | ff_hot | extracted |
| gain at the pins at +-75 mV input | 3.90 to 4.10 | 3.958 | 3.927 | ss_hot, Vref 0.60 | extracted |
| DM loop phase margin | >= 60 deg | 74.6 deg | 65.6 deg | ff_hot | extracted |
| CM loop phase margin | >= 45 deg | 76.4 deg | 74.8 deg | ff_hot | schematic |
| CM error at +-150 mV per output | <= 3 mV | 23.5 mV | 43.5 mV | ss_cold, Vref 0.55 | extracted, **not met** |
| input noise at 100 kHz (stretch) | <= 20 nV/rtHz | 26.6 nV/rtHz | 30.3 nV/rtHz | ss_hot | extracted, missed (design failures, item 33) |
| HD3 at 0.6 Vpp differential, 10 kHz (stretch) | <= -60 dBc | -103.7 dBc | -74.6 dBc | ss_hot | model |
| model's UGB error against the extracted core | <= 15 % | 1.07 % | 2.99 % | ss_hot | model |
| residual offset after calibration against a source offset of +-5 and +-10 mV | <= 3 mV | 0.189 mV | 0.339 mV | ss_cold, -10 mV | extracted |
| biases at the first decision, from their final values | <= 1 % | 0.0016 % | 0.0054 % | ss_hot | extracted |
| calibration bench failures (70 offsets) | 0 | 0 | 0 | no corner | RTL with the model |
| outputs unknown after reset | 0 | 0 | 0 | no corner | RTL, Icarus |
| route violations | 0 | 0 | 0 | the flow's run | routed |
| setup slack, slow / fast, 5 % derate | >= 0 ns | | 3.328 / 3.971 ns | slow / fast Liberty | routed |
| hold slack, slow / fast, 5 % derate | >= 0 ns | | 0.542 / 0.197 ns | slow / fast Liberty | routed |

The drawn core alone gives 61.71 to 70.73 dB of DC gain (`signoff/misfold_core.toml`, zero DRC
errors and an LVS match). The same run prints these figures, which no row holds: the step
settles to 0.1 % in 197 ns at tt (305 ns at ss_cold), the DM loop crosses at 9.95 to 12.2 MHz
with a loop gain of 77 to 144, and the CM loop crosses at 32 to 56 MHz.

## Typical performance

![Open loop](open_loop.png)

![CM settling](cm_settling.png)

![Power-up, calibration and step](main_transient.png)

![Trim DAC](trim_curve.png)

![Offsets over 30 samples](offsets.png)

`doc/plots.py` draws these from the run above (`python3 doc/plots.py RUN`, where RUN is the
run's `build/signoff/misfold` folder).

## Calibration

Hold both inputs at the source common mode, raise `en` once VDD and IREF are up, and keep it
high. The logic waits 24 clocks for the biases, takes the sign at code 0 and then the six
magnitude bits, MSB first, two clocks each. `done` rises 38 clocks (3.8 us at 10 MHz) after
`en`, and the code is held for as long as `en` stays high. After `done` the logic holds CMPEN
low, so the comparator no longer switches.

The search keeps each bit while the comparator still agrees with the sign, so it ends on the
largest correction that leaves the residual on the offset's own side. The residual is therefore
within one step (0.2 to 0.31 mV at the pins), plus the comparator's own offset referred to the
pins. Over 30 mismatch samples at tt the result is 0.06 to 1.56 mV, and in four samples the
comparator's offset outweighs the OTA's, so the search ends at code 0 (the offsets plot).

The DAC's unit current is set by IREF, while the input pair's transconductance follows
temperature, so a code found at one temperature corrects a different offset at another. A code
found at 27 C against a 10 mV source offset leaves 1.58 mV at -40 C and -1.11 mV at 85 C
(`make drift`, recorded in `doc/drift.md`). Calibrate again after a temperature change of more
than about 40 C, or whenever the system can spare 3.8 us with the inputs shorted.

## Noise of the network

The noise row states the OTA's own noise with the network's resistors excluded. The resistors
add their thermal noise: referred to the input pins, each side's Rin (150 kOhm) gives
sqrt(4 kT Rin) = 49.8 nV/rtHz and its Rf (600 kOhm) gives sqrt(4 kT Rf)/4 = 24.9 nV/rtHz, so
the network adds 79 nV/rtHz differential at 300 K (computed from 4 kT R, not simulated). This
dominates the OTA's 22 to 30 nV/rtHz. If your signal needs less, lower the network's impedance
at the cost of the load that it puts on the outputs.

## Using the model

`model/misfold_ota.va` is the core (OTA, CMFB and trim DAC) as its benches see it. Compile it
with `openvaf model/misfold_ota.va` (or `make model`, into `build/model`) and load the `.osdi`
with `pre_osdi` before the netlist is read. Its ports are
`vdd vss vp vn op on vref sgn m5 m4 m3 m2 m1 m0`, and the instance parameter `vos` sets its input
offset:

    .model misfold_ota misfold_ota_model cin=525e-15 gm=0.964e-3 vlin=0.0913 fp2=100e6
    + ro=2.58e6 vk=0.744 cout=199e-15 gmcm=0.398e-3 islew=51.7e-6 tstep=0.213e-3 vlo=0.255
    + vhead=0.355 gclamp=0.608e-3 vramp=0.255
    Nota vdd 0 vp vn op on vref sgn m5 m4 m3 m2 m1 m0 misfold_ota vos=1m

| parameter | meaning | tt value |
|---|---|---|
| cin | input capacitance of each input | 525 fF |
| gm, vlin | differential transconductance (Iop - Ion)/vid and its linear range | 0.964 mS, 91.3 mV |
| fp2 | one pole on the transconductance | 100 MHz |
| ro, vk | output resistance per side, and the distance from Vref where it halves | 2.58 MOhm, 0.744 V |
| cout | the core's own output capacitance per side (your load comes on top) | 199 fF |
| gmcm, islew | CM transconductance per output and its current limit | 0.398 mS, 51.7 uA |
| tstep | input-referred trim step per code (positive codes raise V(op) - V(on)) | 0.213 mV |
| vlo, vhead, gclamp, vramp | output range from vlo to VDD - vhead, and the conductance that rises past it | 0.255 V, 0.355 V, 0.608 mS, 0.255 V |

The model bench (`benches/model.py`) takes these values at each corner from block simulations
of the OTA and CMFB schematics, with the outputs held: a DC sweep of the input for gm and vlin,
a sweep of the held outputs for ro, vk and the range, a held CM sweep for gmcm and islew, an
output admittance for cout, the input admittance at 1 MHz for cin, the transconductance against
frequency for fp2, and the output current at codes +63 and -63 for tstep. fp2 is the pole that
gives the model, driven from 1 kOhm a side, the block's fall at the crossover into cout plus
the next stage. None of them comes from the open-loop curve that it is compared with. Its file
`model_params.inc` in each corner's run folder is the `.model` line for that corner. The
model's crossover agrees with the extracted core's within 3 % at every corner, and its DC gain
within 0.3 dB.

The model holds the output common mode at Vref over the whole swing, so it does not show the
CM error at full swing of the table above. Its cin and fp2 do not reproduce the booster loop's
ring near 50 MHz, which shows in the transistors' input admittance and transconductance, and
the transistors' open-loop phase margin is lower than the model's. Use the transistor netlists
for stability and CM questions.

## Design margins

These targets of the design, which are not limits, are missed in the run above: cm_settle
93.5 ns at ss_cold from 0 V against a 75 ns target, the supply 442.4 uA at tt against 430 uA,
the trim range 12.80 mV at ss_cold against 13.5 mV, and dc_gain 61.7 dB at ss_hot, Vref 0.60,
against 62 dB. At the crossing ff, 85 C, 1.08 V the supply reaches 467 uA (`doc/crossings.md`),
above the typical-only 450 uA limit. The VBS leg's PMOS is in triode at ss_cold, the folding
sinks sit 3 mV above their saturation voltage at ff_hot, and the top sources and CMFB tails
have small margins at ss_cold, Vref 0.55. Every row that these devices serve is met.
