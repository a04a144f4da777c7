# Brown-out campaign

Made by `make brownout-campaign` at commit ebdd86b, from `signoff sim bench/records.toml brownout_campaign --corner tt,slow_cold,fast_hot --samples 30 -j 8` (exit status 1). The 1.2 V setting, with the core as drawn and extracted. Every sample runs the 1 ms supply ramp and the 2 us dip to 0 V (`only_campaign = 1`), and sample N runs with seed N. The falling trip is VDD where UVOK falls below VDD/2 on the ramp. A run fails when OK stays high under it for longer than its row allows in either event, when the macro does not recover (1000 us), or when a trip point breaks its row in `bench/records.toml`.

## tt

| sample | ok_high_below_trip_us | fall_trip_v | rise_trip_v | hysteresis_mv |
|---:|---:|---:|---:|---:|
| 1 | 0.0552 | 2.3351 | 2.5045 | 169.44 |
| 2 | 0.055 | 2.352 | 2.5245 | 172.48 |
| 3 | 0.0549 | 2.3283 | 2.4958 | 167.41 |
| 4 | 0.0576 | 2.4108 | 2.5813 | 170.46 |
| 5 | 0.0564 | 2.3764 | 2.5404 | 164 |
| 6 | 0.0539 | 2.3186 | 2.4765 | 157.93 |
| 7 | 0.0527 | 2.3315 | 2.5027 | 171.15 |
| 8 | 0.0541 | 2.3183 | 2.4741 | 155.83 |
| 9 | 0.0553 | 2.3758 | 2.5437 | 167.86 |
| 10 | 0.0585 | 2.4138 | 2.5754 | 161.6 |
| 11 | 0.0563 | 2.3355 | 2.497 | 161.48 |
| 12 | 0.0551 | 2.3785 | 2.5485 | 170.06 |
| 13 | 0.0554 | 2.3807 | 2.5493 | 168.63 |
| 14 | 0.0539 | 2.3377 | 2.5084 | 170.74 |
| 15 | 0.0526 | 2.3204 | 2.4803 | 159.84 |
| 16 | 0.054 | 2.3106 | 2.472 | 161.42 |
| 17 | 0.0567 | 2.415 | 2.585 | 170 |
| 18 | 0.0566 | 2.3876 | 2.5546 | 167.03 |
| 19 | 0.0557 | 2.3683 | 2.5426 | 174.26 |
| 20 | 0.0545 | 2.3436 | 2.508 | 164.37 |
| 21 | 0.0541 | 2.3348 | 2.4939 | 159.11 |
| 22 | 0.0562 | 2.3869 | 2.5499 | 163 |
| 23 | 0.0543 | 2.2994 | 2.4541 | 154.7 |
| 24 | 0.0555 | 2.3506 | 2.5243 | 173.64 |
| 25 | 0.0586 | 2.4018 | 2.578 | 176.14 |
| 26 | 0.0558 | 2.345 | 2.5064 | 161.41 |
| 27 | 0.0552 | 2.3589 | 2.5271 | 168.15 |
| 28 | 0.0551 | 2.3522 | 2.5187 | 166.45 |
| 29 | 0.0551 | 2.3736 | 2.5387 | 165.16 |
| 30 | 0.0559 | 2.3731 | 2.5416 | 168.45 |

Failures:

- seed 4: rise_trip_v 2.5813, above 2.55
- seed 10: rise_trip_v 2.5754, above 2.55
- seed 17: rise_trip_v 2.585, above 2.55
- seed 18: rise_trip_v 2.5546, above 2.55
- seed 25: rise_trip_v 2.578, above 2.55

## slow_cold

