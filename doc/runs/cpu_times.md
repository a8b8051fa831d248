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
