# Active power at every corner

The power bench runs the macro with the LO at 2.43 GHz and no RF, and averages the supply power over 50 ns of whole LO periods after a 9.5 ns start. The specification bounds the active power at tt only, and the other corners are given for your supply budget.

## Run

| Item | Value |
|---|---|
| Command | `make power-corners` |
| Commit | 2766505, with only documents changed in the work tree |
| Transistor runs | `signoff sim signoff/moomix.toml power --corner tt,slow_cold,fast_hot -j 3 --out build/curves/power` |
| Circuit | mix_core from its extracted layout and mix_bias from its extracted layout, with the top, the coils and the route loads as schematics |

You can repeat every figure here with `make power-corners`, which writes this record again.

## Figures

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Process | tt | ss | ff |
| Supply (V) | 1.5 | 1.42 | 1.58 |
| Temperature (C) | 25 | -40 | 85 |
| Active power (mW) | 8.23 | 6.78 | 11.25 |
| Supply current (mA) | 5.49 | 4.77 | 7.12 |
| IF DC level, mean of both sides (V) | 0.263 | 0.315 | 0.224 |
| Tail headroom, VDDA less SP (V) | 0.392 | 0.380 | 0.424 |
