# det_err (detector-derived power within 1.5 dB, mean + 3 sigma of 20 samples), attempt 2

What changed (cells/pa_det.sp; doc/failures.md 67): the replica follower as three copies of
w=10u (30u in all) at 30 uA on six sink branches, the detector's current density times 4 as
before; 100 fF on VREP to take pa_comp's sampling kick; the followers' drain switch w=4u and
RDD 5 kohm, so DD still sits about 0.27 V below VDD at the 40 uA of both followers. pa_det
draws 45 uA in test mode (was 25 uA). Calibration regenerated (`make cal`: c_cal_db = -0.1381,
tt nominal).

Figure (err_db of samples 1 and 2 at each corner, the same fixed seeds; the committed cells
before this change as the control where it ran):
- ss_cold: 0.661 and 0.635 dB (control 0.859 and 0.849 dB); per code -0.18 .. +0.66 dB, the
  error now grows with the code (harm_db rises from -0.35 dB at code 0 to +0.55 dB at code 7);
- ss_hot: 0.166 and 0.337 dB; tt: 0.267 and 0.287 dB; ff_hot: 0.577 and 0.635 dB;
- strobes 43 to 52 a sample (control 51 and 59 at ss_cold); CPU 195 to 240 s a sample with
  six to eight simulations sharing the machine (control 198 and 212 s at ss_cold).
The whole run of 2026-12-23 08:52 to 10:00 UTC (`.ci/run` on a clean clone of adb59a0),
mean + 3 sigma of each corner's samples: tt 0.45 dB, ss_cold 0.72 dB (19 samples), ss_hot
0.55 dB, ff_hot 0.77 dB (19 samples), against 1.5 dB; the row itself had no value there, as
one sample each at ss_cold and ff_hot stopped at "timestep too small" (doc/failures.md 69).
The whole run of 491aefc (10:05 to 11:07 UTC, rshunt 1 Gohm in the deck): all 80 samples
ran; tt 0.46, ss_cold 0.71, ss_hot 0.58, ff_hot 0.77 dB: met at every corner.
Per code in the run of adb59a0, mean of the samples (dB, codes 0 to 7): ss_cold -0.28 .. +0.63, ff_hot -0.41 ..
-0.61 (README, results).

Commands: `signoff sim dev/det.toml detector --corner C --samples 2 -j 2 --out build/lead/new_C`
(C = tt, ss_cold, ss_hot, ff_hot) and the control on a worktree of the previous commit,
`signoff sim dev/det.toml detector --corner ss_cold --samples 2 -j 2 --out build/lead/ctl_ss_cold`
(figures from each sample's command.log).
