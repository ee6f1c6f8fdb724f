# code_range, attempt 3

Row: code_range (project row: vpeak.code_range_db, code 7 over code 0, 6 to 8 dB, at
0.95 V; also monotonic with every step >= 0.3 dB).

What changed (cells/pa_core.sp): with the drains' 2f0 trap (2 pF more per drain at
2.4 GHz) and Cp1, Cp2 cut to 1.05 and 0.2 pF, the bank of attempt 2 gave 5.51 dB at
ff_hot. Units scaled by 1.3: 4.03, 8.06 and 16.1 pF a side (51.8, 73.3, 103.7 um
square), bias resistors for 16 ns (15.3, 7.63, 3.82 um of rppd). With switches also
scaled by 1.3 (429, 858, 1716 um): 7.44 tt, 8.34 ss_cold, 9.93 ss_hot, 6.89 ff_hot.
The switches' Ron, not small against the units' reactance, then sets the spread
(Ron*W 8850 ohm*um at ss_hot, VGS 1.08 V, 4190 at ff_hot, 1.32 V;
tables/sg13_hv_nmos_switch.csv): unit-2 switches of 1032 and 1200 um gave 5.52 and
6.58 dB at ss_cold, 7.22 and 8.12 dB at ss_hot, 6.30 and 6.59 dB at ff_hot. Kept:
288, 576 and 1152 um.

Figure (vpeak, 0.95 V, kept): 6.30 dB ss_cold, 7.89 dB ss_hot, 6.52 dB ff_hot (tt in the
report of this change); smallest step 0.47, 0.84, 0.80 dB, monotonic. Met, with 0.11 dB
of margin at ss_hot and 0.30 dB at ss_cold.

Command: `signoff sim dev/drv.toml vpeak --corner C --at vdd_pa=0.95 -j 1 --out
build/stage/k_vpeak_C`; the 1032 and 1200 um trials were hand-runs of those decks with
the widths substituted (not kept).
