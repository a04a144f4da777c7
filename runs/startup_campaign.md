# Start-up campaign

Made by `make startup-campaign` at commit dd449ef, from `signoff sim bench/records.toml startup_enable startup_ramp --corner tt,slow_cold,fast_hot --samples 100 -j 8` (exit status 0). The 1.2 V setting alone, with the core as drawn and extracted. Sample N runs with seed N. A start fails when VREF ends more than 1% from its operating point, when OK does not rise exactly once and stay high, or when READY does not rise exactly once, after VREF is within 1% of its final value, and stay high.

| row | corner | samples with a value | worst | failures (sample = seed: value) |
|---|---|---:|---:|---|
| campaign_enable | tt | 100 of 100 | 0 | none |
| campaign_enable | slow_cold | 100 of 100 | 0 | none |
| campaign_enable | fast_hot | 100 of 100 | 0 | none |
| campaign_ramp | tt | 100 of 100 | 0 | none |
| campaign_ramp | slow_cold | 100 of 100 | 0 | none |
| campaign_ramp | fast_hot | 100 of 100 | 0 | none |

0 failure(s) in 600 runs.

What signoff printed:

```
startup_enable tt only_code=2 mismatch: vref_error_pct=-1.0557..1.0041(sigma 0.416), start_error_pct=0, settle_us=31.392..47.633(sigma 3.38), overshoot_pct=0..2.7971(sigma 0.485), ready_us=91.499..99.499(sigma 1.97)
startup_enable slow_cold only_code=2 mismatch: vref_error_pct=-1.135..0.8528(sigma 0.431), start_error_pct=0, settle_us=53.382..72.819(sigma 4.19), overshoot_pct=4.4255..8.2062(sigma 0.634), ready_us=99.499..115.5(sigma 3.76)
startup_enable fast_hot only_code=2 mismatch: vref_error_pct=-1.8017..0.441(sigma 0.432), start_error_pct=0, settle_us=24.619..25.703(sigma 0.244), overshoot_pct=0, ready_us=74.499..75.499(sigma 0.501)
startup_ramp tt only_code=2 mismatch: vref_error_pct=-1.0557..1.0041(sigma 0.416), start_error_pct=0, ready_us=84.504..87.504(sigma 0.577)
startup_ramp slow_cold only_code=2 mismatch: vref_error_pct=-1.135..0.8528(sigma 0.431), start_error_pct=0, ready_us=96.504..105.5(sigma 1.66)
startup_ramp fast_hot only_code=2 mismatch: vref_error_pct=-1.8017..0.441(sigma 0.432), start_error_pct=0, ready_us=78.504..79.504(sigma 0.496)
row campaign_enable, met on the schematic: 0 % (at most 1) at tt only_code=2 sample 1; 300 values from 0 to 0
row campaign_ramp, met on the schematic: 0 % (at most 1) at tt only_code=2 sample 1; 300 values from 0 to 0
```
