# misfold

misfold is a self-calibrating, fully differential SAR-ADC driver for IHP SG13G2, built for a
wearable biopotential and PPG chip. A PMOS-input folded-cascode OTA with a closed-loop gain
of 4 set by an rhigh ratio (Rf = 4 Rin) drives 1 pF of cap_cmim per side; its output common
mode is held at Vref (0.55 to 0.60 V) by a continuous-time CMFB whose NMOS
differential-difference pairs inject their correction current straight into the folded
branches, with no diode-connected transistor in the correction path; all biases come from a
10 uA reference current; and at power-up a StrongARM comparator and a SystemVerilog
successive-approximation search set a 7-bit sign-magnitude current trim DAC that nulls the
input offset. It runs from 1.08 to 1.32 V and from -40 to 85 C, on sg13_lv MOS, rhigh and
cap_cmim, in hand-written SPICE.

## Block diagram

```
                      Cf                     Cf
              +-------||-------+     +-------||-------+
              |     Rf=4 u     |     |     Rf=4 u     |
 INP --Rin(1u)-+---/\/\/\/\----+     +---/\/\/\/\----+-- Rin(1u)-- INN
               |               |     |               |
               +-> VN  [misfold_core: OTA + CMFB]  VP <-+
                        OP   ON  TP TN  XP XN
   OUTN (=OP) ----------+    |   ^  ^    ^  ^      OUTP (=ON)
   1 pF cmim (next stage)|   |   |  |    |  |      1 pF cmim (next stage)
                        +--> [misfold_cmp StrongARM] --CMP--> [misfold_cal SV, d_cosim]
                                   ^ CLK & CMPEN                   | SGN MAG[5:0] CMPEN DONE
               [misfold_bias] <- IREF 10 uA                        v
                 VBP VBPC VBNC VBN VBT VBS VBD ------> [misfold_trimdac] -> XP / XN
```

OUTP - OUTN = +4 (INP - INN); OUTP is the OTA's ON. The signs of every block follow one sign
table (review table, DR-7): SGN = 1 sends the trim current into XP and lowers OUTP - OUTN;
CMP = 1 when OUTP > OUTN.

| block | file | what it is |
|---|---|---|
| misfold_ota | spice/misfold_ota.spice | PMOS pair and tail, NMOS folding sinks with regulated (boosted) cascodes, PMOS cascodes and top sources |
| misfold_cmfb | spice/misfold_cmfb.spice | two NMOS DDA pairs; summed sense current split into TP/TN by a common-gate pair; reference drains held by a matched common-gate device |
| misfold_core | spice/misfold_core.spice | OTA + CMFB: the unit that will be drawn |
| misfold_bias | spice/misfold_bias.spice | every bias from IREF; replicas that hold the CM current balance |
| misfold_trimdac | spice/misfold_trimdac.spice | sign + 6 bits, CM-neutral half cells, own switch drivers (typed out by spice/gen_trimdac.py) |
| misfold_cmp | spice/misfold_cmp.spice | StrongARM + NOR SR latch; evaluates while CLK is low and CMPEN high; Q held at 0 while CMPEN is low |
| misfold_fbnet | spice/misfold_fbnet.spice | rhigh units: Rin 1, Rf 4 in series; Cf in cap_cmim |
| misfold_amp | spice/misfold_amp.spice | the whole analog IP |
| misfold_cal | rtl/misfold_cal.sv | the SAR calibration (16-clock wait, sign, six bits, DONE at 30 clocks); rtl/misfold_cal_cosim.sv wraps it for d_cosim |

## Results

Every figure below comes from one run: `signoff run signoff/misfold.toml` inside `.ci/run` on a
clean clone of commit 44170c1, 2026-12-25 (verdict SIGNOFF OPEN: all that failed is on the
pending list). Every row is judged on the schematic: the core is not drawn yet. The corners
are the specification's (tt; ss at 1.08 V, -40 and 85 C; ff at 1.32 V, -40 and 85 C); rows
with Vref run at 0.55 and 0.60 V, cm_settle from both rails; offset rows run the 30
fixed-seed mismatch samples at tt. cm_swing is the project's own row (review table, DR-13);
offset_before_trim, noise and hd3 are stretch rows, which gate nothing.

