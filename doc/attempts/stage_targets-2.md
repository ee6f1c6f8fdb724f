# stage_targets, attempt 2

Targets: as stage_targets-1.md; this attempt aims at ss_hot's output (13.8 dBm), the
margin that the drawn core will spend, sizing the switch and its gate drive at ss_hot
(design review J1).

What changed (on dev/stage_top.sp, not kept): the switch at 3.3 and 3.6 mm (msw 66, 72)
with L2 retuned; both driver stages scaled together (stage 2 8 to 12 x 60 um a side,
stage 1 200 to 300 um, CC1 4.5 to 6.3 pF, L1 4.5 to 5 nH, L2 0.68 to 0.72 nH, VBD from
40 or 48 copies); the lattice at X = 44 and 50 ohm with the switch at 2 to 3 mm.

Figure (stage_pout; pout dBm, PAE %, driver mW):

| variant | ss_hot | tt | ff_hot |
|---|---|---|---|
| landed design | 13.17, 24.4, 21.4 | 15.33, 27.3, 36.5 | 15.68, 25.3, 46.9 |
| switch 3.3 mm, L2 0.7 nH | 13.23, 24.5, 21.8 | 15.41, 27.4, 37.6 | - |
| switch 3.6 mm, L2 0.68 nH | 13.21, 24.2, 22.2 | 15.48, 27.3, 38.7 | - |
| stage 2 8 x 60 um, stage 1 200 um, CC1 4.5 pF, L1 5 nH, L2 0.72 nH, VBD 40 copies | 13.40, 24.7, 24.0 | 15.43, 26.5, 42.8 | 15.80, 24.3, 57.0 |
| stage 2 10 x 60 um, stage 1 250 um, CC1 5.4 pF, L1 5 nH, L2 0.7 nH | 13.39, 24.4, 25.1 | 15.42, 26.2, 44.9 | 15.77, 23.9, 59.7 |
| X = 44 ohm, 3 mm | 12.79, 24.0, 21.6 | 14.67, 25.4, 36.8 | 15.04, 23.4, 47.0 |
| X = 50 ohm, 2 mm, L2 0.95 nH | 11.90, 21.8, 19.8 | 13.59, 22.8, 32.7 | 13.91, 20.7, 42.2 |

Best at ss_hot: 13.40 dBm (0.23 dB over the landed design), at 6.3 mW more driver power
at tt and 24.3 % PAE at ff_hot, under the 25 % target; not kept. Missed: ss_hot 13.17 dBm
and 24.4 % on the landed design.

Cause (doc/failures.md 77): at ss_hot the switch gate's peak stays at 1.26 to 1.39 V and
the stage-2 drain's trough at 0.38 to 0.41 V whatever the driver's sizes, since the 3 mm
gate's capacitance doubles as it turns on (tables: Cgg 1.06 fF/um near threshold, 1.95
at 1.2 V) and the charge to lift it further grows with it; a wider switch lowers that
peak as much as it adds width, and a higher load (X) gives less output from a
current-limited switch at the other corners.

Command: `signoff sim dev/drv.toml stage_pout --corner C -j 1 --out DIR --at g_m2=8 --at
g_w1=200u --at g_ng1=40 --at g_cc1w=55u --at g_l2=0.72n --at g_l1=5n --at g_mbd=40`, and
so on for each row (g_msw, g_lb, g_cbw for the switch and the lattice).
