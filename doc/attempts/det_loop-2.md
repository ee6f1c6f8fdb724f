# det_loop (two-phase detector bench against the tester's full search, max 0.1 dB), attempt 2

What changed: the full search's windows widened (POL = 1 +-16 mV about the POL = 0 trip plus
the two-phase polarity difference) and its first search moved to 40 ns, where the two-phase
bench reads code 0; the macro re-tuned (output stage with its 2f0 traps, charge-sampled
comparator) and the calibration regenerated (c_cal_db = -0.0646).

Figure (nominal; largest |P_det two-phase - P_det full search| over the codes): tt 0.42 dB,
ss_cold 0.74 dB, both at code 0; per code at tt -0.42 -0.17 -0.17 -0.15 -0.12 -0.11 +0.02
-0.05 dB, at ss_cold -0.74 -0.23 -0.21 -0.42 -0.14 -0.14 -0.10 -0.09 dB (the two-phase bench
reads lower); no search at a window edge. CPU 1696 s (tt) and 1719 s (ss_cold).

Command: the whole run, `signoff run signoff/osapa24.toml` through `.ci/run` on a clean clone
(2026-12-22 23:18 to 2026-12-23 00:44 UTC), bench detector_loop (figures from its
command.log at each corner).

Cause (not confirmed): under the RF the full search trips higher in both polarities (offset
13 mV in the full search against 7 to 11 mV in phase 2 at tt), most at code 0 where the
detector's hold node is least stiff; phase 2 holds VDET through 1 ohm, so the comparator's
kickback onto the hold node is left out. Next: hold VDET in phase 2 through an impedance
like the follower's (its gate held so that VDET sits at the phase-1 level), or charge the
hold node to the phase-1 level and then release it before the searches.
