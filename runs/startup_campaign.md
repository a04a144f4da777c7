# Start-up campaign

Made by `make startup-campaign` at commit ebdd86b, from `signoff sim bench/records.toml startup_enable startup_ramp --corner tt,slow_cold,fast_hot --samples 100 -j 8` (exit status 0). The 1.2 V setting alone, with the core as drawn and extracted. Sample N runs with seed N. A start fails when VREF ends more than 1% from its operating point or OK does not rise exactly once and stay high.

| row | corner | samples with a value | worst | failures (sample = seed: value) |
|---|---|---:|---:|---|
| campaign_enable | tt | 100 of 100 | 0 | none |
| campaign_enable | slow_cold | 100 of 100 | 0.0106 | none |
| campaign_enable | fast_hot | 100 of 100 | 0 | none |
| campaign_ramp | tt | 100 of 100 | 0 | none |
| campaign_ramp | slow_cold | 100 of 100 | 0.001 | none |
| campaign_ramp | fast_hot | 100 of 100 | 0 | none |

0 failure(s) in 600 runs.

What signoff printed:

```
startup_enable tt only_code=2 mismatch: vref_error_pct=-1.0556..1.0041(sigma 0.416), start_error_pct=0, settle_us=31.882..48.315(sigma 3.42), overshoot_pct=0..2.8262(sigma 0.485)
startup_enable slow_cold only_code=2 mismatch: vref_error_pct=-1.1324..0.8598(sigma 0.431), start_error_pct=0.0003..0.0106(sigma 0.00207), settle_us=54.194..73.931(sigma 4.27), overshoot_pct=4.462..8.2695(sigma 0.639)
startup_enable fast_hot only_code=2 mismatch: vref_error_pct=-1.8017..0.441(sigma 0.432), start_error_pct=0, settle_us=24.599..25.792(sigma 0.271), overshoot_pct=0
startup_ramp tt only_code=2 mismatch: vref_error_pct=-1.0557..1.0041(sigma 0.416), start_error_pct=0
startup_ramp slow_cold only_code=2 mismatch: vref_error_pct=-1.136..0.8524(sigma 0.431), start_error_pct=0..0.001(sigma 0.000264)
startup_ramp fast_hot only_code=2 mismatch: vref_error_pct=-1.8017..0.441(sigma 0.432), start_error_pct=0
row campaign_enable, met on the schematic: 0.0106 % (at most 1) at slow_cold only_code=2 sample 68; 300 values from 0 to 0.0106
row campaign_ramp, met on the schematic: 0.001 % (at most 1) at slow_cold only_code=2 sample 7; 300 values from 0 to 0.001
```
