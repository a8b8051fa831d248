# Input compression

The input 1 dB compression point is the available input power at which the conversion gain at the 2 MHz IF falls 1 dB below its value at -40 dBm. It is read from the gain bench on the transistors, swept in input power at each corner, and interpolated linearly in dB between the two points around the crossing. The model's point is found the same way in its own single-tone sweep.

## Run

| Item | Value |
|---|---|
| Command | `make compression` |
| Commit | 2766505, with only documents changed in the work tree |
| Transistor runs | `signoff sim signoff/moomix.toml gain --corner tt,slow_cold,fast_hot --at prf1=-40,-25,-20,-15,-12,-10,-8,-6,-4 -j 3 --out build/curves/compression` |
| Circuit | mix_core from its extracted layout and mix_bias from its extracted layout, with the top, the coils and the route loads as schematics |
| Model | `model/sweep.py power` with the model bench's parameters from the same core, build/model/power_tt.csv, build/model/power_slow_cold.csv, build/model/power_fast_hot.csv |

You can repeat every figure here with `make compression`, which writes this record again.

## Input 1 dB compression point

| Corner | Gain at -40 dBm (dB) | Transistor P1dB (dBm) | Model P1dB (dBm) | Model less transistor (dB) |
|---|---|---|---|---|
| tt | 11.65 | -9.6 | -9.3 | +0.2 |
| slow_cold | 11.52 | -7.9 | -7.1 | +0.8 |
| fast_hot | 12.15 | -11.1 | -11.8 | -0.7 |

## Conversion gain against input power

| Input power (dBm) | tt (dB) | slow_cold (dB) | fast_hot (dB) |
|---|---|---|---|
| -40 | 11.65 | 11.52 | 12.15 |
| -25 | 11.63 | 11.52 | 12.12 |
| -20 | 11.58 | 11.48 | 12.05 |
| -15 | 11.43 | 11.37 | 11.81 |
| -12 | 11.17 | 11.22 | 11.41 |
| -10 | 10.80 | 11.01 | 10.85 |
| -8 | 10.12 | 10.55 | 9.90 |
| -6 | 9.08 | 9.78 | 8.54 |
| -4 | 7.82 | 8.75 | 6.91 |

## Measurement checks

Each row is the first point past the 1 dB compression point at its corner. The harmonics are those of the 2 MHz differential IF, read in the gain window, against its fundamental. The drift is the change of the IF common mode from the first to the last 100 ns of the window, and the common mode at -40 dBm is given beside it.

| Corner | Point (dBm) | 2nd harmonic (dBc) | 3rd harmonic (dBc) | IF common mode (V) | At -40 dBm (V) | Drift (mV) |
|---|---|---|---|---|---|---|
| tt | -8 | -58.6 | -28.0 | 0.255 | 0.250 | -8.6 |
| slow_cold | -6 | -52.6 | -25.9 | 0.306 | 0.297 | -14.6 |
| fast_hot | -10 | -68.5 | -31.5 | 0.219 | 0.215 | -4.8 |
