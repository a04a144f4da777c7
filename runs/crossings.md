# Crossings of the specification's ranges

Made by `make crossings` at commit 2a7991a. Each corner is one `signoff sim bench/records.toml lvlup bias loop margins psrr dc headroom enable ramp uvlo --corner CORNER --schematic --samples 0 -j 2`, at the nominal sample. The corners are defined in `bench/records.toml`. Rows that the lock judges with mismatch samples are not judged here, but their benches' figures are printed. Every line that signoff printed is kept, failures too.

## ss_hot_2v7 (exit status 0)

```
enable ss_hot_2v7: vref_error_pct=-0.5166..-0.5162, start_error_pct=0, settle_us=22.297..36.921, overshoot_pct=0..9.2267, ready_us=80.499..80.499
bias ss_hot_2v7: end_enable=0.15482, end_ramp=0.15482, start_error_pct=0.00019377, bias_drop_mv=154.82
psrr ss_hot_2v7: rejection_1hz=70.982, rejection_100khz=57.562, dc_db=70.982, f100k_db=57.562
loop ss_hot_2v7: dc_gain_db=72.626, ugf_hz=57397, phase_at_ugf=-107.38, loop_gain_db=72.626, ugf_khz=57.397, pm_deg=72.622
lvlup ss_hot_2v7: ena_rise=1.9573e-09, enb_fall=9.9676e-09, ena_fall=9.7486e-09, enb_rise=1.6628e-09, delay_ns=1.6628..9.9676
lvlup ss_hot_2v7 vdd=3.6: ena_rise=1.9064e-09, enb_fall=7.4775e-09, ena_fall=7.2734e-09, enb_rise=1.6112e-09, delay_ns=1.6112..7.4775
margins ss_hot_2v7: normal_mv=439.27, fault_mv=168.46, buffer_trip_v=0.62983, comparator_low_v=0.021757, comparator_high_v=2.1905, low_clearance_mv=608.07, high_clearance_mv=1560.7
dc ss_hot_2v7: vref_error_pct=-0.51615, ea_offset_mv=-0.0079149
headroom ss_hot_2v7: least_margin_mv=237.32
ramp ss_hot_2v7: vref_error_pct=-0.5166..-0.5162, start_error_pct=0, ready_us=85.504..85.504
uvlo ss_hot_2v7: low_at_start=3.7954e-08, rise_v=2.4153..2.4153, fall_v=2.3328, hysteresis_mv=82.552
row vref_typical, met on the schematic: -0.5166 % (at least -1, at most 1) at ss_hot_2v7; 3 values from -0.5166 to -0.5162
row vref_corners, met on the schematic: -0.5166 % (at least -2, at most 2) at ss_hot_2v7; 3 values from -0.5166 to -0.5162
row wakeup, met on the schematic: 36.9209 us (at most 100) at ss_hot_2v7; 3 values from 22.297 to 36.921
row bias_startup, met on the schematic: 0.000193768 % (at most 1) at ss_hot_2v7
row psrr_dc, met on the schematic: 70.9823 dB (at least 45) at ss_hot_2v7
row psrr_100k, met on the schematic: 57.5619 dB (at least 25) at ss_hot_2v7
row phase_margin, met on the schematic: 72.6216 deg (at least 50) at ss_hot_2v7
row lvlup_delay, met on the schematic: 9.96758 ns (at most 1000) at ss_hot_2v7; 4 values from 1.6628 to 9.9676
row lvlup_worst_supplies, met on the schematic: 7.47751 ns (at most 1000) at ss_hot_2v7 vdd=3.6; 4 values from 1.6112 to 7.4775
row buffer_low_clearance, met on the schematic: 608.0706 mV (at least 300) at ss_hot_2v7
row buffer_high_clearance, met on the schematic: 1560.685 mV (at least 300) at ss_hot_2v7
```

## ff_hot_2v7 (exit status 0)

