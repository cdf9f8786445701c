# Drift of a trim code

The trim DAC's unit current is set by the bias reference, while the input pair's gm follows temperature. A code found at 27 C therefore corrects a different offset at -40 C and at 85 C. This record calibrates the IP at tt, 1.2 V and 27 C against an offset of the source, reads the final code, then holds that code and reads the residual offset at the pins at -40, 27 and 85 C (tt, 1.2 V, corners tt_cold, tt and tt_hot). Re-calibrate after a change of temperature.

You make the record with `python3 crossings/drift.py` from the project's root. The calibration is the whole-IP transient `mainos` (comparator and logic included). The residual comes from the DC deck `benches/drift.sp`, which holds a signed code and the source offset and prints `offset_mv`, the differential output / 4 with its sign. You can run it alone with `signoff sim crossings/misfold_crossings.toml drift --corner tt_hot --samples 0 -j 1 --at code=C --at vos=V`, with C a signed integer code and V in volts. Each parameter needs its own `--at`, because a comma makes a sweep.

## Run

Run on 2026-12-25 19:24 at commit c45d9f0 (working tree clean), without mismatch. The netlists, as signoff reported them: Schematic of misfold_bias, misfold_trimdac, misfold_cmp, misfold_fbnet.

| source offset (mV) | code found | offset after calibration (mV) | residual at -40 C (mV) | residual at 27 C (mV) | residual at 85 C (mV) |
|---|---|---|---|---|---|
| +5 | +18 | 0.189 | 0.905 | 0.189 | -0.405 |
| +10 | +37 | 0.112 | 1.583 | 0.112 | -1.109 |
| -5 | -18 | -0.189 | -0.905 | -0.189 | 0.405 |

The offset after calibration is the transient's own reading (comparator idle after DONE); the residuals are operating points at the held code, both referred to the pins.