| sample | ok_high_below_trip_us | fall_trip_v | rise_trip_v | hysteresis_mv |
|---:|---:|---:|---:|---:|
| 1 | 0.1064 | 2.3212 | 2.5226 | 201.41 |
| 2 | 0.1043 | 2.3396 | 2.5475 | 207.88 |
| 3 | 0.1059 | 2.3155 | 2.5121 | 196.52 |
| 4 | 0.1102 | 2.3987 | 2.5981 | 199.36 |
| 5 | 0.1075 | 2.3646 | 2.5502 | 185.58 |
| 6 | 0.1029 | 2.3049 | 2.4822 | 177.36 |
| 7 | 0.0974 | 2.3178 | 2.5247 | 206.91 |
| 8 | 0.1008 | 2.3069 | 2.4795 | 172.67 |
| 9 | 0.1015 | 2.361 | 2.555 | 194.02 |
| 10 | 0.1145 | 2.4026 | 2.5813 | 178.72 |
| 11 | 0.1138 | 2.3232 | 2.5077 | 184.52 |
| 12 | 0.1025 | 2.3648 | 2.5662 | 201.48 |
| 13 | 0.1041 | 2.3719 | 2.5694 | 197.48 |
| 14 | 0.1006 | 2.3258 | 2.5332 | 207.43 |
| 15 | 0.0975 | 2.3071 | 2.4883 | 181.14 |
| 16 | 0.1024 | 2.3013 | 2.4861 | 184.75 |
| 17 | 0.1047 | 2.4039 | 2.5995 | 195.61 |
| 18 | 0.1081 | 2.3733 | 2.5649 | 191.59 |
| 19 | 0.1044 | 2.3544 | 2.5659 | 211.49 |
| 20 | 0.1031 | 2.3313 | 2.5211 | 189.83 |
| 21 | 0.1005 | 2.3236 | 2.5018 | 178.19 |
| 22 | 0.1065 | 2.375 | 2.5584 | 183.36 |
| 23 | 0.1045 | 2.2853 | 2.4571 | 171.86 |
| 24 | 0.1051 | 2.3374 | 2.5512 | 213.78 |
| 25 | 0.113 | 2.3874 | 2.6 | 212.61 |
| 26 | 0.1066 | 2.3318 | 2.5145 | 182.72 |
| 27 | 0.1024 | 2.3448 | 2.5415 | 196.65 |
| 28 | 0.105 | 2.34 | 2.5335 | 193.56 |
| 29 | 0.1025 | 2.3615 | 2.5499 | 188.41 |
| 30 | 0.1066 | 2.3632 | 2.5588 | 195.57 |

Failures:

- seed 4: rise_trip_v 2.5981, above 2.55
- seed 5: rise_trip_v 2.5502, above 2.55
- seed 9: rise_trip_v 2.555, above 2.55
- seed 10: rise_trip_v 2.5813, above 2.55
- seed 12: rise_trip_v 2.5662, above 2.55
- seed 13: rise_trip_v 2.5694, above 2.55
- seed 17: rise_trip_v 2.5995, above 2.55
- seed 18: rise_trip_v 2.5649, above 2.55
- seed 19: rise_trip_v 2.5659, above 2.55
- seed 22: rise_trip_v 2.5584, above 2.55
- seed 24: rise_trip_v 2.5512, above 2.55
- seed 25: rise_trip_v 2.6, above 2.55
- seed 30: rise_trip_v 2.5588, above 2.55

## fast_hot

