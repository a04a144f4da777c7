# Weak-state probe

Made by `make weak-state` at commit 2a7991a, from `signoff sim bench/records.toml weak_state --corner tt,slow_cold,fast_hot --schematic --samples 0 -j 2`. The 1.2 V setting, nominal sample.

The bench first finds the normal state and takes the bound from its VM and from the share of the X leg current that flows in R2. That share comes from X forced from the bench with the blocks powered down, once at its normal value and once at 0.1 V, as in the `margins` bench. It then releases the bias and the EA from power-down with the core's start-up held off, while the EA sees Y through a gain of 1.1 and an offset of 4% of the normal X. That holds the loop near 40% of the normal X with the pnps still off, and VM there is compared with the bound. Both states come from the same run, so from the same sample.

| corner | normal VM (V) | bound (V) | weak X (V) | weak Q1 (nA) | weak VM (V) | VCMP (V) | VM under the bound (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.050 | 0.593 | 0.277 | 0.000287 | 0.237 | 0.765 | 356 |
| slow_cold | 1.049 | 0.694 | 0.324 | 0.000823 | 0.278 | 0.851 | 416 |
| fast_hot | 1.043 | 0.435 | 0.215 | 0.529 | 0.184 | 0.640 | 251 |
