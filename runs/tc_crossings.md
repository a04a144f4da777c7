# Curvature compensation at the crossings

Made by `make tc-crossings` at commit e294209, from `signoff sim bench/records.toml tc --corner ss_hot_2v7,ff_hot_2v7,ss_cold_3v6,ss_cold_low_rc,ff_hot_high_rc,sf_cold,sf_hot,fs_cold,fs_hot --samples 0 -j 8` (exit status 0), with the core as drawn and extracted, nominal sample. The corners are defined in `bench/records.toml`. `tc_ppm` is the box TC with CURV high and `tc_plain_ppm` with CURV low; the lift is VREF with CURV high less VREF with CURV low. Rows that the lock judges with samples are printed but not judged here.

What signoff printed:

```
tc ss_hot_2v7: tc_ppm=7.2734, vref_27c_v=1.2004, vref_min_v=1.1992, vref_max_v=1.2006, tc_plain_ppm=54.894, vref_plain_27c_v=1.1997, lift_27c_mv=0.7157, lift_125c_mv=10.516
tc ff_hot_2v7: tc_ppm=6.3123, vref_27c_v=1.1981, vref_min_v=1.1971, vref_max_v=1.1984, tc_plain_ppm=54.882, vref_plain_27c_v=1.1974, lift_27c_mv=0.7695, lift_125c_mv=10.835
tc ss_cold_3v6: tc_ppm=6.9701, vref_27c_v=1.2005, vref_min_v=1.1993, vref_max_v=1.2007, tc_plain_ppm=54.848, vref_plain_27c_v=1.1997, lift_27c_mv=0.7268, lift_125c_mv=10.607
tc ss_cold_low_rc: tc_ppm=6.3307, vref_27c_v=1.1995, vref_min_v=1.1985, vref_max_v=1.1998, tc_plain_ppm=54.427, vref_plain_27c_v=1.1988, lift_27c_mv=0.7642, lift_125c_mv=10.718
tc ff_hot_high_rc: tc_ppm=7.0268, vref_27c_v=1.199, vref_min_v=1.1979, vref_max_v=1.1993, tc_plain_ppm=55.487, vref_plain_27c_v=1.1983, lift_27c_mv=0.722, lift_125c_mv=10.637
tc sf_cold: tc_ppm=6.6084, vref_27c_v=1.1969, vref_min_v=1.1958, vref_max_v=1.1971, tc_plain_ppm=53.219, vref_plain_27c_v=1.1962, lift_27c_mv=0.7596, lift_125c_mv=10.833
tc sf_hot: tc_ppm=6.6084, vref_27c_v=1.1969, vref_min_v=1.1958, vref_max_v=1.1971, tc_plain_ppm=53.219, vref_plain_27c_v=1.1962, lift_27c_mv=0.7596, lift_125c_mv=10.833
tc fs_cold: tc_ppm=7.892, vref_27c_v=1.2001, vref_min_v=1.1988, vref_max_v=1.2004, tc_plain_ppm=55.928, vref_plain_27c_v=1.1993, lift_27c_mv=0.7271, lift_125c_mv=10.535
tc fs_hot: tc_ppm=7.892, vref_27c_v=1.2001, vref_min_v=1.1988, vref_max_v=1.2004, tc_plain_ppm=55.928, vref_plain_27c_v=1.1993, lift_27c_mv=0.7271, lift_125c_mv=10.535
row tc, met on the schematic: 7.892 ppm/C (at most 60) at fs_cold; 9 values from 6.3123 to 7.892
row tc_compensated, met on the schematic: 7.892 ppm/C (at most 10) at fs_cold; 9 values from 6.3123 to 7.892
row tc_plain, met on the schematic: 55.9285 ppm/C (at most 60) at fs_cold; 9 values from 53.219 to 55.928
```
