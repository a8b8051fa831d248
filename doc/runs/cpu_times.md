# Bench times

Each figure is the time from the start of a run's ngspice (or command) to the end of its post script, read from the file times of the run folders of one whole `signoff run signoff/moomix.toml` on the 8-core development machine. The core was simulated as its drawn layout's extraction with merged fingers, and the bias, the top and the sequencer's cells as schematics. Every ngspice run uses one thread, and the eight cores were busy for most of the run, so the times approximate the CPU time of each run.

| Bench | tt (s) | slow_cold (s) | fast_hot (s) |
|---|---|---|---|
| oppoint | 1 | 1 | 1 |
| oppoint, each of 10 mismatch samples at slow_cold | 1 to 3 | | |
| gain | 157 | 162 | 156 |
| s11 | 100 | 102 | 103 |
| iip3 | 187 | 174 | 165 |
| ifbw | 511 | 504 | 531 |
| power | 26 | | |
| ringdown | 18 | 28 | 21 |
| noise | 70 | 68 | 55 |
| bias_loop | 4 | 6 | 4 |
| startup | 93 | 97 | 102 |
| pdown | 843 | 788 | 808 |
| system | 437 | 427 | 349 |
| reenable | 528 | 529 | 564 |
| mismatch, each of 10 samples at tt | 114 to 147 | | |
| flow (no corner) | 186 | | |

The spec check took 1,621 s of wall time and about 128 CPU minutes. After this run, three benches were changed to shorten CI. ifbw and mismatch now take a 4 ps time step instead of 2 ps, which halved ifbw to 125 s at slow_cold in a run of its own (176.67 MHz against 176.73 MHz). The iip3 window moved from 100 to 300 ns to 300 to 500 ns, because the tail-gate filter was still settling in the earlier window, and that run now takes 144 to 159 s in runs of its own. pdown's LO bursts now start exactly on the EN edges, with no change of run time (398 to 409 s in runs of their own). On a 2-core machine the whole check would take about 65 minutes, within CI's limit but over the 30-minute aim.

## First extraction

Right after the first cut of the core was drawn (240 um tails and 60 um switches, 164 extracted devices), one gain run and one pdown run at tt were timed on Magic's extraction with one device per finger, through a scratch copy of signoff/moomix.toml. The gain run took 330 s against about 54 s on the schematic, and the pdown run (then with the LO running from the first EN fall to the end) did not finish within signoff's 30 minutes. The same gain deck, run directly in ngspice on the per-finger netlist and on the same netlist with its fingers merged, took 251 s and 72 s and read 11.72 dB and 11.66 dB. The mixer's benches have simulated the merged extraction since.

## Release run with the model

The release run of commit db863d3 (`signoff run signoff/moomix.toml --release` on a clean clone, on the 8-core development machine, with nothing else running) took 1,675 s for its spec check, the planted faults aside. The times below were read the same way, from the file times of its run folders, and the eight cores were busy for most of the run.

| Bench | tt (s) | slow_cold (s) | fast_hot (s) |
|---|---|---|---|
| model (block runs, transistor gain, model benches) | 233 | 238 | 239 |
| seqbench (block runs at tt, then Icarus) | 107 | | |
| pdown (the macro's transient, then the gate netlist's operating point) | 789 | 722 | 790 |
| bias_pdown | 2 | 2 | 1 |
| leakage, gate netlist included | 54 | 56 | 55 |
| gain | 130 | 132 | 130 |
| s11, swept from 2.2 to 2.7 GHz | 88 | 95 | 91 |
| iip3 | 225 | 225 | 227 |
| ifbw | 216 | 215 | 209 |
| system | 351 | 306 | 387 |
| reenable | 729 | 464 | 681 |
| startup | 78 | 75 | 79 |
| noise | 56 | 57 | 55 |

## Both blocks drawn

These times come from the CI script (`CI=true bash .ci/run`) on a clean clone of commit 2766505 on the 8-core development machine, with nothing else running. The core and the bias were both simulated as their merged extractions. The bench times were read from the file times of the run folders of moomix's spec check, as above, and the eight cores were busy for most of it.

| Step | Time |
|---|---|
| Whole CI script | 30 min 36 s wall, 152 CPU minutes |
| Package install, `make clean` and `make all` (both blocks drawn and extracted) | about 1 min |
| pytest, 266 tests | 127 s |
| signoff/mix_bias.toml (DRC, LVS, pex, bias_startup at three corners) | under 30 s |
| signoff/mix_core.toml (DRC, LVS, pex, core_s11 at three corners, layout fault) | under 40 s |
| signoff/moomix.toml, spec check | 1,189 s |
| signoff/moomix.toml, four planted faults with their redraws | 455 s |

| Bench | tt (s) | slow_cold (s) | fast_hot (s) |
|---|---|---|---|
| pdown | 640 | 529 | 653 |
| reenable, 10 ps step | 332 | 316 | 332 |
| model | 226 | 227 | 289 |
| system | 289 | 254 | 266 |
| iip3 | 224 | 226 | 210 |
| ifbw | 190 | 216 | 207 |
| gain | 117 | 115 | 121 |
| s11 | 93 | 83 | 75 |
| noise | 59 | 66 | 55 |
| startup | 55 | 43 | 62 |
| leakage | 44 | 42 | 50 |
| power | 22 | | |
| ringdown | 14 | 17 | 21 |
| bias_loop, bias_pdown, oppoint | 1 to 4 | 1 to 4 | 1 to 4 |
| mismatch, each of 10 samples at tt | 67 to 88 | | |
| seqbench (no corner) | 131 | | |
| flow (no corner) | 127 | | |

The re-enable run took a 4 ps step before this run and about 530 to 730 s a corner. It now takes the 10 ps step of the system bench, and its gain at tt read 11.639 dB against 11.63 dB with 4 ps. Drawing the bias added about 40% to a power run at tt, one device a finger (35 s against 25 s), which is why the mixer's benches simulate its merged extraction. The whole CI script is 36 s over its 30-minute aim. The spec check is bound by CPU time (152 CPU minutes on 8 cores), and pdown's LO bursts, at about 30 CPU minutes over its three corners, are the largest share left to shorten.