```
enable ff_hot_2v7: vref_error_pct=-0.6976..-0.6974, start_error_pct=0, settle_us=14.203..25.826, overshoot_pct=0..13.032, ready_us=75.499..75.499
bias ff_hot_2v7: end_enable=0.18605, end_ramp=0.18605, start_error_pct=0.00026875, bias_drop_mv=186.05
psrr ff_hot_2v7: rejection_1hz=68.849, rejection_100khz=48.975, dc_db=68.849, f100k_db=48.975
loop ff_hot_2v7: dc_gain_db=70.822, ugf_hz=99033, phase_at_ugf=-113.53, loop_gain_db=70.822, ugf_khz=99.033, pm_deg=66.472
lvlup ff_hot_2v7: ena_rise=1.5016e-09, enb_fall=6.6885e-09, ena_fall=6.4984e-09, enb_rise=1.2865e-09, delay_ns=1.2865..6.6885
lvlup ff_hot_2v7 vdd=3.6: ena_rise=1.4564e-09, enb_fall=5.0299e-09, ena_fall=4.8684e-09, enb_rise=1.2442e-09, delay_ns=1.2442..5.0299
margins ff_hot_2v7: normal_mv=411.52, fault_mv=196.26, buffer_trip_v=0.56073, comparator_low_v=0.023282, comparator_high_v=2.1453, low_clearance_mv=537.45, high_clearance_mv=1584.5
dc ff_hot_2v7: vref_error_pct=-0.69738, ea_offset_mv=-0.0075432
headroom ff_hot_2v7: least_margin_mv=197.25
ramp ff_hot_2v7: vref_error_pct=-0.6976..-0.6974, start_error_pct=0, ready_us=80.504..80.504
uvlo ff_hot_2v7: low_at_start=9.3815e-08, rise_v=2.408..2.408, fall_v=2.3306..2.3306, hysteresis_mv=77.422
row vref_typical, met on the schematic: -0.6976 % (at least -1, at most 1) at ff_hot_2v7; 3 values from -0.6976 to -0.6974
row vref_corners, met on the schematic: -0.6976 % (at least -2, at most 2) at ff_hot_2v7; 3 values from -0.6976 to -0.6974
row wakeup, met on the schematic: 25.8262 us (at most 100) at ff_hot_2v7; 3 values from 14.203 to 25.826
row bias_startup, met on the schematic: 0.000268749 % (at most 1) at ff_hot_2v7
row psrr_dc, met on the schematic: 68.8486 dB (at least 45) at ff_hot_2v7
row psrr_100k, met on the schematic: 48.9753 dB (at least 25) at ff_hot_2v7
row phase_margin, met on the schematic: 66.4721 deg (at least 50) at ff_hot_2v7
row lvlup_delay, met on the schematic: 6.68854 ns (at most 1000) at ff_hot_2v7; 4 values from 1.2865 to 6.6885
row lvlup_worst_supplies, met on the schematic: 5.02991 ns (at most 1000) at ff_hot_2v7 vdd=3.6; 4 values from 1.2442 to 5.0299
row buffer_low_clearance, met on the schematic: 537.4487 mV (at least 300) at ff_hot_2v7
row buffer_high_clearance, met on the schematic: 1584.539 mV (at least 300) at ff_hot_2v7
```

## ss_cold_3v6 (exit status 0)

