# Array Leakage, Attempt 3: Every NMOS at Minimum

The cell with every NMOS, pull-downs and access devices alike, at the minimum sg13_lv size of
0.15/0.13 um, and the 0.15/0.40 um pull-up.

## 1. Runs

| Run | Conditions | Figure |
|---|---|---|
| One cell, its four bitlines held at 1.32 V, both wordlines low, ngspice transient of 50 ns, current averaged over the last 10 ns (a scratch deck, not a sign-off bench) | ff, 1.32 V, 85 C, schematic | 1.77 nA |
| One minimum sg13_lv NMOS with 1.32 V across it, gate at 0 V (the same scratch deck) | ff, 1.32 V, 85 C | 0.525 nA |

## 2. Result

The cell misses the limit of 1.5 nA before any read margin is counted. In either state three NMOS
of minimum size block the full supply, and a longer device passes more (0.86 nA at 0.16 um, 1.57 nA
at 0.2 um) because of the reverse short-channel effect, so no sizing of the specified cell and idle
state reaches the limit.
