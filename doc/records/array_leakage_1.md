# Array Leakage, Attempt 1: the Cell Kept

The cell has a 0.60/0.13 um pull-down, 0.15/0.13 um access devices and a 0.15/0.40 um pull-up on
sg13_lv devices (the pull-down was later widened to 0.66 um for read SNM at the crossings).

## 1. Runs

| Run | Conditions | Figure |
|---|---|---|
| One cell, its four bitlines held at 1.32 V, both wordlines low, ngspice transient of 50 ns, current averaged over the last 10 ns (a scratch deck, not a sign-off bench) | ff, 1.32 V, 85 C, schematic | 2.44 nA |
| `signoff sim signoff/fiedux.toml leak --corner ff`, mean I(VDDARRAY) / 256 from 190 to 200 ns | ff, 1.32 V, 85 C, schematic | 2.65 nA a bit |
| `signoff sim signoff/fiedux.toml snm --corner fs`, mean minus 3 sigma of 30 samples | fs, 1.08 V, 85 C, schematic | 78 mV read SNM |

## 2. Result

The cell misses the limit of 1.5 nA a bit. The two access devices on its low side each pass about
0.53 nA from their precharged bitlines, and the pull-down holds the full supply off as well.