```
enable ss_cold_3v6: vref_error_pct=-0.0723..-0.072, start_error_pct=0, settle_us=66.57..69.683, overshoot_pct=6.0318..17.552, ready_us=114.5..114.5
bias ss_cold_3v6: end_enable=0.078364, end_ramp=0.078364, start_error_pct=1.2761e-05..2.5522e-05, bias_drop_mv=78.364
psrr ss_cold_3v6: rejection_1hz=100.89, rejection_100khz=54.57, dc_db=100.89, f100k_db=54.57
loop ss_cold_3v6: dc_gain_db=86.206, ugf_hz=58392, phase_at_ugf=-107.28, loop_gain_db=86.206, ugf_khz=58.392, pm_deg=72.719
lvlup ss_cold_3v6: ena_rise=1.2241e-09, enb_fall=5.2544e-09, ena_fall=5.2315e-09, enb_rise=1.1253e-09, delay_ns=1.1253..5.2544
lvlup ss_cold_3v6 vdd=3.6: ena_rise=1.2241e-09, enb_fall=5.2544e-09, ena_fall=5.2315e-09, enb_rise=1.1253e-09, delay_ns=1.1253..5.2544
margins ss_cold_3v6: normal_mv=191.61, fault_mv=163.52, buffer_trip_v=0.91123, comparator_low_v=0.0028944, comparator_high_v=2.5516, low_clearance_mv=908.34, high_clearance_mv=1640.4
dc ss_cold_3v6: vref_error_pct=-0.072286, ea_offset_mv=-0.0040927
headroom ss_cold_3v6: least_margin_mv=189.33
ramp ss_cold_3v6: vref_error_pct=-0.0723..-0.072, start_error_pct=0, ready_us=96.504..96.504
uvlo ss_cold_3v6: low_at_start=6.6919e-09, rise_v=2.4427..2.4427, fall_v=2.3441..2.3441, hysteresis_mv=98.582
row vref_typical, met on the schematic: -0.0723 % (at least -1, at most 1) at ss_cold_3v6; 3 values from -0.0723 to -0.072
row vref_corners, met on the schematic: -0.0723 % (at least -2, at most 2) at ss_cold_3v6; 3 values from -0.0723 to -0.072
row wakeup, met on the schematic: 69.6827 us (at most 100) at ss_cold_3v6; 3 values from 66.57 to 69.683
row bias_startup, met on the schematic: 2.5522e-05 % (at most 1) at ss_cold_3v6; 2 values from 1.2761e-05 to 2.5522e-05
row psrr_dc, met on the schematic: 100.887 dB (at least 45) at ss_cold_3v6
row psrr_100k, met on the schematic: 54.5699 dB (at least 25) at ss_cold_3v6
row phase_margin, met on the schematic: 72.7191 deg (at least 50) at ss_cold_3v6
row lvlup_delay, met on the schematic: 5.25436 ns (at most 1000) at ss_cold_3v6; 4 values from 1.1253 to 5.2544
row lvlup_worst_supplies, met on the schematic: 5.25436 ns (at most 1000) at ss_cold_3v6 vdd=3.6; 4 values from 1.1253 to 5.2544
row buffer_low_clearance, met on the schematic: 908.3376 mV (at least 300) at ss_cold_3v6
row buffer_high_clearance, met on the schematic: 1640.401 mV (at least 300) at ss_cold_3v6
```

## ss_cold_low_rc (exit status 0)

```
enable ss_cold_low_rc: vref_error_pct=-0.153..-0.1528, start_error_pct=0, settle_us=34.434..36.712, overshoot_pct=6.245..21.057, ready_us=89.499..89.499
bias ss_cold_low_rc: end_enable=0.092473, end_ramp=0.092473, start_error_pct=2.1628e-05..8.6512e-05, bias_drop_mv=92.473
psrr ss_cold_low_rc: rejection_1hz=69.891, rejection_100khz=42.725, dc_db=69.891, f100k_db=42.725
loop ss_cold_low_rc: dc_gain_db=72.779, ugf_hz=95619, phase_at_ugf=-111.23, loop_gain_db=72.779, ugf_khz=95.619, pm_deg=68.772
lvlup ss_cold_low_rc: ena_rise=1.8667e-09, enb_fall=7.1597e-09, ena_fall=7.147e-09, enb_rise=1.696e-09, delay_ns=1.696..7.1597
lvlup ss_cold_low_rc vdd=3.6: ena_rise=1.809e-09, enb_fall=5.2665e-09, ena_fall=5.2249e-09, enb_rise=1.6433e-09, delay_ns=1.6433..5.2665
margins ss_cold_low_rc: normal_mv=181.95, fault_mv=172.8, buffer_trip_v=0.89423, comparator_low_v=0.0039452, comparator_high_v=2.3768, low_clearance_mv=890.28, high_clearance_mv=1482.6
dc ss_cold_low_rc: vref_error_pct=-0.15295, ea_offset_mv=-0.0078156
headroom ss_cold_low_rc: least_margin_mv=166.29
ramp ss_cold_low_rc: vref_error_pct=-0.153..-0.1528, start_error_pct=0, ready_us=90.504..90.504
uvlo ss_cold_low_rc: low_at_start=6.8836e-09, rise_v=2.4314..2.4314, fall_v=2.3448..2.3448, hysteresis_mv=86.59
row vref_typical, met on the schematic: -0.153 % (at least -1, at most 1) at ss_cold_low_rc; 3 values from -0.153 to -0.1528
row vref_corners, met on the schematic: -0.153 % (at least -2, at most 2) at ss_cold_low_rc; 3 values from -0.153 to -0.1528
row wakeup, met on the schematic: 36.7116 us (at most 100) at ss_cold_low_rc; 3 values from 34.434 to 36.712
row bias_startup, met on the schematic: 8.65118e-05 % (at most 1) at ss_cold_low_rc; 2 values from 2.1628e-05 to 8.6512e-05
row psrr_dc, met on the schematic: 69.8913 dB (at least 45) at ss_cold_low_rc
row psrr_100k, met on the schematic: 42.7253 dB (at least 25) at ss_cold_low_rc
row phase_margin, met on the schematic: 68.7716 deg (at least 50) at ss_cold_low_rc
row lvlup_delay, met on the schematic: 7.15968 ns (at most 1000) at ss_cold_low_rc; 4 values from 1.696 to 7.1597
row lvlup_worst_supplies, met on the schematic: 5.26654 ns (at most 1000) at ss_cold_low_rc vdd=3.6; 4 values from 1.6433 to 5.2665
row buffer_low_clearance, met on the schematic: 890.285 mV (at least 300) at ss_cold_low_rc
row buffer_high_clearance, met on the schematic: 1482.576 mV (at least 300) at ss_cold_low_rc
```

