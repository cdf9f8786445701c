# misfold

misfold is a self-calibrating, fully differential SAR-ADC driver for IHP SG13G2, built for a
wearable biopotential and PPG chip. A PMOS-input folded-cascode OTA with a closed-loop gain
of 4 set by an rhigh ratio (Rf = 4 Rin) drives 1 pF of cap_cmim per side. Two logic pins select
gains of 2, 4, 8 and 16 by lengthening Rf, and cap_cmim across Rin and every Rf segment keeps
the divider compensated, so a SAR converter's kick decays with the loop. Its output common
mode is held at Vref (0.55 to 0.60 V) by a continuous-time CMFB whose NMOS
differential-difference pairs inject their correction current straight into the folded
branches, with no diode-connected transistor in the correction path. The NMOS cascodes are
regulated by small PMOS-input boosters that hold the folding nodes at a reference tracking
the sinks' Vdsat. All biases come from a 10 uA reference current. At power-up a StrongARM
comparator and a SystemVerilog successive-approximation search set a 7-bit sign-magnitude
current trim DAC that nulls the input offset. The IP runs from 1.08 to 1.32 V and from -40
to 85 C, on sg13_lv MOS, rhigh and cap_cmim, in hand-written SPICE. The OTA and CMFB are
drawn as one core by a klayout.db script and judged extracted.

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
   1 pF cmim (next stage)|   |    |  |    |        1 pF cmim (next stage)
                        +--> [misfold_cmp StrongARM] --CMP--> [misfold_cal SV, d_cosim]
                                   ^ CLK & CMPEN                   | SGN MAG[5:0] CMPEN DONE
               [misfold_bias] <- IREF 10 uA                        v
                 VBP VBPC VBN VBX VBT VBS VBD ------> [misfold_trimdac] -> XP / XN
