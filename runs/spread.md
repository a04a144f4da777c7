# Untrimmed VREF spread at slow_cold and fast_hot

Made by `make spread` at commit e294209, from `signoff sim signoff/charm.toml dc --corner slow_cold,fast_hot --samples 30 -j 8` (exit status 0), with the core as drawn and extracted. The 1.2 V setting and CURV high; sample N runs with seed N. The `vref_3sigma` row is the specification's stretch row, which the sign-off run judges at tt; here signoff judges it at these two corners.

What signoff printed:

```
dc slow_cold mismatch: vref_error_pct=-0.6878..0.94389(sigma 0.362), ea_offset_mv=-0.97454..0.62671(sigma 0.389)
dc fast_hot mismatch: vref_error_pct=-0.75355..0.78346(sigma 0.375), ea_offset_mv=-0.85701..0.49952(sigma 0.327)
row vref_3sigma, met on the schematic: -1.180626 % (at least -1.5, at most 1.5) at fast_hot, 3sigma of 30 samples; 4 values from -1.1806 to 1.1087
```
