# A plain run of known answer: every vector that benches/power.py reads, as a DC level plus
# harmonics of f0 (each [h, amplitude, phase in degrees] of amplitude * sin(h w t + phase)).
# The raw file's time points run from 0.6 to 12 cycles, 700 a cycle, each moved by up to
# 0.3 of a step (not uniform), so the script's window is the last 10 whole cycles, 2 to 12.
# A coil entry's vector is its series resistance's power r * i(t)^2.
f0 = 2.4e9
start_cycles = 0.6
end_cycles = 12.0
raw_points = 700
jitter = 0.3
args = ["--output-coils", "xlf1,xlb", "--driver-coils", "xlm,xl1p"]

[vector]
"v(vdd)" = {dc = 1.2}
"v(vddpa)" = {dc = 0.9}
"i(vvdd)" = {dc = -0.020, h = [[1, 0.005, 30]]}
"i(vvpa)" = {dc = -0.060, h = [[1, 0.040, 0], [2, 0.010, 45]]}
"v(rfout)" = {h = [[1, 1.8, 0]]}
"v(rfip)" = {h = [[1, 0.3, 0]]}
"i(vsp)" = {h = [[1, 0.004, 0]]}
"v(rfin)" = {h = [[1, 0.3, 180]]}
"i(vsn)" = {h = [[1, 0.004, 180]]}
"i(v.x1.vidrv)" = {dc = 0.015, h = [[1, 0.010, 0]]}
"i(v.x1.vibias)" = {dc = 0.001}
# gates rise through VGB half a sample (of 200 a cycle) after phase 0 and after phase 180;
# each drain is at its minimum, 0.2 V and 0.45 V, at its gate's crossing
"v(x1.vgb)" = {dc = 0.6}
"v(x1.g1)" = {dc = 0.6, h = [[1, 0.5, -0.9]]}
"v(x1.g2)" = {dc = 0.6, h = [[1, 0.5, -180.9]]}
"v(x1.d1)" = {dc = 1.1, h = [[1, 0.9, -90.9]]}
"v(x1.d2)" = {dc = 1.35, h = [[1, 0.9, 89.1]]}
"v(x1.xcore.x01)" = {dc = 0.9}
"v(x1.xcore.x02)" = {dc = 0.9}
"v(x1.xcore.x11)" = {dc = 0.9}
"v(x1.xcore.x12)" = {dc = 0.5, h = [[1, 0.3, 0]]}
"v(x1.xcore.x21)" = {dc = 0.9}
"v(x1.xcore.x22)" = {dc = 0.9}

[coil]
"@r.x1.xlf1.rdc[p]" = {r = 1.6965, dc = 0.046, h = [[1, 0.080, 0]]}
"@r.x1.xlb.rdc[p]" = {r = 4.75, h = [[1, 0.050, 20], [2, 0.010, 0]]}
"@r.x1.xlm.rdc[p]" = {r = 24.88, h = [[1, 0.004, 0]]}
"@r.x1.xl1p.rdc[p]" = {r = 11.31, dc = 0.0075, h = [[1, 0.006, 0]]}

# hand values: [value, tolerance]
[expect]
pout_dbm = [15.10545, 0.01]         # 10 log10(1.8^2 / (2 * 50) / 1 mW) = 10 log10(32.4)
pin_dbm = [0.79181, 0.001]          # two sides of 0.3 V * 4 mA / 2 = 0.6 mW: 10 log10(1.2)
p_vdd_mw = [24.0, 0.001]            # 1.2 V * 20 mA
p_vddpa_mw = [54.0, 0.001]          # 0.9 V * 60 mA
pdc_mw = [78.0, 0.001]
pae_pct = [40.0, 0.01]              # (32.4 - 1.2) / 78
drain_eff_pct = [60.0, 0.01]        # 32.4 / 54
i_stage_ma = [60.0, 0.001]
p_drv_mw = [18.0, 0.001]            # 1.2 V * 15 mA
p_bias_mw = [1.2, 0.001]            # 1.2 V * 1 mA
vd_peak_v = [2.25, 0.0001]          # 1.35 + 0.9
vd_on_v = [0.450111, 0.0001]        # 0.45 + 0.9 (1 - cos(pi / 200)): the sample after the crossing
bank_node_min_v = [0.2, 0.0001]     # 0.5 - 0.3
loss_xlf1_mw = [9.01859, 0.001]     # 1.6965 (0.046^2 + 0.080^2 / 2)
loss_xlb_mw = [6.175, 0.001]        # 4.75 (0.050^2 + 0.010^2) / 2
loss_xlm_mw = [0.19904, 0.0001]     # 24.88 * 0.004^2 / 2
loss_xl1p_mw = [0.83977, 0.0001]    # 11.31 (0.0075^2 + 0.006^2 / 2)
p_coil_out_mw = [15.19359, 0.001]
coil_out_loss_db = [1.67003, 0.001] # 10 log10((32.4 + 15.19359) / 32.4)
p_coil_drv_mw = [1.03881, 0.0001]
