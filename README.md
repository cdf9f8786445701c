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

RESULTS_TABLE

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
  50 nV/rtHz at the input; the noise row states the OTA's own noise, resistors excluded.
- The trim DAC's unit current is fixed by IREF, while the input pair's gm follows
  temperature: a code found at one temperature drifts at another (review table, DR-10).
  Re-calibrate after a temperature change.