```

## Pins and signs

OUTP - OUTN = +G (INP - INN), G = 4 at G1 G0 = 01. These signs hold in every block:

| net | sign |
|---|---|
| OTA | OP - ON = A (VP - VN); OUTP is the OTA's ON, OUTN its OP |
| network | INP to VN through Rin, OP to VN through Rf; INN to VP, ON to VP |
| trim DAC | SGN = 1 sends the magnitude current into XP, which lowers OUTP - OUTN |
| comparator | CMP = 1 when OUTP > OUTN |
| SAR | at code 0, SGN takes CMP; each magnitude bit, MSB first, is kept while CMP still equals SGN |

misfold_amp, the analog IP:

| pin | direction | domain | range |
|---|---|---|---|
| VDD, VSS | supply | | 1.08 to 1.32 V |
| INP, INN | input | analog | common mode 0.20 V, 300 mV / G differential at full swing (75 mV at gain 4) |
| OUTP, OUTN | output | analog | Vref +-150 mV each, 1 pF load each |
| VREF | input | analog | 0.55 to 0.60 V, from a buffer of 1 kOhm or less |
| IREF | input | analog | 10 uA flowing into the pin from a source tied to VDD |
| CLK | input | logic | 10 MHz; the comparator evaluates while it is low |
| CMPEN | input | logic | comparator enable, changes on rising CLK edges |
| SGN, M0..M5 | input | logic | trim code, sign and magnitude |
| G1, G0 | input | logic | gain step: 00, 01, 10, 11 for 2, 4, 8, 16 |
| CMP | output | logic | comparator decision, held between evaluations |

misfold_cal, the calibration logic (rtl/misfold_cal.sv):

| pin | direction | meaning |
|---|---|---|
| clk | input | the 10 MHz clock |
| rst_n | input | asynchronous reset, active low |
| en | input | start; raise it once VDD is up, hold it to keep the code |
| cmp | input | CMP of misfold_amp |
| sgn, mag[5:0] | output | trim code to SGN, M5..M0 |
| cmpen | output | to CMPEN |
| done | output | the code is final, 38 clocks (3.8 us) after en rises |

The logic waits 24 clocks for the biases, then takes the sign and six magnitude bits at two
clocks each. Hold both inputs at the source common mode until done rises, and calibrate at the
gain step that you use. The trim DAC's unit
current is fixed by IREF while the input pair's gm follows temperature, so a code found at
one temperature drifts at another (`make drift` records how far): calibrate again after a
temperature change.

## Blocks

| block | file | what it is |
|---|---|---|
| misfold_ota | spice/misfold_ota.spice | PMOS pair and tail, NMOS folding sinks with regulated cascodes and their boosters, PMOS cascodes and top sources |
| misfold_cmfb | spice/misfold_cmfb.spice | two NMOS DDA pairs; the summed sense current split into TP/TN by a common-gate pair; reference drains held by a matched common-gate device; the branch replica of the CM balance |
| misfold_core | spice/misfold_core.spice | OTA + CMFB, drawn by layout/core.py |
| misfold_bias | spice/misfold_bias.spice | every bias from IREF, replicas that hold the CM balance, VBX |
| misfold_trimdac | spice/misfold_trimdac.spice | sign + 6 bits, CM-neutral half cells, own switch drivers (typed out by spice/gen_trimdac.py) |
| misfold_cmp | spice/misfold_cmp.spice | StrongARM and a NOR SR latch held reset while CMPEN is low |
| misfold_fbnet | spice/misfold_fbnet.spice | rhigh units, Rin 1 and an Rf ladder of 2, 2, 4 and 8 with cap_cmim across each segment and Cr across Rin; NMOS tap switches and their CMOS decoder |
| misfold_amp | spice/misfold_amp.spice | the whole analog IP |
| misfold_cal | rtl/misfold_cal.sv | the SAR calibration; rtl/misfold_cal_cosim.sv wraps it for d_cosim |
| misfold_ota_model | model/misfold_ota.va | Verilog-A model of the core and its trim input, fitted at each corner by the model bench |

## Results

Every figure below comes from one run: `signoff run signoff/misfold.toml` and
`signoff run signoff/misfold_core.toml` inside `.ci/run` on a clean clone of commit a40bc23,
2026-12-26 (verdicts SIGNOFF OPEN for the IP, all that failed being on the pending list, and
SIGNOFF PASS for the drawn core; 23 min 45 s in all, with an empty HOME). The datasheet
(`doc/datasheet.md`) takes its tables and plots from the same run. The OTA and CMFB are
simulated as the drawn core, extracted (capacitance only); the bias block, trim DAC, comparator
and network are their schematics, which is why signoff prints "on the schematic" beside each
row. cmloop and booster break their loops inside a copy of the extracted core, by moving only
the gates of the sense devices or of the cascodes to the break. The model bench takes the
model's parameters from the OTA and CMFB schematics (with the drawn core's wiring capacitance
on its ports) and compares the model with the extracted core; the logic and flow rows have no
analog corner. The corners are the specification's (tt; ss at 1.08 V, -40 and 85 C; ff at
1.32 V, -40 and 85 C). Rows with Vref run at 0.55 and 0.60 V, cm_settle from both rails, the
offset rows over 30 fixed-seed mismatch samples at tt, and every row at gain 4 except the two
that name the steps. gain_swing, bias_settle, cal_source_offset, cm_swing, booster_stability,
noise_out, kick_settle, gain_steps and dm_stability_steps are the project's own rows;
offset_before_trim, noise and hd3 are stretch rows, which gate nothing.

| row | limit | at tt | over the corners: least to greatest (worst at) | netlist | status |
|---|---|---|---|---|---|
| dc_gain | >= 60 dB | 67.48 (Vref 0.55), 66.90 (0.60) | 61.52 to 70.23 (ss_hot, Vref 0.60) | extracted core | met |
| core_dc_gain | >= 60 dB | 67.48 (Vref 0.55), 66.90 (0.60) | 61.52 to 70.23 (ss_hot, Vref 0.60) | extracted core alone | met |
| ugb | >= 40 MHz | 97.2 (Vref 0.55), 97.0 (0.60) | 80.5 to 118.6 (ss_hot, Vref 0.60) | extracted core | met |
| cm_settle, to 1 mV of Vref from either rail | <= 100 ns | 43.5 / 51.4 from 0 V, 75.6 / 77.5 from VDD (Vref 0.55 / 0.60) | 39.5 to 93.3 (ff_hot, from VDD, Vref 0.60) | extracted core without the network (as the open-loop rows) | met |
| cm_static | <= 3 mV | 1.07 (Vref 0.55), 1.22 (0.60) | 0.84 to 2.08 (ff_hot, Vref 0.60) | extracted core | met |
| offset_after_cal | <= 3 mV | 0.014 to 1.767 over the 30 samples | the samples at tt | extracted core | met |
| cal_time | <= 10 us | 3.771 | 3.771 at every corner | extracted core | met |
| supply_current | <= 450 uA | 442.5 | tt only | extracted core | met |
| trim_step | <= 0.4 mV | 0.265 | 0.204 to 0.315 (ff_hot) | extracted core | met |
| trim_range | >= 12 mV | 16.58 | 12.80 to 19.70 (ss_cold) | extracted core | met |
| main_tt | 3.90 to 4.10 V/V | 3.954 | tt only | extracted core | met |
| main | 3.90 to 4.10 V/V | 3.954 | 3.937 to 3.960 (ff_hot) | extracted core | met |
| dm_stability | >= 60 deg | 102.7 | 100.2 to 105.3 (ff_hot) | extracted core | met |
| cm_stability | >= 45 deg | 84.9 | 83.8 to 86.2 (ff_hot) | extracted core | met |
| gain_swing | 3.90 to 4.10 V/V | 3.959 (Vref 0.55), 3.958 (0.60) | 3.928 to 3.971 (ss_hot, Vref 0.60) | extracted core | met |
| bias_settle | <= 1 % | 0.0021 | 0.0021 to 0.0062 (ss_cold) | extracted core | met |
| cal_source_offset | <= 3 mV | 0.095 to 0.184 (-10 to +10 mV at the source) | 0.047 to 0.184 (tt, +5 mV) | extracted core | met |
| booster_stability | >= 45 deg | 64.4 | 62.5 to 67.5 (ff_cold) | extracted core | met |
| noise_out | <= 400 uV rms | 330.5 (Vref 0.55), 330.1 (0.60) | 281.4 to 375.2 (ff_hot, Vref 0.55) | extracted core | met |
| kick_settle | <= 250 ns | 132.7 (Vref 0.55), 132.6 (0.60) | 102.0 to 167.2 (ss_hot, Vref 0.55) | extracted core | met |
| gain_steps | <= 2.5 % | 1.10, 1.04, 1.14, 1.44 (gains 2, 4, 8, 16) | 0.76 to 1.98 (ss_hot, gain 16) | extracted core | met |
| dm_stability_steps | >= 60 deg | 104.3, 102.7, 100.1, 98.1 (gains 2, 4, 8, 16) | 96.6 to 107.0 (ff_hot, gain 16) | extracted core | met |
| cm_swing | <= 3 mV | 23.49 (Vref 0.55), 22.97 (0.60) | 11.65 to 43.49 (ss_cold, Vref 0.55) | extracted core | missed, pending |
| model_ugb | <= 15 % | 0.06 | 0.03 to 1.88 (ff_cold) | model against the extracted core | met |
| logic_bench | <= 0 | 0 of 70 offsets | no corner (RTL) | RTL under d_cosim, model | met |
| logic_reset | <= 0 | 0 | no corner (RTL) | RTL in Icarus | met |
| flow_route | <= 0 | 0 | the flow's own run | routed | met |
| flow_setup_slow, flow_setup_fast | >= 0 ns | | 3.328, 3.971 | routed, OpenSTA, 5 % derate | met |
| flow_hold_slow, flow_hold_fast | >= 0 ns | | 0.542, 0.197 | routed, OpenSTA, 5 % derate | met |
| offset_before_trim | <= 12 mV (stretch) | 0.089 to 3.017 over the 30 samples | the samples at tt | extracted core | met (stretch) |
| noise | <= 20 nV/rtHz (stretch) | 26.88 | 22.50 to 30.66 (ss_hot) | extracted core | missed (stretch) |
| hd3 | <= -60 dBc (stretch) | -103.5 | -142.9 to -74.6 (ss_hot) | model | met (stretch) |

### Gain steps

| G1 G0 | gain | Rin | Rf | Cf | Cr | full-scale input (differential) | output noise, tt (worst) | kick to 0.3 mV, tt (worst) |
|---|---|---|---|---|---|---|---|---|
| 00 | 2 | 150 kOhm | 300 kOhm | 3.0 pF | 5.15 pF | +-150 mV | 217 uV (246, ff_hot) | 97 ns (122, ss_hot) |
| 01 | 4 | 150 kOhm | 600 kOhm | 1.5 pF | 5.15 pF | +-75 mV | 330 uV (375, ff_hot) | 133 ns (167, ss_hot) |
| 10 | 8 | 150 kOhm | 1.2 MOhm | 0.77 pF | 5.15 pF | +-37.5 mV | 547 uV (618, ff_hot) | 201 ns (262, ss_hot) |
| 11 | 16 | 150 kOhm | 2.4 MOhm | 0.41 pF | 5.15 pF | +-18.75 mV | 945 uV (1063, ff_hot) | 350 ns (518, ss_hot) |

Noise is the differential output noise from 1 Hz to 1 GHz at Vref 0.55 V, and the kick is the
recovery from a 1 pF hold capacitor per side at the opposite full scale; only gain 4 is held
to a limit (noise_out, kick_settle), the other steps are printed by the same benches
(`noiseout.noise_gN_uv`, `kick.kick_gN_ns`).

The same run prints these figures, which no row holds:

| figure | at tt | over the corners (worst at) |
|---|---|---|
| DM loop crossover (`dmloop.ugf_mhz`) | 13.6 MHz | 10.8 to 17.9 MHz |
| DM loop gain at 10 Hz (`dmloop.loop_gain`) | 111.3 | 76.6 to 142.2 (ff_hot) |
| CM loop crossover (`cmloop.ugf_mhz`) | 24.9 MHz | 19.1 to 33.5 MHz (ss_hot) |
| CM error at the CM loop's operating point (`cmloop.cm_op_err_mv`) | -1.07 mV | -0.84 to -1.77 mV (ff_hot) |
| boosters' crossover, both sides in phase and in antiphase (`booster.ugf_cm_mhz`, `booster.ugf_dm_mhz`) | 26.0 and 33.9 MHz | 24.2 to 27.9 and 31.6 to 37.8 MHz |
| current that the source sinks per pin at 0.20 V (`cmdc.source_sink_ua`) | 0.46 uA (Vref 0.55), 0.53 (0.60) | 0.32 to 0.81 uA (ff_hot, Vref 0.60) |
| comparator's last decision after CLK falls (`main.cmp_last_ns`) | 1.64 ns | 1.11 to 2.43 ns (ss_hot) |

`main` also prints step settling times (`main.settle_step_1pct_ns`, `main.settle_step_ns`), but
they are timed against the output 4.4 us after the step, and at ss_cold a 50 mV step at the pins
is not within 0.1 % of its settled value then (a scratch deck at gain 4 with the settled value
read 13.5 to 14 us after the step, not a CI bench), so they are not given here. The step's slow
settling is the input's doublet (see the notes below), not the loop's.

## Planted faults

Each is a patch in `tests/faults/` that signoff applies to a copy of the project; the row named
must then fail, and in the run above each did.

| patch | slip | caught by |
|---|---|---|
| `fbnet_missing_unit.patch` | one Rf unit left out of the network's N side below tap T4, so the N side has a gain near 3 at gain 4 | main_tt |
| `ota_cascode_width.patch` | the OTA schematic's NMOS cascodes 3 um wide instead of 30 um, the core not redrawn (the model's parameters move) | model_ugb |
| `layout_dummy_side.patch` | the core's end dummies drawn on the wrong strips | LVS of the drawn core |
| `cal_bit_polarity.patch` | the SAR drops a bit on CMP alone, not on CMP differing from SGN | logic_bench |

## Tools this project needs

- `signoff` is the project's sign-off. `signoff run signoff/misfold.toml` runs every bench at
  every corner and holds each figure to the specification's locked limits, and
  `signoff run signoff/misfold_core.toml` checks the drawn core (DRC, LVS, its extracted
  gain). Its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN
  means that all that failed is on the pending list `signoff/pending`, which CI prints.
- ngspice 45 with XSPICE d_cosim and its `vlnggen` script, Verilator and g++, the IHP SG13G2
  PDK under `PDK_ROOT`, KLayout's Python module (`$PYTHON_EXE`; `.ci/run` adds klayout from
  PyPI to the project's virtual environment when that Python lacks it), python3 with venv, and
  make. numpy and scipy come from PyPI into the virtual environment `build/venv`, which
  `make venv` makes and every bench's post script, command bench and test runs in.
- OpenVAF, which compiles the Verilog-A model, and Icarus Verilog (`iverilog`, `vvp`), which runs
  the logic's reset test.
- The OpenROAD flow scripts under `FLOW_HOME` (default `/opt/orfs/flow`) with Yosys and its
  built-in slang front end, OpenROAD and OpenSTA (`sta`).
- matplotlib, only for `doc/plots.py`, which draws the datasheet's plots and is not run in CI
  (`build/venv/bin/pip install matplotlib`).

## Commands

In a fresh clone, either of these works as the first command:

    make main         # the virtual environment, the logic, the core's GDS, then one whole-IP transient at tt
    bash .ci/run      # installs what it needs, then the whole check as CI runs it

The other targets:

    make              # the virtual environment, the logic's Verilator object, the core's GDS and the model's OSDI
    make check        # the project's own tests, the rule script, then `signoff run` on each configuration
    make tests        # the measurement, model and layout-rule tests alone
    make rules        # LU.b, wide-metal spacing and the tie bars' resistance to their pins on the drawn core
    make crossings    # outside CI: each bench at the crossings of the specification's ranges
    make drift        # outside CI: a code found at 27 C, held at -40 and 85 C

The crossings and drift records in `doc/` were made on commit c45d9f0, before the compensated
network, the boosters' change and the strapped supply; they have not been run again since.

`.ci/run` installs what it needs and runs `make check`.

## Files

`spice/` blocks, `benches/` ngspice decks, the fragments they share and the command benches
(`model.py`, `logic.py`, `cmloop.py`, `booster.py` with their decks), `measure/` the Python
scripts that read each deck's raw file and print its figures (each bench's `post`), and
`loopbreak.py`, which copies the extracted core with a loop broken for `cmloop` and `booster`, `model/` the Verilog-A model,
`rtl/` SystemVerilog, `flow/` the OpenROAD flow's configuration and its script, `layout/` the
core's drawing script and the rule script, `signoff/` configurations, locked limits' copies and
`pending`, `crossings/` the crossings and drift configuration and scripts, `tests/` the
project's own tests (`tests/cases/` their inputs, `tests/faults/` planted-bug patches), `doc/`
the datasheet and its plots (drawn by `doc/plots.py`), the review table, design failures,
crossings and drift records.

## Notes

- The feedback network's resistors are large (Rin 150 kOhm), because the single-stage OTA
  needs them for its loop gain. Their thermal noise is held to about 10 kT/Cf at the output
  by the network's capacitors; the specification's noise row states the OTA's own noise with
  the resistors excluded, and the project's row noise_out the whole output noise.
- The network is balanced for the loop, with the OTA's input capacitance counted on the Cr
  side, so the signal path from the pins is Cr/Cf = 3.43 at high frequency and 4 at DC: a step
  at the pins settles in two parts, the loop's few tens of nanoseconds and a 14 % part with a
  time constant of 0.9 us at tt, longer at the slow, cold corner. A kick at the outputs, which
  the divider sees through the loop, has no such part.
- With the network in place the output common mode settles more slowly than in the cm_settle
  row, and to the static error of the cm_static row, not to Vref.
- The output common mode sags by up to 43.5 mV at full swing at ss_cold (row cm_swing in
  the run above, listed as not met). The ADC sees it as a common-mode shift of its input.
