# duty_high, attempt 2

Row: duty_high (project row: vpeak.duty_max_pct <= 55 %).

What changed: a smaller gate offset with more driver gain, on a copy of the project:
7 kohm rppd (w 1 um, l 26.9 um) from each gate to VSS (about 0.05 V under VGB), pa_bias's
VGB branch 60 -> 73 copies (for the 0.2 mA the dividers draw), and the driver's bias VBD
branch 24 -> 32 copies (more stage gain at ss_hot to win back the gate's peak).

Figure (drv_pout, code 7, steady state): duty 54.0 % at ss_hot and 54.5 % at ff_hot; Pout
12.56 dBm and PAE 20.8 % at ss_hot (against 13.25 dBm and 22.5 %); the lowest gate
-0.252 V at ff_hot. Missed: ss_hot under 13 dBm and 22 %, the duty only just inside 55 %
in steady state (vpeak's code walk reads about 1-2 % higher), and gate_low further out.
Not kept.

Command: `signoff sim dev/drv.toml drv_pout --corner ss_hot` and
`signoff sim dev/drv.toml drv_pout --corner ff_hot`, on the copy.
