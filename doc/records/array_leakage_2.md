# Array Leakage, Attempt 2: a Narrower Pull-Down

The cell of attempt 1 with its pull-down narrowed from 0.60 to 0.40 um (0.40/0.13 um), access
devices 0.15/0.13 um and pull-up 0.15/0.40 um.

## 1. Runs

| Run | Conditions | Figure |
|---|---|---|
| One cell, its four bitlines held at 1.32 V, both wordlines low, ngspice transient of 50 ns, current averaged over the last 10 ns (a scratch deck, not a sign-off bench) | ff, 1.32 V, 85 C, schematic | 2.01 nA |
| `signoff sim signoff/fiedux.toml snm --corner fs`, mean minus 3 sigma of 30 samples | fs, 1.08 V, 85 C, schematic | 43 mV read SNM |

## 2. Result

The cell misses the leakage limit of 1.5 nA and the read SNM limit of 60 mV. The narrower pull-down
saves 0.43 nA, and the two access devices on the low side still pass about 0.53 nA each.
