# vd_on, attempt 2

Target (architecture.md, Output stage): pout.vd_on_v, the drain voltage at each switch's
turn-on (its gate rising through VGB), at most 0.3 V at tt, code 7. Attempt 1:
vd_on-1.md.

What changed (on dev/stage_top.sp, not kept): the plan's first choice for the harmonics
(design review H2), the drains' 2f0 trap removed (CD1, CD2 37 fF, DM open) and a series
trap after the balun, LT from RFOUT through CT to VSS (LT 2 nH, Q = 8 at 4.8 GHz, CT
0.55 pF; or 1.5 nH with 0.73 pF), with the shunt capacitance that the trap had put on
each drain first restored in Cp1, Cp2 and then cut, and the feed coils raised to retune
(parallel-circuit class E: the feed coil 0.732 R / omega, the shunt C 0.685 / (omega R),
so that C_T a drain is what sets I_dc; J1). Also, with the drains' trap kept, the feed
coils scaled by 0.75 to 1.15 with Cp1, Cp2 and the trap's CD moved.

Figure (stage_pout, tt; vd_on of D1 / D2):

| variant | vd_on V | pout dBm | drain eff. % | coils dB | hd2 dBc |
|---|---|---|---|---|---|
| trap after the balun, Cp1 3.04 pF, Cp2 2.2 pF | 0.60 / 0.69 | 14.86 | 36.8 | 2.89 | -30.5 |
| the same, LF1 1.52 nH, LF2 0.845 nH, Cp as landed | 0.43 / 0.61 | 14.84 | 37.3 | 2.88 | -28.4 (ss_hot -25.1, 12.73 dBm) |
| LF1 1.2, LF2 0.75 nH, Cp1 1.84, Cp2 1.01 pF | 0.48 / 0.68 | 14.87 | 37.8 | 2.84 | -30.1 (ss_hot 12.71 dBm) |
| Cp1, Cp2 37 fF, LF1 1.9, LF2 1.1 nH | 0.14 / 1.15 | 13.97 | 31.4 | 3.40 | -32.5 |
| the same with LT 1.5 nH, LF1 1.6, LF2 1.0 nH | 0.09 / 1.01 | 13.52 | 26.8 | 3.84 | -31.4 |
| LF1 1.52, LF2 0.845 nH, X = 44 ohm | 0.56 / 0.49 | 14.25 | 38.0 | 2.87 | -26.5 |
| drains' trap kept, feed coils and Cp moved | 0.82 to 1.29 | 15.0 to 15.4 | 36.6 to 41.6 | 2.14 to 2.43 | -23.8 to -39.7 |

Best: 0.43 V and 0.61 V (the larger counts: 0.61 V), at a loss of 0.5 dB and 3.6 points of
drain efficiency against the landed design (1.12 / 1.13 V on this bench, 1.133 V on
benches/pout.sp). Missed; the landed design stays (1.133 V, pout tt).

Cause (doc/failures.md 76): the lattice loads D1 and D2 unlike at the harmonics, so the
ring-down reaches zero on one drain only, and without the drains' trap the second
harmonic's current adds about 6 mW to the feed coils and LB.

Command: `signoff sim dev/drv.toml stage_pout --corner tt -j 1 --out DIR --at
g_cdw=5u --at g_rdm=1e9 --at g_rt=1e-3 --at g_lt=2n --at g_ctw=19.1u --at g_lf1=1.52n
--at g_lf2=0.845n` and so on for each row (MIM 1.5 fF/um^2: Cp 45u is 3.04 pF); the
landed design's own figure: `signoff sim dev/drv.toml pout --corner tt -j 1`.