## ff_hot_high_rc (exit status 0)

```
enable ff_hot_high_rc: vref_error_pct=-0.6388..-0.6386, start_error_pct=0, settle_us=22.828..37.598, overshoot_pct=0..9.0135, ready_us=80.499..80.499
bias ff_hot_high_rc: end_enable=0.15026, end_ramp=0.15026, start_error_pct=6.6554e-05, bias_drop_mv=150.25
psrr ff_hot_high_rc: rejection_1hz=112.3, rejection_100khz=52.285, dc_db=112.3, f100k_db=52.285
loop ff_hot_high_rc: dc_gain_db=86.301, ugf_hz=57353, phase_at_ugf=-108.22, loop_gain_db=86.301, ugf_khz=57.353, pm_deg=71.779
lvlup ff_hot_high_rc: ena_rise=1.1553e-09, enb_fall=5.2879e-09, ena_fall=5.1654e-09, enb_rise=1.0133e-09, delay_ns=1.0133..5.2879
lvlup ff_hot_high_rc vdd=3.6: ena_rise=1.1553e-09, enb_fall=5.2879e-09, ena_fall=5.1654e-09, enb_rise=1.0133e-09, delay_ns=1.0133..5.2879
margins ff_hot_high_rc: normal_mv=438.85, fault_mv=168.79, buffer_trip_v=0.59283, comparator_low_v=0.019807, comparator_high_v=2.3009, low_clearance_mv=573.02, high_clearance_mv=1708.1
dc ff_hot_high_rc: vref_error_pct=-0.63862, ea_offset_mv=-0.0034172
headroom ff_hot_high_rc: least_margin_mv=249.36
ramp ff_hot_high_rc: vref_error_pct=-0.6388..-0.6386, start_error_pct=0, ready_us=83.504..83.504
uvlo ff_hot_high_rc: low_at_start=9.4487e-08, rise_v=2.4075..2.4075, fall_v=2.3263..2.3264, hysteresis_mv=81.157
row vref_typical, met on the schematic: -0.6388 % (at least -1, at most 1) at ff_hot_high_rc; 2 values from -0.6388 to -0.6386
row vref_corners, met on the schematic: -0.6388 % (at least -2, at most 2) at ff_hot_high_rc; 2 values from -0.6388 to -0.6386
row wakeup, met on the schematic: 37.5978 us (at most 100) at ff_hot_high_rc; 3 values from 22.828 to 37.598
row bias_startup, met on the schematic: 6.65535e-05 % (at most 1) at ff_hot_high_rc
row psrr_dc, met on the schematic: 112.296 dB (at least 45) at ff_hot_high_rc
row psrr_100k, met on the schematic: 52.2848 dB (at least 25) at ff_hot_high_rc
row phase_margin, met on the schematic: 71.7786 deg (at least 50) at ff_hot_high_rc
row lvlup_delay, met on the schematic: 5.28789 ns (at most 1000) at ff_hot_high_rc; 4 values from 1.0133 to 5.2879
row lvlup_worst_supplies, met on the schematic: 5.28789 ns (at most 1000) at ff_hot_high_rc vdd=3.6; 4 values from 1.0133 to 5.2879
row buffer_low_clearance, met on the schematic: 573.0233 mV (at least 300) at ff_hot_high_rc
row buffer_high_clearance, met on the schematic: 1708.102 mV (at least 300) at ff_hot_high_rc
```

