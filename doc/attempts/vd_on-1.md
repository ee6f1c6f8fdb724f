# vd_on, attempt 1

Target (architecture.md, Output stage): pout.vd_on_v, the drain voltage at each switch's
turn-on (its gate rising through VGB), at most 0.3 V at tt, code 7.

What changed: the output network re-tuned on a hand-run of the output stage alone
(pa_core's switches with an ideal sine gate drive VGB +- 0.6 to 1.0 V, the top's feed
coils, lattice balun and load; decks not kept), first from the finite-DC-feed class-E
values (per-drain load 35 to 70 ohm, shunt C 0.5 to 0.9 / (omega R), feed coil
0.73 R / omega, switch 0.8 to 1.6 mm), then by coordinate search over LF1, LF2, Cp1, Cp2,
the balun's X and a 2f0 trap at 1.8, 2.4 and 3.0 mm, with sine and with square gate
drive. In the macro: a 2f0 common-mode trap on the drains and on the gates, Cp1 1.05 pF,
Cp2 0.2 pF, L2 0.75 nH (kept).

Figure: the hand-run networks turned on at 0.56 to 1.7 V; the best drain efficiency
50 % at 13.4 dBm (2.4 mm, X about 52 ohm), 42.6 % with a square gate drive at 14.8 dBm
(1.8 mm); the
drain peaked at only 1.6 to 2.3 V (1.8 to 2.6 VDDPA). A loss split of one hand-run
(2.4 mm, 14.9 dBm): 74.6 mW of DC, 30.7 mW out, 20 mW in the switches, 24 mW in the
Q = 8 coils and the balun. Macro, kept design: vd_on_v 1.138 V at tt, 1.072 ss_cold,
0.940 ss_hot, 1.222 ff_hot. Missed.

Cause: the switch is still hard-switched near VDDPA: the drain waveform stays close to a
sine about VDDPA (no class-E ring-down before turn-on), and with a sine-like gate the
switch conducts only near the gate's peak. The Q = 8 coils of the folded lattice lose
about a third of the power, so a higher per-drain load did not pay.

Command: `signoff sim dev/drv.toml pout --corner C -j 1 --out build/stage/k_pout_C`,
C each of tt, ss_cold, ss_hot, ff_hot.
