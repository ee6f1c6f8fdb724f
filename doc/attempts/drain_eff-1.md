# drain_eff, attempt 1

Target (architecture.md, Output stage): pout.drain_eff_pct, the stage's drain efficiency
with its coils and balun, at least 55 % at tt, code 7.

What changed: as vd_on-1.md (same runs): the network re-tuned on hand-runs of the stage
alone, the drains' and gates' 2f0 common-mode traps, Cp1 1.05 pF, Cp2 0.2 pF.

Figure: 41.21 % at tt (first cut 40.57 %), 41.93 % ss_cold, 35.63 % ss_hot, 40.03 %
ff_hot. The hand-runs found at most 47 to 50 % with an ideal sine gate at 12 to 15 dBm.
Missed.

Cause: hard switching (vd_on-1.md) and the Q = 8 coils: in one hand-run loss split a
third of the DC power went into the coils and the balun, and a quarter into the switches.

Command: `signoff sim dev/drv.toml pout --corner C -j 1 --out build/stage/k_pout_C`.