## sf_cold (exit status 0)

```
enable sf_cold: vref_error_pct=-0.3915..-0.3913, start_error_pct=0, settle_us=55.259..58.757, overshoot_pct=7.2056..18.167, ready_us=105.5..105.5
bias sf_cold: end_enable=0.080133, end_ramp=0.080133, start_error_pct=0..4.9917e-05, bias_drop_mv=80.133
psrr sf_cold: rejection_1hz=72.142, rejection_100khz=47.275, dc_db=72.142, f100k_db=47.275
loop sf_cold: dc_gain_db=75.105, ugf_hz=66877, phase_at_ugf=-109.56, loop_gain_db=75.105, ugf_khz=66.877, pm_deg=70.438
lvlup sf_cold: ena_rise=1.703e-09, enb_fall=6.2112e-09, ena_fall=6.3207e-09, enb_rise=1.6981e-09, delay_ns=1.6981..6.3206
lvlup sf_cold vdd=3.6: ena_rise=1.6302e-09, enb_fall=4.4566e-09, ena_fall=4.5545e-09, enb_rise=1.6243e-09, delay_ns=1.6243..4.5545
margins sf_cold: normal_mv=193.39, fault_mv=161.17, buffer_trip_v=0.77918, comparator_low_v=0.0035768, comparator_high_v=2.3969, low_clearance_mv=775.61, high_clearance_mv=1617.7
dc sf_cold: vref_error_pct=-0.39146, ea_offset_mv=-0.0069768
headroom sf_cold: least_margin_mv=151.99
ramp sf_cold: vref_error_pct=-0.3915..-0.3913, start_error_pct=0, ready_us=97.504..97.504
uvlo sf_cold: low_at_start=6.0543e-09, rise_v=2.4218..2.4218, fall_v=2.3365..2.3365, hysteresis_mv=85.338
row vref_typical, met on the schematic: -0.3915 % (at least -1, at most 1) at sf_cold; 3 values from -0.3915 to -0.3913
row vref_corners, met on the schematic: -0.3915 % (at least -2, at most 2) at sf_cold; 3 values from -0.3915 to -0.3913
row wakeup, met on the schematic: 58.7567 us (at most 100) at sf_cold; 3 values from 55.259 to 58.757
row bias_startup, met on the schematic: 4.99171e-05 % (at most 1) at sf_cold; 2 values from 0 to 4.9917e-05
row psrr_dc, met on the schematic: 72.1423 dB (at least 45) at sf_cold
row psrr_100k, met on the schematic: 47.2746 dB (at least 25) at sf_cold
row phase_margin, met on the schematic: 70.438 deg (at least 50) at sf_cold
row lvlup_delay, met on the schematic: 6.32065 ns (at most 1000) at sf_cold; 4 values from 1.6981 to 6.3206
row lvlup_worst_supplies, met on the schematic: 4.55446 ns (at most 1000) at sf_cold vdd=3.6; 4 values from 1.6243 to 4.5545
row buffer_low_clearance, met on the schematic: 775.606 mV (at least 300) at sf_cold
row buffer_high_clearance, met on the schematic: 1617.707 mV (at least 300) at sf_cold
```

## sf_hot (exit status 0)

