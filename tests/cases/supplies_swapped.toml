# sine.toml with VDD's and VDDPA's currents (and their ripple) swapped: pdc and PAE change.
base = "sine.toml"

[vector]
"i(vvdd)" = {dc = -0.060, h = [[1, 0.040, 0], [2, 0.010, 45]]}
"i(vvpa)" = {dc = -0.020, h = [[1, 0.005, 30]]}

[expect]
p_vdd_mw = [72.0, 0.001]            # 1.2 V * 60 mA
p_vddpa_mw = [18.0, 0.001]          # 0.9 V * 20 mA
pdc_mw = [90.0, 0.001]
pae_pct = [34.66667, 0.01]          # (32.4 - 1.2) / 90
drain_eff_pct = [180.0, 0.01]       # 32.4 / 18
i_stage_ma = [20.0, 0.001]
