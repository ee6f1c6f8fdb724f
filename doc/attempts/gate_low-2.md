# gate_low, attempt 2

Row: gate_low (project row: vpeak.gate_min_v >= -0.2 V; worst at ff_hot, where
VDD = 1.32 V gives the driver the most swing).

What changed: the stage-2 footer of pa_drv (XF2, 10 x 150 um) gated from VBD, the
driver's bias replica (about 15 uA/um, so about 22 mA), in place of ENF (VDD): stage 2
becomes a differential pair on a current tail, so its differential current, and the
switch gate's swing, no longer grows with VDD. At EN = 0 VBD is at VSS, so the footer
still opens (R6). On a copy of the project.

Figure (drv_pout, code 7, steady state): lowest gate -0.084 V at ff_hot (against
-0.193 V), but 12.21 dBm and 19.9 % PAE at ss_hot (against 13.25 dBm and 22.5 %): at
ss_hot the tail current, not VDD, now limits the gate's peak (1.21 V against 1.29 V).
Missed: ss_hot under 13 dBm and 22 %. Not kept. A tail that is a current source at
ff_hot only (sized so that it leaves ss_hot in the triode region) is the next step.

Command: `signoff sim dev/drv.toml drv_pout --corner ss_hot` and
`signoff sim dev/drv.toml drv_pout --corner ff_hot`, on the copy.