```
enable sf_hot: vref_error_pct=-0.7862, start_error_pct=0, settle_us=19.038..32.199, overshoot_pct=0..11.166, ready_us=78.499..78.499
bias sf_hot: end_enable=0.16599, end_ramp=0.16599, start_error_pct=0.00024098, bias_drop_mv=165.99
psrr sf_hot: rejection_1hz=65.736, rejection_100khz=47.891, dc_db=65.736, f100k_db=47.891
loop sf_hot: dc_gain_db=68.328, ugf_hz=72273, phase_at_ugf=-110.21, loop_gain_db=68.328, ugf_khz=72.273, pm_deg=69.787
lvlup sf_hot: ena_rise=1.6918e-09, enb_fall=7.897e-09, ena_fall=7.7544e-09, enb_rise=1.5539e-09, delay_ns=1.5538..7.897
lvlup sf_hot vdd=3.6: ena_rise=1.6134e-09, enb_fall=5.8489e-09, ena_fall=5.7522e-09, enb_rise=1.4793e-09, delay_ns=1.4793..5.8489
margins sf_hot: normal_mv=429.27, fault_mv=178.08, buffer_trip_v=0.50755, comparator_low_v=0.022686, comparator_high_v=2.229, low_clearance_mv=484.87, high_clearance_mv=1721.4
dc sf_hot: vref_error_pct=-0.78619, ea_offset_mv=-0.0091724
headroom sf_hot: least_margin_mv=214.06
ramp sf_hot: vref_error_pct=-0.7862, start_error_pct=0, ready_us=84.504..84.504
uvlo sf_hot: low_at_start=1.901e-08, rise_v=2.4071..2.4071, fall_v=2.3291..2.3292, hysteresis_mv=77.925
row vref_typical, met on the schematic: -0.7862 % (at least -1, at most 1) at sf_hot
row vref_corners, met on the schematic: -0.7862 % (at least -2, at most 2) at sf_hot
row wakeup, met on the schematic: 32.1992 us (at most 100) at sf_hot; 3 values from 19.038 to 32.199
row bias_startup, met on the schematic: 0.000240983 % (at most 1) at sf_hot
row psrr_dc, met on the schematic: 65.7364 dB (at least 45) at sf_hot
row psrr_100k, met on the schematic: 47.891 dB (at least 25) at sf_hot
row phase_margin, met on the schematic: 69.7872 deg (at least 50) at sf_hot
row lvlup_delay, met on the schematic: 7.897 ns (at most 1000) at sf_hot; 4 values from 1.5538 to 7.897
row lvlup_worst_supplies, met on the schematic: 5.84889 ns (at most 1000) at sf_hot vdd=3.6; 4 values from 1.4793 to 5.8489
row buffer_low_clearance, met on the schematic: 484.8684 mV (at least 300) at sf_hot
row buffer_high_clearance, met on the schematic: 1721.423 mV (at least 300) at sf_hot
```

## fs_cold (exit status 0)

```
enable fs_cold: vref_error_pct=-0.0924..-0.0922, start_error_pct=0, settle_us=46.687..49.113, overshoot_pct=5.4225..18.375, ready_us=97.499..97.499
bias fs_cold: end_enable=0.080372, end_ramp=0.080372, start_error_pct=2.4884e-05..0.00018663, bias_drop_mv=80.372
psrr fs_cold: rejection_1hz=77.8, rejection_100khz=77.474, dc_db=77.8, f100k_db=77.474
loop fs_cold: dc_gain_db=78.04, ugf_hz=69327, phase_at_ugf=-107.91, loop_gain_db=78.04, ugf_khz=69.327, pm_deg=72.092
lvlup fs_cold: ena_rise=1.6699e-09, enb_fall=6.2069e-09, ena_fall=6.0735e-09, enb_rise=1.3914e-09, delay_ns=1.3914..6.2069
lvlup fs_cold vdd=3.6: ena_rise=1.6539e-09, enb_fall=4.5797e-09, ena_fall=4.4212e-09, enb_rise=1.3767e-09, delay_ns=1.3767..4.5797
margins fs_cold: normal_mv=192.76, fault_mv=162.23, buffer_trip_v=0.93969, comparator_low_v=0.0033817, comparator_high_v=2.2726, low_clearance_mv=936.31, high_clearance_mv=1332.9
dc fs_cold: vref_error_pct=-0.092431, ea_offset_mv=-0.0070292
headroom fs_cold: least_margin_mv=183.41
ramp fs_cold: vref_error_pct=-0.0924..-0.0922, start_error_pct=0, ready_us=93.504..93.504
uvlo fs_cold: low_at_start=3.4e-08, rise_v=2.4384..2.4384, fall_v=2.3424..2.3424, hysteresis_mv=95.976
row vref_typical, met on the schematic: -0.0924 % (at least -1, at most 1) at fs_cold; 3 values from -0.0924 to -0.0922
row vref_corners, met on the schematic: -0.0924 % (at least -2, at most 2) at fs_cold; 3 values from -0.0924 to -0.0922
row wakeup, met on the schematic: 49.1129 us (at most 100) at fs_cold; 3 values from 46.687 to 49.113
row bias_startup, met on the schematic: 0.000186631 % (at most 1) at fs_cold; 2 values from 2.4884e-05 to 0.00018663
row psrr_dc, met on the schematic: 77.7998 dB (at least 45) at fs_cold
row psrr_100k, met on the schematic: 77.4744 dB (at least 25) at fs_cold
row phase_margin, met on the schematic: 72.0923 deg (at least 50) at fs_cold
row lvlup_delay, met on the schematic: 6.20688 ns (at most 1000) at fs_cold; 4 values from 1.3914 to 6.2069
row lvlup_worst_supplies, met on the schematic: 4.5797 ns (at most 1000) at fs_cold vdd=3.6; 4 values from 1.3767 to 4.5797
row buffer_low_clearance, met on the schematic: 936.3068 mV (at least 300) at fs_cold
row buffer_high_clearance, met on the schematic: 1332.878 mV (at least 300) at fs_cold
```

