# Release runs

Both configurations were signed off with the release bars, once each, outside CI, on a clean clone of commit db863d3 with the lock's folder copied beside it. The clone was built with `make all` first, and nothing else ran on the 8-core development machine during the moomix run.

```
signoff run signoff/mix_core.toml --release
signoff run signoff/moomix.toml --release
```

| Configuration | Checks | Time | Last line |
|---|---|---|---|
| signoff/mix_core.toml | pex, lvs, spec (3 items), drc, faults (1), lock | about 1 minute | SIGNOFF PASS mix_core: 6 passed; not applicable: lef, rebuilt, goals |
| signoff/moomix.toml | spec (29 items, 1,675 s), faults (4, 310 s), lock | about 34 minutes | SIGNOFF PASS moomix: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals |

The pending list was empty, and no row of either configuration stood out of reach. The stretch rows were printed and gated nothing: s11_stretch was met at -20.3 dB worst (fast_hot), nf_dsb at 10.9 dB worst (slow_cold), and the untrimmed IF offset and LO feedthrough spanned -7.8 to 1.4 mV and -83.2 to -74.2 dBm over 10 samples at tt.

An earlier release run of moomix, on commit 336b59d, ended in SIGNOFF FAIL. Its spec check passed all 29 items, but the fault that draws the multiplier resistor 2.5 times too long stopped the model bench at tt and slow_cold instead of failing model_conv_gain, because the model refused the expanding Gm stage that the fault leaves. Commit db863d3 mended the model (the design failure notes describe it), and the run above followed. The mix_core release run passed on both commits.
