# vd_on, attempt 3

Target (architecture.md, Output stage): pout.vd_on_v, at most 0.3 V at tt, code 7, the
larger of the two drains. Attempts 1 and 2: vd_on-1.md, vd_on-2.md.

What changed (on dev/stage_top.sp, not kept): from attempt 2's network that turned D1 on
at 0.14 V (the drains' trap removed, the series trap LT 2 nH, CT 0.55 pF from RFOUT to
VSS, Cp1 and Cp2 at 37 fF, LF1 1.9 nH), each drain tuned by its own feed coil: LF2 from
0.4 to 1.8 nH with LF1 from 1.6 to 2.6 nH, Cp2 at 37 fF or 0.6 pF, CB at 1.18 pF, LB at
2.2 nH.

Figure (stage_pout, tt; vd_on of D1 / D2): LF2 raised turned D2 on later (1.4 nH:
0.09 / 1.38 V), LF2 lowered turned D1 on later (0.5 nH: 0.70 / 0.29 V); the two met at
LF1 1.9 nH, LF2 0.7 nH: 0.38 / 0.38 V, at 14.77 dBm, 32.0 % drain efficiency, output
coils 3.23 dB and hd2 -24.8 dBc (row hd2 fails); LF1 1.7, LF2 0.75 nH gave 0.26 / 0.54 V,
LF1 2.6, LF2 0.7 nH 0.56 / 0.28 V. Best: 0.38 V (attempt 2: 0.61 V), on a network that
fails hd2 and loses 9 points of drain efficiency against the landed design. Missed; the
landed design stays (1.133 V, `signoff sim dev/drv.toml pout --corner tt -j 1`).

Cause (doc/failures.md 76): the drains share the lattice and its load, so each feed coil
moves both turn-ons in opposite directions, and the network that brings both near zero
drives the second harmonic into the load and through the coils.

Command: `signoff sim dev/drv.toml stage_pout --corner tt -j 1 --out DIR --at g_cdw=5u
--at g_rdm=1e9 --at g_rt=1e-3 --at g_lt=2n --at g_ctw=19.1u --at g_cp1w=5u --at
g_cp2w=5u --at g_lf1=1.9n --at g_lf2=0.7n` (and the other values for the other rows).
