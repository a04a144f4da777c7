# VREF spread by device group

Made by `make mismatch-groups` at commit 2a7991a. The `dc` bench at tt (1.2 V setting, schematic) was taken from `signoff sim signoff/charm.toml dc --corner tt --schematic --samples 2` and rerun with 30 seeds for each group, on copies of the kit's model cells for the 5 V MOSFETs, `res_high_po` and the pnp in which the mismatch term is scaled by a switch on each instance. Only one group's switch is on in each run, so a seed gives every group the draw it has in the full sample.

| group | instances | sigma of vref_error_pct | share of the variance |
|---|---:|---:|---:|
| EA input pair | 2 | 0.196 | 33% |
| EA folding sinks | 12 | 0.168 | 25% |
| core X and Y degeneration | 2 | 0.162 | 23% |
| EA loads | 4 | 0.130 | 15% |
| core mirror X and Y units | 4 | 0.122 | 13% |
| core R1 | 5 | 0.107 | 10% |
| output string R4 | 48 | 0.087 | 7% |
| core OUT degeneration | 1 | 0.080 | 6% |
| core OUT mirror units | 2 | 0.077 | 5% |
| core R2 and R3 | 14 | 0.075 | 5% |
| core pnps | 10 | 0.061 | 3% |
| EA cascodes, tail and biasing | 15 | 0.011 | 0% |
| core X, Y and OUT cascodes | 6 | 0.001 | 0% |
| bias generator | 40 | 0.000 | 0% |
| core copy, threshold, comparator, cascode bias | 51 | 0.000 | 0% |
| output switches and decoder | 33 | 0.000 | 0% |
| level shifters and the rest | 191 | 0.000 | 0% |
| every group at once | 440 | 0.339 | 100% |

The groups' sigmas add in quadrature to 0.407, against 0.339 with every group at once. The full case with seed 1 gives back the signoff sample's vref_error_pct of -0.353767.
