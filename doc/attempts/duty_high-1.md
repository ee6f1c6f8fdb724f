# duty_high, attempt 1

Row: duty_high (project row: vpeak.duty_max_pct <= 55 %, the share of samples with V(G1)
above VGB, the hv replica's level).

What changed: the switch gates' DC set about 0.11 V under VGB, on a copy of the project.
pa_core got a 3.25 kohm rppd (w 1 um, l 12.5 um) from each gate to VSS, a divider with the
500 ohm gate-bias resistor; pa_bias's VGB branch went from 60 to 87 mirror copies to carry
the 0.4 mA that the two dividers draw, so the replica stays at its own current density.

Figure (drv_pout, code 7, steady state): duty 50.5 % at ss_hot and 52.75 % at ff_hot
(against 57 % and 56 %), but Pout 11.53 dBm and PAE 18.2 % at ss_hot (against 13.25 dBm and
22.5 %), and the lowest gate -0.295 V at ff_hot (against -0.193 V). Missed: ss_hot falls
under the 13 dBm and 22 % rows, and gate_low moves further out. Not kept.

Command: `signoff sim dev/drv.toml drv_pout --corner ss_hot` and
`signoff sim dev/drv.toml drv_pout --corner ff_hot`, on the copy.
