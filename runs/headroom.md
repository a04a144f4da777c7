# Saturation margins

Made by `make headroom` at commit 148b8bb, from `signoff sim bench/records.toml headroom --corner slow_cold,fast_hot --schematic --samples 0`. The 1.2 V setting, nominal sample. A margin is VDS less VDSAT as the kit's BSIM4 reports them.

| device | slow_cold VDS, VDSAT (V) | slow_cold margin (mV) | fast_hot VDS, VDSAT (V) | fast_hot margin (mV) |
|---|---|---|---|---|
| xcore.xmx1 | 0.507, 0.243 | 264 | 0.994, 0.370 | 625 |
| xcore.xmx2 | 0.507, 0.243 | 264 | 0.994, 0.370 | 625 |
| xcore.xmy1 | 0.507, 0.243 | 264 | 0.994, 0.370 | 625 |
| xcore.xmy2 | 0.507, 0.243 | 264 | 0.994, 0.370 | 625 |
| xcore.xmo1 | 0.506, 0.243 | 263 | 0.993, 0.370 | 623 |
| xcore.xmo2 | 0.506, 0.243 | 263 | 0.993, 0.370 | 623 |
| xcore.xmc1 | 0.507, 0.243 | 263 | 0.993, 0.370 | 623 |
| xcore.xmb1 | 0.984, 0.256 | 728 | 1.961, 0.357 | 1603 |
| xcore.xcx1 | 0.897, 0.131 | 767 | 1.615, 0.206 | 1409 |
| xcore.xcx2 | 0.897, 0.131 | 767 | 1.615, 0.206 | 1409 |
| xcore.xcy1 | 0.897, 0.131 | 767 | 1.615, 0.206 | 1409 |
| xcore.xcy2 | 0.897, 0.131 | 767 | 1.615, 0.206 | 1409 |
| xcore.xco1 | 0.509, 0.132 | 377 | 0.932, 0.208 | 724 |
| xcore.xco2 | 0.509, 0.132 | 377 | 0.932, 0.208 | 724 |
| xcore.xcc1 | 0.658, 0.131 | 527 | 1.081, 0.207 | 873 |
| xea.xpca | 1.001, 0.064 | 936 | 0.394, 0.156 | 238 |
| xea.xpcb | 1.688, 0.064 | 1624 | 0.872, 0.155 | 717 |
| xea.xloada2 | 0.337, 0.136 | 202 | 0.822, 0.336 | 486 |
| xea.xloadb2 | 0.339, 0.136 | 203 | 0.823, 0.336 | 487 |
| xea.xnca | 1.083, 0.044 | 1039 | 1.723, 0.103 | 1620 |
| xea.xncb | 0.396, 0.045 | 351 | 1.244, 0.103 | 1141 |

Least margin: slow_cold 202 mV (xea.xloada2), fast_hot 238 mV (xea.xpca).
