# Model records

Made by `make model-records` at commit e294209, from `signoff sim signoff/charm.toml model --corner tt,slow_cold,fast_hot --samples 0 -j 3` with the core extracted, then `python3 -m charm.model_records` on the three run folders. These are model figures, not transistor runs.

## Start-up margins

| corner | temperature (C) | normal, nominal (mV) | normal, sigma (mV) | normal at 6 sigma (mV) | fault, nominal (mV) | fault, sigma (mV) | fault at 6 sigma (mV) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 183.1 | 8.3 | 133.5 | 166.0 | 7.9 | 118.4 |
| tt | 125 | 414.6 | 9.0 | 360.6 | 183.7 | 8.7 | 131.7 |
| slow_cold | -40 | 192.4 | 8.3 | 142.7 | 157.0 | 7.9 | 109.5 |
| slow_cold | 125 | 431.2 | 9.0 | 377.2 | 167.0 | 8.7 | 115.1 |
| fast_hot | -40 | 174.1 | 8.2 | 124.7 | 174.7 | 7.9 | 127.3 |
| fast_hot | 125 | 395.3 | 8.9 | 341.8 | 202.9 | 8.6 | 151.2 |

## VREF spread from the EA offset

| corner | temperature (C) | VREF, nominal (V) | VREF, mean (V) | sigma (%) | 3 sigma (%) |
|---|---|---|---|---|---|
| tt | -40 | 1.19843 | 1.19844 | 0.216 | 0.648 |
| tt | 27 | 1.19927 | 1.19924 | 0.221 | 0.662 |
| tt | 125 | 1.19919 | 1.19922 | 0.222 | 0.666 |
| slow_cold | -40 | 1.19962 | 1.19963 | 0.226 | 0.679 |
| slow_cold | 27 | 1.20042 | 1.20039 | 0.230 | 0.690 |
| slow_cold | 125 | 1.20011 | 1.20015 | 0.231 | 0.692 |
| fast_hot | -40 | 1.19730 | 1.19731 | 0.208 | 0.625 |
| fast_hot | 27 | 1.19820 | 1.19818 | 0.213 | 0.639 |
| fast_hot | 125 | 1.19834 | 1.19838 | 0.214 | 0.643 |

Model figures from 10000 draws (random seed 1). Each sigma of the EA offset, the comparator offset and the threshold is an estimate from 12 mismatch seeds of the block runs, and the mean is the nominal sample. Margins are taken at the comparator's trip, VCMP plus its offset. VREF holds the curvature lift (CURV high) at its nominal value. The VREF spread is that of the EA offset alone, because the mirror, resistor, pnp and lift mismatch are not drawn.

What the model bench printed:

```
model tt: vref_dev_mv=0.0692, vref_model_m40_v=1.1984, vref_transistors_m40_v=1.1984, vref_model_27_v=1.1993, vref_transistors_27_v=1.1993, vref_model_125_v=1.1992, vref_transistors_125_v=1.1991, vref_model_0p4_27_v=0.39976, vref_model_0p8_27_v=0.79951, leg_current_27_ua=3.6092, q1_current_27_ua=1.5578, lift_27_mv=0.7489, lift_125_mv=10.759, lift_fit_dev_mv=0.0136, lift_activation_k=3180.3, copy_dev_mv=1.7661, threshold_dev_mv=0.0004, margin_normal_m40_mv=183.13, margin_fault_m40_mv=165.99, margin_normal_sigma_m40_mv=6.8, margin_fault_sigma_m40_mv=7.501, ea_offset_sigma_m40_mv=0.2268, comparator_offset_m40_mv=-0.374, comparator_offset_sigma_m40_mv=3.006, threshold_sigma_m40_mv=7.373, margin_normal_125_mv=414.61, margin_fault_125_mv=183.67, margin_normal_sigma_125_mv=7.158, margin_fault_sigma_125_mv=8.031, ea_offset_sigma_125_mv=0.2315 and 8 more
model slow_cold: vref_dev_mv=0.046, vref_model_m40_v=1.1996, vref_transistors_m40_v=1.1996, vref_model_27_v=1.2004, vref_transistors_27_v=1.2004, vref_model_125_v=1.2001, vref_transistors_125_v=1.2001, vref_model_0p4_27_v=0.40014, vref_model_0p8_27_v=0.80028, leg_current_27_ua=3.2098, q1_current_27_ua=1.3845, lift_27_mv=0.7172, lift_125_mv=10.53, lift_fit_dev_mv=0.0133, lift_activation_k=3206.7, copy_dev_mv=1.453, threshold_dev_mv=0.0004, margin_normal_m40_mv=192.37, margin_fault_m40_mv=157, margin_normal_sigma_m40_mv=6.79, margin_fault_sigma_m40_mv=7.465, ea_offset_sigma_m40_mv=0.238, comparator_offset_m40_mv=-0.358, comparator_offset_sigma_m40_mv=3.012, threshold_sigma_m40_mv=7.339, margin_normal_125_mv=431.22, margin_fault_125_mv=167.05, margin_normal_sigma_125_mv=7.175, margin_fault_sigma_125_mv=8.028, ea_offset_sigma_125_mv=0.2406 and 8 more
model fast_hot: vref_dev_mv=0.0705, vref_model_m40_v=1.1973, vref_transistors_m40_v=1.1973, vref_model_27_v=1.1982, vref_transistors_27_v=1.1982, vref_model_125_v=1.1983, vref_transistors_125_v=1.1983, vref_model_0p4_27_v=0.3994, vref_model_0p8_27_v=0.7988, leg_current_27_ua=4.1793, q1_current_27_ua=1.8049, lift_27_mv=0.783, lift_125_mv=10.965, lift_fit_dev_mv=0.0138, lift_activation_k=3149, copy_dev_mv=2.1239, threshold_dev_mv=0.0005, margin_normal_m40_mv=174.1, margin_fault_m40_mv=174.74, margin_normal_sigma_m40_mv=6.71, margin_fault_sigma_m40_mv=7.475, ea_offset_sigma_m40_mv=0.2184, comparator_offset_m40_mv=-0.761, comparator_offset_sigma_m40_mv=2.956, threshold_sigma_m40_mv=7.366, margin_normal_125_mv=395.33, margin_fault_125_mv=202.89, margin_normal_sigma_125_mv=7.074, margin_fault_sigma_125_mv=7.962, ea_offset_sigma_125_mv=0.2233 and 8 more
row model_vref, met on the schematic: 0.0705 mV (at most 2) at fast_hot; 3 values from 0.046 to 0.0705
```
