# The sine of sine.toml at twice the amplitude: 6.02 dB more (a factor of 2 is caught).
base = "sine.toml"

[vector]
"v(rfout)" = {h = [[1, 3.6, 0]]}

[expect]
pout_dbm = [21.12605, 0.01]         # 10 log10(3.6^2 / (2 * 50) / 1 mW) = 10 log10(129.6)
pae_pct = [164.61538, 0.01]         # (129.6 - 1.2) / 78
drain_eff_pct = [240.0, 0.01]       # 129.6 / 54
