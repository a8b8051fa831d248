# Conversion gain against LO drive

The LO drives the quad gates through their coupling capacitors from a differential square wave with 30 ps edges behind 50 ohm per side. The amplitude below is the peak of each side's source (the rig's lo_amp), so the differential swing is twice that, and the specified drive is 0.4 V. The gain is read from the gain bench on the transistors at -40 dBm and a 2 MHz IF.

## Run

| Item | Value |
|---|---|
| Command | `make lo-drive` |
| Commit | 2766505, with only documents changed in the work tree |
| Transistor runs | `signoff sim signoff/moomix.toml gain --corner tt,slow_cold,fast_hot --at lo_amp=0.2,0.3,0.4,0.5,0.6 -j 2 --out build/curves/lo_drive` |
| Circuit | mix_core from its extracted layout and mix_bias from its extracted layout, with the top, the coils and the route loads as schematics |

You can repeat every figure here with `make lo-drive`, which writes this record again.

## Conversion gain

| LO amplitude, peak per side (V) | tt (dB) | slow_cold (dB) | fast_hot (dB) |
|---|---|---|---|
| 0.2 | 10.41 | 10.82 | 10.05 |
| 0.3 | 11.41 | 11.39 | 11.73 |
| 0.4 | 11.65 | 11.52 | 12.15 |
| 0.5 | 11.75 | 11.57 | 12.32 |
| 0.6 | 11.81 | 11.60 | 12.42 |

## Change from the gain at 0.4 V

| LO amplitude, peak per side (V) | tt (dB) | slow_cold (dB) | fast_hot (dB) |
|---|---|---|---|
| 0.2 | -1.24 | -0.70 | -2.10 |
| 0.3 | -0.24 | -0.13 | -0.42 |
| 0.4 | +0.00 | +0.00 | +0.00 |
| 0.5 | +0.10 | +0.05 | +0.17 |
| 0.6 | +0.16 | +0.08 | +0.26 |
