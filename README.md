# misfold

misfold is a self-calibrating, fully differential SAR-ADC driver for IHP SG13G2, built for a
wearable biopotential and PPG chip. A PMOS-input folded-cascode OTA with a closed-loop gain
of 4 set by an rhigh ratio (Rf = 4 Rin) drives 1 pF of cap_cmim per side. Its output common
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
                      Cf                     Cf
              +-------||-------+     +-------||-------+
              |     Rf=4 u     |     |     Rf=4 u     |
 INP --Rin(1u)-+---/\/\/\/\----+     +---/\/\/\/\----+-- Rin(1u)-- INN
               |               |     |               |
               +-> VN  [misfold_core: OTA + CMFB]  VP <-+
                        OP   ON   XP XN  VBX
   OUTN (=OP) ----------+    |    ^  ^    ^        OUTP (=ON)
   1 pF cmim (next stage)|   |    |  |    |        1 pF cmim (next stage)
                        +--> [misfold_cmp StrongARM] --CMP--> [misfold_cal SV, d_cosim]
                                   ^ CLK & CMPEN                   | SGN MAG[5:0] CMPEN DONE
               [misfold_bias] <- IREF 10 uA                        v
                 VBP VBPC VBN VBX VBT VBS VBD ------> [misfold_trimdac] -> XP / XN
```

## Pins and signs

OUTP - OUTN = +4 (INP - INN). These signs hold in every block:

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
| INP, INN | input | analog | common mode 0.20 V, 75 mV differential at full swing |
| OUTP, OUTN | output | analog | Vref +-150 mV each, 1 pF load each |
| VREF | input | analog | 0.55 to 0.60 V, from a buffer of 1 kOhm or less |
| IREF | input | analog | 10 uA flowing into the pin from a source tied to VDD |
| CLK | input | logic | 10 MHz; the comparator evaluates while it is low |
| CMPEN | input | logic | comparator enable, changes on rising CLK edges |
| SGN, M0..M5 | input | logic | trim code, sign and magnitude |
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
clocks each. Hold both inputs at the source common mode until done rises. The trim DAC's unit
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
| misfold_fbnet | spice/misfold_fbnet.spice | rhigh units, Rin 1 and Rf 4 in series; Cf in cap_cmim |
| misfold_amp | spice/misfold_amp.spice | the whole analog IP |
| misfold_cal | rtl/misfold_cal.sv | the SAR calibration; rtl/misfold_cal_cosim.sv wraps it for d_cosim |

## Results

RESULTS_PARAGRAPH

RESULTS_TABLE

## Tools this project needs

- `signoff` is the project's sign-off. `signoff run signoff/misfold.toml` runs every bench at
  every corner and holds each figure to the specification's locked limits, and
  `signoff run signoff/misfold_core.toml` checks the drawn core (DRC, LVS, its extracted
  gain). Its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN
  means that all that failed is on the pending list `signoff/pending`, which CI prints.
- ngspice 45 with XSPICE d_cosim and its `vlnggen` script, Verilator and g++, the IHP SG13G2
  PDK under `PDK_ROOT`, KLayout's Python module (`$PYTHON_EXE`, or installed from PyPI by
  `.ci/run`), python3, make.

## Commands

    make              # the calibration logic's Verilator object and the core's GDS
    make main         # one whole-IP transient at tt, no mismatch samples
    make check        # the project's own tests, the rule script, then `signoff run` on each configuration
    make rules        # LU.b and wide-metal spacing on the drawn core
    make crossings    # outside CI: each bench at the crossings of the specification's ranges
    make drift        # outside CI: a code found at 27 C, held at -40 and 85 C

`.ci/run` installs what it needs and runs `make check`.

## Files

`spice/` blocks, `benches/` ngspice decks and the fragments they share, `rtl/` SystemVerilog,
`layout/` the core's drawing script and the rule script, `signoff/` configurations, locked
limits' copies and `pending`, `crossings/` the crossings and drift configuration and scripts,
`tests/` the project's own tests (`tests/cases/` their inputs, `tests/faults/` planted-bug
patches), `doc/` the review table, design failures, crossings and drift records, layout plot.

## Notes

- The feedback network's resistors are large (Rin 150 kOhm). Rin alone adds about
  50 nV/rtHz at the input (sqrt(4kT x 150 kOhm) at 300 K, by hand), and the noise row states
  the OTA's own noise with the resistors excluded.
- The output common mode sags by up to about 43 mV at full swing in the cold (row cm_swing,
  listed as not met). The ADC sees it as a common-mode shift of its input.
