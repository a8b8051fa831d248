# Bench times

Each figure is the time from the start of a run's ngspice (or command) to the end of its post script, read from the file times of the run folders of one whole `signoff run signoff/moomix.toml` on the 8-core development machine, on the schematic. Every ngspice run uses one thread, and the eight cores were all busy, so the times approximate the CPU time of each run.

| Bench | tt (s) | slow_cold (s) | fast_hot (s) |
|---|---|---|---|
| gain | 54 | 51 | 56 |
| s11 | 24 | 29 | 25 |
| iip3 | 58 | 56 | 64 |
| ifbw | 159 | 155 | 153 |
| power | 9 | | |
| ringdown | 6 | 8 | 7 |
| noise | 22 | 19 | 19 |
| bias_loop | 2 | 1 | 1 |
| startup | 88 | 81 | 79 |
| pdown | 308 | 307 | 305 |
| system | 209 | 216 | 206 |
| mismatch, each of 10 samples at tt | 41 to 50 | | |
| flow (no corner) | 58 | | |

The pdown bench was later made a single 5.4 us run, which took 373 to 395 s a corner in runs of its own. The whole run took about 960 CPU seconds a corner, 2,900 for the three corners, 470 for the mismatch samples and about 60 for the logic, about 57 CPU minutes in all. The spec check took 427 s of wall time, set by pdown. On a 2-core machine the same work would take about 30 minutes. The oppoint bench was added after this run and takes a few seconds a corner.
