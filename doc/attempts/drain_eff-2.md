# drain_eff, attempt 2

Target (architecture.md, Output stage): pout.drain_eff_pct, the stage's drain
efficiency with its coils and balun, at least 55 % at tt, code 7. Attempt 1:
drain_eff-1.md.

What changed (on dev/stage_top.sp, not kept): the runs of vd_on-2.md (zero-voltage
turn-on with the trap after the balun), and of stage_targets-1.md (switch of 2 to 3 mm,
lattice X of 33 to 50 ohm, feed coils, Cp1, Cp2, the drains' trap at 1 pF with 0.5 nH,
cross-coupled caps from each drain to the other gate, driver variants).

Figure (stage_pout, tt): at most 41.6 % (the drains' trap at 1.0 pF a drain with
0.5 nH, LF1 1.05 nH, LF2 0.71 nH: hd2 -26.0 dBc at ss_hot, which fails row hd2), 41.6 %
with stage 2 at 10 x 60 um (driver 43.5 mW), 41.3 % with LF1 1.05 nH, LF2 0.71 nH, Cp1
0.49 pF, Cp2 37 fF; the landed design 40.9 % on this bench and 41.2 % on benches/pout.sp.
With the trap after the balun the drain efficiency fell to 26.8 to 38.0 %. Missed.

Cause: the coils take 22.5 mW against 34.1 mW out at tt (2.20 dB; doc/failures.md 75),
and the switch is still hard-switched near VDDPA (doc/failures.md 51, 76); with the
output coils lossless the same macro gave 65.3 % (design review H1), so the coils alone
hold the figure under 55 % unless their loss falls under about 1.5 dB.

Command: `signoff sim dev/drv.toml stage_pout --corner tt -j 1 --out DIR --at
g_cdw=26u --at g_ld=0.5n --at g_lf1=1.05n --at g_lf2=0.71n` (and the others as in
vd_on-2.md and stage_targets-1.md); the landed design: `signoff sim dev/drv.toml pout
--corner tt -j 1`.