| row | limit | at tt | over the corners run: least to greatest (worst at) | netlist | status |
|---|---|---|---|---|---|
| dc_gain | >= 60 dB | 67.95 (vref=0.55), 67.27 (vref=0.6) | 61.98 to 70.89 (worst at ss_hot vref=0.6) | schematic | met on the schematic |
| ugb | >= 40 MHz | 128.1 (vref=0.55), 128.4 (vref=0.6) | 104.8 to 158.3 (worst at ss_hot vref=0.55) | schematic | met on the schematic |
| cm_settle | <= 100 ns | 35.52 (from_vdd=0 vref=0.55), 35.28 (from_vdd=0 vref=0.6), 71.98 (from_vdd=1 vref=0.55), 73.72 (from_vdd=1 vref=0.6) | 32.22 to 88.78 (worst at ff_hot from_vdd=1 vref=0.6) | schematic | met on the schematic |
| cm_static | <= 3 mV | 1.06 (vref=0.55), 1.207 (vref=0.6) | 0.8654 to 2.025 (worst at ff_hot vref=0.6) | schematic | met on the schematic |
| offset_after_cal | <= 3 mV | 0.04634 to 1.802 over the 30 samples | the mismatch samples at tt | schematic | met on the schematic |
| cal_time | <= 10 us | 2.971 | 2.971 to 2.971 (worst at tt) | schematic | met on the schematic |
| supply_current | <= 450 uA | 441.4 | tt only | schematic | met on the schematic |
| trim_step | <= 0.4 mV | 0.2656 | 0.2065 to 0.3146 (worst at ff_hot) | schematic | met on the schematic |
| trim_range | >= 12 mV | 16.62 | 12.93 to 19.61 (worst at ss_cold) | schematic | met on the schematic |
| main_tt | >= 3.9 and <= 4.1 V/V | 3.958 | tt only | schematic | met on the schematic |
| main | >= 3.9 and <= 4.1 V/V | 3.958 | 3.936 to 3.968 (worst at ff_hot) | schematic | met on the schematic |
| dm_stability | >= 60 deg | 73.11 | 62.63 to 82.28 (worst at ff_hot) | schematic | met on the schematic |
| cm_stability | >= 45 deg | 66.07 | 64.58 to 74.22 (worst at ss_cold) | schematic | met on the schematic |
| model_ugb | <= 15 % | not measured | | | not measured; pending |
| logic_bench | <= 0 | not measured | | | not measured; pending |
| logic_reset | <= 0 | not measured | | | not measured; pending |
| flow_route | <= 0 | not measured | | | not measured; pending |
| flow_setup_slow | >= 0 ns | not measured | | | not measured; pending |
| flow_hold_slow | >= 0 ns | not measured | | | not measured; pending |
| flow_setup_fast | >= 0 ns | not measured | | | not measured; pending |
| flow_hold_fast | >= 0 ns | not measured | | | not measured; pending |
| offset_before_trim | <= 12 mV (stretch) | 0.1698 to 3.729 over the 30 samples | the mismatch samples at tt | schematic | met on the schematic (stretch) |
| noise | <= 20 nV/rtHz (stretch) | 26.53 | 22.11 to 30.31 (worst at ss_hot) | schematic | missed on the schematic (stretch) |
| hd3 | <= -60 dBc (stretch) | not measured | | | not measured (stretch) |
| cm_swing | <= 3 mV | 23.45 (vref=0.55), 22.93 (vref=0.6) | 11.53 to 42.25 (worst at ss_cold vref=0.6) | schematic | missed on the schematic; pending |

Not met yet, each with its reason in `signoff/pending`: cm_swing (the CM error at +-150 mV
per output), the stretch row noise; not built yet: the model (model_ugb, hd3), the logic bench
(logic_bench, logic_reset), the flow (flow_*), and the drawn core, so no row is judged on the
extracted core yet.

## Tools this project needs

- `signoff` is the project's sign-off: `signoff run signoff/misfold.toml` runs every bench at
  every corner and holds each figure to the specification's locked limits. Its last line is
  the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that
  failed is on the pending list `signoff/pending`, which CI prints.
- ngspice 45 (with XSPICE d_cosim and its `vlnggen` script), Verilator and g++, the IHP
  SG13G2 kit under `PDK_ROOT`, python3 (the measurement tests), make.

## Set-up commands

    make main     # builds the logic, then the whole-IP transient at tt: powers up, calibrates,
                  # passes a 50 mV differential step; prints gain, done_us, offsets, idd_ua
    make check    # the project's own tests, then `signoff run` on each configuration in signoff/

`make` alone builds the calibration logic's Verilator object (`build/rtl/misfold_cal.so`).
`.ci/run` installs what it needs and runs `make check`.

## Files

`spice/` blocks · `benches/` ngspice decks, one per bench of the configuration, and the
fragments they share (`ota_config.inc`, `ip_as_used.inc`, `cal_logic.inc`, and the
measurements `loop_tian.inc` and `cm_settle.inc`) · `rtl/` SystemVerilog and its build ·
`signoff/` the configuration, the locked limits' copies, `pending` · `tests/` the
measurements' own tests (`tests/cases/`) · `docs/` review table, design failures.

## Notes for the user

- The feedback network's resistors are large (Rin 150 kOhm): Rin alone adds about
  50 nV/rtHz at the input (by hand: sqrt(4kT x 150 kOhm) at 300 K); the noise row states the OTA's own noise, resistors excluded.
- The trim DAC's unit current is fixed by IREF, while the input pair's gm follows
  temperature: a code found at one temperature drifts at another (review table, DR-10).
  Re-calibrate after a temperature change.