## fs_hot (exit status 0)

```
enable fs_hot: vref_error_pct=-0.5524..-0.552, start_error_pct=0, settle_us=17.588..30.814, overshoot_pct=0..10.883, ready_us=77.499..77.499
bias fs_hot: end_enable=0.16817, end_ramp=0.16817, start_error_pct=0.00023785, bias_drop_mv=168.17
psrr fs_hot: rejection_1hz=74.375, rejection_100khz=64.102, dc_db=74.375, f100k_db=64.102
loop fs_hot: dc_gain_db=75.139, ugf_hz=74990, phase_at_ugf=-109.93, loop_gain_db=75.139, ugf_khz=74.99, pm_deg=70.066
lvlup fs_hot: ena_rise=1.7836e-09, enb_fall=8.2303e-09, ena_fall=7.9088e-09, enb_rise=1.4025e-09, delay_ns=1.4025..8.2303
lvlup fs_hot vdd=3.6: ena_rise=1.7647e-09, enb_fall=6.2147e-09, ena_fall=5.9322e-09, enb_rise=1.385e-09, delay_ns=1.385..6.2147
margins fs_hot: normal_mv=427.03, fault_mv=180.84, buffer_trip_v=0.6819, comparator_low_v=0.021987, comparator_high_v=2.1026, low_clearance_mv=659.91, high_clearance_mv=1420.7
dc fs_hot: vref_error_pct=-0.55204, ea_offset_mv=-0.0066227
headroom fs_hot: least_margin_mv=219.02
ramp fs_hot: vref_error_pct=-0.5524..-0.552, start_error_pct=0, ready_us=82.504..82.504
uvlo fs_hot: low_at_start=2.322e-07, rise_v=2.4148..2.4148, fall_v=2.3335..2.3335, hysteresis_mv=81.341
row vref_typical, met on the schematic: -0.5524 % (at least -1, at most 1) at fs_hot; 3 values from -0.5524 to -0.552
row vref_corners, met on the schematic: -0.5524 % (at least -2, at most 2) at fs_hot; 3 values from -0.5524 to -0.552
row wakeup, met on the schematic: 30.8141 us (at most 100) at fs_hot; 3 values from 17.588 to 30.814
row bias_startup, met on the schematic: 0.000237853 % (at most 1) at fs_hot
row psrr_dc, met on the schematic: 74.3747 dB (at least 45) at fs_hot
row psrr_100k, met on the schematic: 64.1015 dB (at least 25) at fs_hot
row phase_margin, met on the schematic: 70.0656 deg (at least 50) at fs_hot
row lvlup_delay, met on the schematic: 8.23026 ns (at most 1000) at fs_hot; 4 values from 1.4025 to 8.2303
row lvlup_worst_supplies, met on the schematic: 6.21471 ns (at most 1000) at fs_hot vdd=3.6; 4 values from 1.385 to 6.2147
row buffer_low_clearance, met on the schematic: 659.9134 mV (at least 300) at fs_hot
row buffer_high_clearance, met on the schematic: 1420.651 mV (at least 300) at fs_hot
```

