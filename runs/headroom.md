# Saturation margins

Made by `make headroom` at commit 2a7991a, from `signoff sim bench/records.toml headroom --corner slow_cold,fast_hot --schematic --samples 0`. The 1.2 V setting, nominal sample. A margin is VDS less VDSAT as the kit's BSIM4 reports them.

| device | slow_cold VDS, VDSAT (V) | slow_cold margin (mV) | fast_hot VDS, VDSAT (V) | fast_hot margin (mV) |
|---|---|---|---|---|
| xcore.xmx1 | 0.410, 0.244 | 166 | 0.691, 0.371 | 321 |
| xcore.xmx2 | 0.410, 0.244 | 166 | 0.691, 0.371 | 321 |
| xcore.xmy1 | 0.410, 0.244 | 166 | 0.691, 0.371 | 321 |
| xcore.xmy2 | 0.410, 0.244 | 166 | 0.691, 0.371 | 321 |
| xcore.xmo1 | 0.409, 0.244 | 165 | 0.690, 0.371 | 320 |
| xcore.xmo2 | 0.409, 0.244 | 165 | 0.690, 0.371 | 320 |
| xcore.xmc1 | 0.410, 0.244 | 166 | 0.691, 0.371 | 320 |
| xcore.xmb1 | 0.990, 0.244 | 746 | 1.960, 0.357 | 1603 |
| xcore.xcx1 | 0.994, 0.130 | 865 | 1.918, 0.202 | 1715 |
| xcore.xcx2 | 0.994, 0.130 | 865 | 1.918, 0.202 | 1715 |
| xcore.xcy1 | 0.994, 0.130 | 865 | 1.918, 0.202 | 1715 |
| xcore.xcy2 | 0.994, 0.130 | 865 | 1.918, 0.202 | 1715 |
| xcore.xco1 | 0.606, 0.131 | 475 | 1.235, 0.204 | 1031 |
| xcore.xco2 | 0.606, 0.131 | 475 | 1.235, 0.204 | 1031 |
| xcore.xcc1 | 0.755, 0.130 | 625 | 1.383, 0.203 | 1180 |
| xea.xpca | 1.001, 0.064 | 936 | 0.394, 0.156 | 238 |
| xea.xpcb | 1.689, 0.064 | 1625 | 0.873, 0.155 | 718 |
| xea.xloada2 | 0.337, 0.136 | 202 | 0.822, 0.336 | 486 |
| xea.xloadb2 | 0.339, 0.136 | 203 | 0.823, 0.336 | 487 |
| xea.xnca | 1.083, 0.044 | 1039 | 1.723, 0.103 | 1620 |
| xea.xncb | 0.395, 0.045 | 351 | 1.243, 0.103 | 1140 |

Least margin: slow_cold 165 mV (xcore.xmo1), fast_hot 238 mV (xea.xpca).
