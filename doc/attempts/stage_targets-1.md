# stage_targets, attempt 1

Targets (architecture.md, Budgets; design review H1, J1, J2), on the schematic: pout at
least 13.8 dBm and PAE at least 25 % at every corner; driver at most 20 mW and DC power
at most 100 mW at tt; output coils' loss at most 1.8 dB at tt, 10 log10((P_out +
P_coils_out)/P_out) with P_coils_out the power in the series resistance of LF1, LF2, LB
and LD. Earlier tries: pout_margin-1.md, p_drv-1.md.

Bench: dev/stage_pout.sp (dev/drv.toml, bench stage_pout), the pout analysis on
dev/stage_top.sp, a copy of the top whose values are parameters; it prints each coil's
loss (the mean of i^2 Rdc over the ten analysed cycles; for LF1 also v^2/R across Rdc,
which agrees to five digits), the driver coils' total, the power into the two gate nodes,
each driver stage's DC current and the node extremes. Each variant below is one run:
`signoff sim dev/drv.toml stage_pout --corner C --at g_NAME=VALUE ... -j 1` (run folders
/work/runs/stage/sw/, not kept). Landed design at tt: 15.33 dBm, 27.3 %, 121.5 mW,
driver 36.5 mW, coils 2.20 dB (LF1 6.7, LF2 7.4, LB 7.8, LD 0.6 mW); ss_hot 13.17 dBm,
24.4 %, driver 21.4 mW; ff_hot 15.68 dBm, 25.3 %.

What was tried (figures tt / ss_hot / ff_hot where run):

| variant | pout dBm | PAE % | driver mW | note |
|---|---|---|---|---|
| switch 2.4 mm (msw 48), L2 0.9 nH | 15.08 / 12.90 / 15.41 | 26.9 / 23.7 / 24.9 | 34.4 / 20.5 / 44.3 | ss_hot under 13 |
| 2.4 mm, L2 0.9 nH, stage 2 4 x 60 um | 14.92 / 12.49 / 15.23 | 27.1 / 22.6 / 25.2 | 30.9 / 19.3 / 38.7 | |
| 2 mm, gate trap 0.5 pF with 1.1 nH, L2 1.1 nH, stage 2 4 x 60 um | 14.68 / 12.13 / 14.97 | 26.4 / 21.2 / 24.5 | 28.8 / 18.5 / 36.4 | gate -0.24 V at ff_hot |
| stage 2 4 x 60 um | 15.17 / 12.74 / 15.50 | 27.5 / 23.1 / 25.6 | 33.0 / 20.2 / 41.1 | |
| VBD from 20 copies (mbd) | 15.25 / 13.05 / - | 27.7 / 24.3 / - | 34.0 / 20.5 / - | |
| stage 1 200 um, CC2 23 pF | 15.23 / 13.10 / 15.54 | 27.4 / 24.4 / 25.2 | 36.0 / 21.4 / 46.8 | |
| stage 2 8 x 60 um, L2 0.75 nH | 15.39 / 13.29 / 15.76 | 26.8 / 24.5 / 24.8 | 40.0 / 22.7 / 52.1 | |
| CC2 9.6 pF, L2 0.95 nH (ss_hot only) | - / 12.83 / - | - / 23.7 / - | - / 19.4 / - | |
| stage tails as VBD-mirror current sources, 1100 um | 14.57 / 11.33 / 15.22 | 27.6 / 20.1 / 25.8 | 23.3 / 13.3 / 34.3 | pdc 100.2 mW at tt |
| cross-coupled caps D2-G1, D1-G2, 1.5 pF (second reference, section III) | 15.30 / 13.30 / - | 26.7 / 24.4 / - | 34.9 / 20.9 / - | |
| lattice X = 33 ohm (LB 2.19 nH, CB 2.01 pF) | 15.80 / 13.32 / 16.15 | 28.1 / 23.6 / 26.2 | 36.3 / 21.3 / 46.7 | pdc 132 mW; hd2 -29.8 dBc at ss_hot |
| LF1 1.1 nH, LF2 0.75 nH, Cp2 37 fF | 15.21 / - / - | 27.3 / - / - | - | coils 2.14 dB |
| drain trap 1 pF with 0.5 nH, LF1 1.05, LF2 0.71 nH | 15.33 / 13.06 / 15.75 | 27.7 / 24.0 / 26.1 | 36.5 / 21.3 / 46.7 | hd2 -26.0 dBc at ss_hot |

Figure: none of these met the targets together, and none kept ss_hot's output and hd2
with less driver power or less DC power at tt; the landed design stays. Best figures
seen, each on a variant that fails another row: ss_hot 13.32 dBm (X = 33 ohm); driver
19.3 mW at tt and pdc 91.2 mW (tails of 800 um; ss_hot 9.98 dBm); coils 2.14 dB at tt.
Missed: pout at ss_hot 13.17 dBm (PAE 24.4 %), driver 36.5 mW, pdc 121.5 mW and coils
2.20 dB at tt (landed design).

Cause (doc/failures.md 74, 75): the driver's second stage is a class-B stage into a tank
of about 56 ohm (L2's Q = 8 and the gate), so its swing at ss_hot is held by the tank and
its current follows the corner; the switch at ss_hot is current-limited by its 1.35 V
gate peak, so a narrower switch or a lighter gate drive costs output there first. The
coils' loss is near the lattice's floor at this load (75).

Command: `signoff sim dev/drv.toml stage_pout --corner C -j 1 --out DIR` with `--at
g_msw=48 --at g_l2=0.9n` and so on for each row (the tails' variant on a copy of
pa_drv, not kept).