| sample | ok_high_below_trip_us | fall_trip_v | rise_trip_v | hysteresis_mv |
|---:|---:|---:|---:|---:|
| 1 | 0.0364 | 2.3418 | 2.4896 | 147.85 |
| 2 | 0.0366 | 2.3554 | 2.5047 | 149.37 |
| 3 | 0.0363 | 2.3323 | 2.4796 | 147.23 |
| 4 | 0.0387 | 2.4148 | 2.5653 | 150.44 |
| 5 | 0.0378 | 2.3802 | 2.5271 | 146.96 |
| 6 | 0.0358 | 2.3247 | 2.4679 | 143.21 |
| 7 | 0.0355 | 2.3367 | 2.4848 | 148.17 |
| 8 | 0.036 | 2.3207 | 2.4628 | 142.05 |
| 9 | 0.0375 | 2.3845 | 2.5336 | 149.12 |
| 10 | 0.0392 | 2.4173 | 2.5646 | 147.25 |
| 11 | 0.0372 | 2.3402 | 2.485 | 144.78 |
| 12 | 0.037 | 2.3854 | 2.5347 | 149.35 |
| 13 | 0.0371 | 2.3789 | 2.5274 | 148.46 |
| 14 | 0.0359 | 2.3407 | 2.4884 | 147.67 |
| 15 | 0.0352 | 2.3258 | 2.4695 | 143.71 |
| 16 | 0.0357 | 2.3099 | 2.4535 | 143.58 |
| 17 | 0.0383 | 2.4178 | 2.5692 | 151.35 |
| 18 | 0.0381 | 2.3953 | 2.5444 | 149.06 |
| 19 | 0.0376 | 2.3749 | 2.5259 | 150.97 |
| 20 | 0.0363 | 2.3482 | 2.4945 | 146.28 |
| 21 | 0.036 | 2.3377 | 2.4816 | 143.84 |
| 22 | 0.0378 | 2.3905 | 2.5377 | 147.2 |
| 23 | 0.036 | 2.3059 | 2.4471 | 141.17 |
| 24 | 0.0368 | 2.3558 | 2.5049 | 149.03 |
| 25 | 0.039 | 2.4095 | 2.5621 | 152.55 |
| 26 | 0.0372 | 2.3512 | 2.4969 | 145.64 |
| 27 | 0.0369 | 2.3668 | 2.5153 | 148.49 |
| 28 | 0.0365 | 2.3569 | 2.5044 | 147.52 |
| 29 | 0.0371 | 2.3775 | 2.5254 | 147.88 |
| 30 | 0.037 | 2.3734 | 2.5226 | 149.15 |

Failures:

- seed 4: rise_trip_v 2.5653, above 2.55
- seed 10: rise_trip_v 2.5646, above 2.55
- seed 17: rise_trip_v 2.5692, above 2.55
- seed 25: rise_trip_v 2.5621, above 2.55

22 failing run(s) of 90.

What signoff printed:

```
brownout_campaign tt only_campaign=1 mismatch: fall_trip_v=2.2994..2.415(sigma 0.0317), rise_trip_v=2.4541..2.585(sigma 0.0349), hysteresis_mv=154.7..176.14(sigma 5.54), vref_return_error_pct=0.0025..0.0043(sigma 0.000371), ok_high_below_trip_us=0.0526..0.0586(sigma 0.00142)
brownout_campaign slow_cold only_campaign=1 mismatch: fall_trip_v=2.2853..2.4039(sigma 0.0319), rise_trip_v=2.4571..2.6(sigma 0.0374), hysteresis_mv=171.86..213.78(sigma 11.9), vref_return_error_pct=0.0069..0.0092(sigma 0.000644), ok_high_below_trip_us=0.0974..0.1145(sigma 0.00417)
brownout_campaign fast_hot only_campaign=1 mismatch: fall_trip_v=2.3059..2.4178(sigma 0.0319), rise_trip_v=2.4471..2.5692(sigma 0.0341), hysteresis_mv=141.17..152.55(sigma 2.78), vref_return_error_pct=0.0023..0.0036(sigma 0.000255), ok_high_below_trip_us=0.0352..0.0392(sigma 0.00104)
row campaign_ok_below_trip, met on the schematic: 0.1145 us (at most 1) at slow_cold only_campaign=1 sample 10; 90 values from 0.0352 to 0.1145
row campaign_fall_trip, measured on the schematic: 2.3351 V (no limit) at tt only_campaign=1 sample 1; 90 values from 2.2853 to 2.4178
row campaign_rise_trip, missed on the schematic: 2.6 V (at least 2.3, at most 2.55) at slow_cold only_campaign=1 sample 25; 90 values from 2.4471 to 2.6, 22 outside
row campaign_hysteresis, met on the schematic: 141.17 mV (at least 50) at fast_hot only_campaign=1 sample 23; 90 values from 141.17 to 213.78
```
